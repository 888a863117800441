# ----------------------------------------------------------------------------
# dense.tcl  arrival rows of one sample of the drawn chains
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches frozen.tcl]

namespace eval ::dense {
    variable usage "usage: tclsh benches/dense.tcl CORNER VCM VD,VD,... \[-seed N\] \[-per N\] \[-jobs N\] \[-netlist PATH\] \[-tag NAME\]
simulates the extracted chains cell through one conversion a differential input VD (V), each a full evaluation
half period, and records every cell's OUT rise in chains P, N and the replica; then forms scheme H from the
rows of every conversion, and from every 2nd, 3rd, ... of them, as a ramp or a mismatch sample of that many
conversions would, and prints the least DNL, the largest |DNL| and the offset of each
  -seed N        the kit's mismatch with seed N (tt only)
  -per N         measured conversions a run, after one warm-up (default 5)
  -jobs N        runs at a time
  -netlist PATH  the chains cell's netlist (default: the layout extracted with c parasitics)
  -tag NAME      run folder build/dense/CORNER_NAME, which also keeps rows.tcl"

    # strides over the conversions, sorted by VD, of the subsets formed besides the whole set
    variable strides {2 3 4 6 8 12}
}

# the measured conversions' figures of one run's TEXT: tag -> {stop freeze p ROW n ROW r ROW}, times from the
# start edge (s), none where a cell's OUT did not rise within its conversion's evaluation. The replica's row
# is read to its stop cell M (default: every cell) and none beyond it.
proc ::dense::rows {text tags eval {m ""}} {
    set cells [::boxrip::conversion::cells]
    if {$m eq ""} { set m $cells }
    set gap $::boxrip::conversion::eval_gap
    set out [dict create]
    foreach tag $tags {
        set start [::boxrip::arrival::printed $text start_$tag]
        if {$start eq ""} { ::boxrip::fail "conversion $tag has no start edge" }
        set figures [dict create]
        foreach name {stop freeze} {
            set v [::boxrip::arrival::printed $text ${name}_${tag}_ns]
            if {$v eq ""} { ::boxrip::fail "conversion $tag printed no $name" }
            dict set figures $name [expr {($v - $gap * 1e9) * 1e-9}]
        }
        foreach ch {p n r} {
            set row {}
            for {set k 1} {$k <= $cells} {incr k} {
                if {$ch eq "r" && $k > $m} { lappend row none; continue }
                set t [::boxrip::arrival::printed $text out_${tag}_$ch$k]
                # a rise after this conversion's evaluation belongs to the next one
                lappend row [expr {$t eq "" || $t - $start > $eval - $gap ? "none" : [format %.5g [expr {$t - $start}]]}]
            }
            dict set figures $ch $row
        }
        dict set out $tag $figures
    }
    return $out
}

# an arrival table of CHAIN at the inputs INPUTS (one a conversion) from the ROWS of those conversions
proc ::dense::table {corner inputs rows} {
    set order [lsort -real -indices $inputs]
    return [::boxrip::table::prepare [dict create corner $corner inputs [lmap i $order {lindex $inputs $i}] \
        rows [lmap i $order {lindex $rows $i}] window [::boxrip::conversion::half_period]] "the rows of the dense run"]
}

# Scheme H from the conversions DATA (a list of {VD FIGURES}) at M and VCM: the replica's row is the mean of
# its rows, and the STOP-to-FREEZE delay the mean of the measured ones
proc ::dense::transfer {corner data m vcm} {
    set ps {}
    set ns {}
    set prows {}
    set nrows {}
    set deltas {}
    set rsum {}
    foreach item $data {
        lassign $item vd figures
        lappend ps [expr {$vcm + $vd / 2.0}]
        lappend ns [expr {$vcm - $vd / 2.0}]
        lappend prows [dict get $figures p]
        lappend nrows [dict get $figures n]
        lappend deltas [expr {[dict get $figures freeze] - [dict get $figures stop]}]
        lappend rsum [dict get $figures r]
    }
    set mean {}
    for {set k 0} {$k < [::boxrip::conversion::cells]} {incr k} {
        set values [lmap row $rsum {lindex $row $k}]
        lappend mean [expr {"none" in $values ? "none" : [tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    set replica [::boxrip::table::prepare [dict create corner $corner inputs [list [expr {$vcm - 1e-3}] [expr {$vcm + 1e-3}]] \
        rows [list $mean $mean] window [::boxrip::conversion::half_period]] "the replica's rows"]
    set delta [expr {[tcl::mathop::+ {*}$deltas] / [llength $deltas]}]
    return [::boxrip::transfer::run H [table $corner $ps $prows] [table $corner $ns $nrows] $replica $m $vcm $delta \
        [::boxrip::conversion::clk_rise]]
}

# the lines of the report: the whole set, then every subset
proc ::dense::report {corner data m vcm} {
    variable strides
    set data [lsort -real -index 0 $data]
    set lines [list "| conversions | Vd (V) | DNL min | DNL abs | missing codes | INL | offset (LSB) |" "|---|---|---|---|---|---|---|"]
    foreach stride [concat 1 $strides] {
        set last [expr {[llength $data] - 1}]
        set pick {}
        for {set i 0} {$i <= $last} {incr i $stride} { lappend pick $i }
        if {[lindex $pick end] != $last} { lappend pick $last }
        if {[llength $pick] < 2 || ($stride > 1 && [llength $pick] == [llength $data])} { continue }
        set subset [lmap i $pick {lindex $data $i}]
        set r [transfer $corner $subset $m $vcm]
        set missing [dict get $r missing]
        lappend lines [format "| %d | %s | %.3f | %.3f | %s | %s | %s |" [llength $subset] [join [lmap item $subset {lindex $item 0}] ,] \
            [dict get $r dnl_min] [dict get $r dnl_abs] [expr {[llength $missing] ? [join $missing ,] : "-"}] \
            [::boxrip::code::fmt [dict get $r inl_abs]] [::boxrip::code::fmt [dict get $r offset] %.3f]]
    }
    return [join $lines \n]
}

proc ::dense::main {root argv} {
    variable usage
    set per 5
    set rest {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word eq "-per"} {
            set argv [lassign $argv per]
            if {![::boxrip::options::is count $per]} { ::boxrip::refuse "-per '$per' is not a whole number from 1" }
        } elseif {$word in {-h --help}} {
            puts $usage
            return 0
        } else {
            lappend rest $word
        }
    }
    set opts [::frozen::parse $rest]
    dict with opts {}
    set kit [::boxrip::kit::get sky130]
    set spec [::boxrip::corners::get [::boxrip::corners::read $root] $corner]
    set m [dict get [::boxrip::params::read $root domino code] m]
    set dir [file join $root build dense [expr {$tag eq "" ? $corner : "${corner}_$tag"}]]
    file mkdir $dir
    if {$netlist eq ""} { set netlist [::frozen::extract $root [file join $dir extracted]] }
    set netlist [file normalize $netlist]
    set header_path [::frozen::header $dir $kit $spec $seed]
    set eval [::boxrip::conversion::half_period]

    # runs of a warm-up and PER measured conversions each
    set runs {}
    set chunks {}
    for {set i 0} {$i < [llength $vds]} {incr i $per} {
        set chunk [lrange $vds $i [expr {$i + $per - 1}]]
        set first [lindex $chunk 0]
        set plan [list [list fire [expr {$vcm + $first / 2.0}] [expr {$vcm - $first / 2.0}] 0 $eval]]
        set tags {}
        foreach vd $chunk {
            set tag [string map {- m . p} "vd$vd"]
            lappend tags $tag
            lappend plan [list fire [expr {$vcm + $vd / 2.0}] [expr {$vcm - $vd / 2.0}] $tag $eval]
        }
        lappend chunks [list $chunk $tags]
        lappend runs [list [file join $dir run[llength $runs]] dense [::ripple::deck $header_path $netlist [dict get $spec vdd] $plan $m]]
    }
    set texts [::boxrip::ngspice::batch $runs $jobs]
    set data {}
    foreach chunk $chunks text $texts {
        lassign $chunk vdlist tags
        set figures [rows $text $tags $eval $m]
        foreach vd $vdlist tag $tags { lappend data [list $vd [dict get $figures $tag]] }
    }

    # the rows, kept for a later report
    set fh [open [file join $dir rows.tcl] w]
    puts $fh "# rows.tcl  arrival rows of one sample, written by benches/dense.tcl ([join $argv])"
    puts $fh [list set dense [dict create corner $corner vcm $vcm m $m seed $seed data $data]]
    close $fh
    puts "corner = $corner"
    puts "vcm = $vcm"
    puts "m = $m"
    puts "seed = [expr {$seed eq "" ? "none" : $seed}]"
    puts [report $corner $data $m $vcm]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {exit [::dense::main $root $argv]} err opts]} {
        puts stderr "dense: $err"
        exit [expr {[dict get $opts -errorcode] eq {BOXRIP USAGE} ? 2 : 1}]
    }
}
