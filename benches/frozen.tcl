# ----------------------------------------------------------------------------
# frozen.tcl  frozen counts of the drawn chains against the code model
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ripple.tcl]

namespace eval ::frozen {
    variable usage "usage: tclsh benches/frozen.tcl CORNER VCM VD,VD,... \[-jobs N\] \[-netlist PATH\] \[-seed N\] \[-serial\] \[-tag NAME\]
simulates the extracted chains cell (chains P and N, the replica and the freeze driver with its drawn tracks)
at each differential input VD (V), and prints the counts frozen at FREEZEB's fall beside the code model's
  -jobs N        runs at a time (one a VD)
  -netlist PATH  the chains cell's netlist (default: the layout extracted with c parasitics)
  -seed N        the kit's mismatch with seed N (tt only)
  -serial        one transient: a warm-up, then every VD in turn, as a mismatch sample would run
  -tag NAME      run folder build/frozen/CORNER_NAME"
}

# options of the command line as a dict, or {help 1}
proc ::frozen::parse {argv} {
    variable usage
    set opts [dict create jobs 1 netlist "" seed "" serial 0 tag ""]
    set words {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -h - --help { return [dict create help 1] }
            -serial     { dict set opts serial 1 }
            -jobs - -netlist - -seed - -tag {
                if {![llength $argv]} { ::boxrip::refuse "$word needs a value" }
                set argv [lassign $argv value]
                dict set opts [string range $word 1 end] $value
            }
            default {
                # a list of differential inputs may begin with a minus sign
                if {[string index $word 0] eq "-" && ![regexp {^-[0-9.]} $word]} { ::boxrip::refuse "no option '$word'" }
                lappend words $word
            }
        }
    }
    if {[llength $words] != 3} { ::boxrip::refuse "give CORNER VCM VD,VD,...; type tclsh benches/frozen.tcl -h" }
    lassign $words corner vcm vds
    if {![::boxrip::options::is positive $vcm]} { ::boxrip::refuse "VCM '$vcm' is not a positive number" }
    foreach vd [split $vds ,] {
        if {![string is double -strict $vd]} { ::boxrip::refuse "VD '$vd' is not a number" }
    }
    if {![::boxrip::options::is count [dict get $opts jobs]]} { ::boxrip::refuse "-jobs is not a whole number from 1" }
    if {[dict get $opts seed] ne "" && (![::boxrip::options::is count [dict get $opts seed]] || $corner ne "tt")} {
        ::boxrip::refuse "-seed takes a whole number from 1, at tt only"
    }
    return [dict merge $opts [dict create corner $corner vcm $vcm vds [split $vds ,]]]
}

# the model header of a run at the corner SPEC (mismatch seed SEED, or none where empty), written into DIR
proc ::frozen::header {dir kit spec seed} {
    set path [file join [file normalize $dir] header.spice]
    set fh [open $path w]
    puts $fh [::boxrip::char::header [::boxrip::kit::root sky130] $kit $spec $seed]
    puts $fh ".param vdd=[dict get $spec vdd]"
    close $fh
    return $path
}

# the chains cell extracted with c parasitics into DIR, through the sign-off command's extraction
proc ::frozen::extract {root dir} {
    if {![file exists [file join $root build gds chains.gds]]} { ::boxrip::fail "no build/gds/chains.gds; type make layout" }
    file mkdir $dir
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract --out [file join $dir signoff] --to $dir signoff/adc6.toml chains 2>@1} out]
    cd $here
    set netlist [file join $dir chains.spice]
    if {$failed || ![file exists $netlist]} { ::boxrip::fail "signoff extract failed: [lindex [split $out \n] 0]" }
    return $netlist
}

# the counts of chain CH at conversion TAG: taps high at the freeze, which must be a run from tap 1
proc ::frozen::count {text tag ch} {
    set n 0
    set unfired 0
    for {set k 1} {$k <= [::boxrip::conversion::cells]} {incr k} {
        set fired [::boxrip::arrival::printed $text fired_${tag}_$ch$k]
        if {$fired ni {0 1}} { ::boxrip::fail "conversion $tag printed fired_${tag}_$ch$k = '$fired'" }
        if {$fired && $unfired} { ::boxrip::fail "chain $ch at conversion $tag: tap $k is high after a low one" }
        if {$fired} { incr n } else { set unfired 1 }
    }
    return $n
}

proc ::frozen::main {root argv} {
    variable usage
    set opts [parse $argv]
    if {[dict exists $opts help]} { puts $usage; return 0 }
    dict with opts {}
    set kit [::boxrip::kit::get sky130]
    set specs [::boxrip::corners::read $root]
    set spec [::boxrip::corners::get $specs $corner]
    set sizes [::boxrip::params::read $root domino]
    set m [dict get [::boxrip::params::read $root domino code] m]
    set path [file join $root [dict get $kit tables] arrival $corner.tcl]
    set table [::boxrip::table::read $path]
    ::boxrip::table::check $table $path $corner $spec [::boxrip::params::leaf $sizes]
    set dir [file join $root build frozen [expr {$tag eq "" ? $corner : "${corner}_$tag"}]]
    file mkdir $dir
    if {$netlist eq ""} { set netlist [extract $root [file join $dir extracted]] }
    set netlist [file normalize $netlist]
    set header_path [header $dir $kit $spec $seed]
    set eval [::boxrip::conversion::half_period]
    set pairs [lmap vd $vds {list [expr {$vcm + $vd / 2.0}] [expr {$vcm - $vd / 2.0}]}]
    set tags [lmap vd $vds {string map {- m . p} "vd$vd"}]
    set runs {}
    if {$serial} {
        set plan [list [list fire {*}[lindex $pairs 0] 0 $eval]]
        foreach pair $pairs tag $tags { lappend plan [list fire {*}$pair $tag $eval] }
        lappend runs [list [file join $dir serial] frozen [::ripple::deck $header_path $netlist [dict get $spec vdd] $plan]]
    } else {
        foreach pair $pairs tag $tags {
            set plan [list [list fire {*}$pair 0 $eval] [list fire {*}$pair $tag $eval]]
            lappend runs [list [file join $dir $tag] frozen [::ripple::deck $header_path $netlist [dict get $spec vdd] $plan]]
        }
    }
    set texts [::boxrip::ngspice::batch $runs $jobs]

    # the code model at the recorded STOP-to-FREEZE delay, and at the simulated freeze
    lassign [::boxrip::freeze::recorded_or_estimate $root sky130 [list $corner]] deltas source
    set delta [dict get $deltas $corner]
    set gap $::boxrip::conversion::eval_gap
    set stop_model [::boxrip::transfer::stop_time $table $m $vcm]
    set freeze_model [::boxrip::transfer::freeze_time $stop_model $delta [::boxrip::conversion::clk_rise]]
    puts "corner = $corner"
    puts "m = $m"
    puts "vcm = $vcm"
    puts "seed = [expr {$seed eq "" ? "none" : $seed}]"
    puts "delta_source = $source"
    puts [format "delta_model_ps = %.1f" [expr {$delta * 1e12}]]
    puts [format "stop_model_ns = %.3f" [expr {$stop_model * 1e9}]]
    foreach vd $vds pair $pairs tag $tags k [lsearch -all $vds *] {
        set text [lindex $texts [expr {$serial ? 0 : $k}]]
        foreach name {stop freeze} {
            set $name [::boxrip::arrival::printed $text ${name}_${tag}_ns]
            if {[set $name] eq ""} { ::boxrip::fail "the run at Vd $vd printed no $name" }
        }
        set vrep [::boxrip::arrival::printed $text vrep_$tag]
        # times from the start edge, which comes the start gap after CLK falls
        set stop_sim [expr {$stop - $gap * 1e9}]
        set freeze_sim [expr {($freeze - $gap * 1e9) * 1e-9}]
        puts [format "stop_sim_ns_%s = %.3f" $tag $stop_sim]
        puts [format "delta_sim_ps_%s = %.1f" $tag [expr {($freeze - $stop) * 1e3}]]
        puts [format "vrep_mv_%s = %.2f" $tag [expr {($vrep - $vcm) * 1e3}]]
        foreach ch {p n} v $pair {
            puts "n${ch}_sim_$tag = [count $text $tag $ch]"
            lassign [::boxrip::table::range $table] low high
            if {$v > $high} {
                # above the table's top input no cell fires within the window
                puts "n${ch}_model_$tag = 0"
                puts "n${ch}_model_simfreeze_$tag = 0"
                continue
            }
            puts [format "n%s_model_%s = %.2f" $ch $tag [::boxrip::table::count_cont $table $v $freeze_model]]
            puts [format "n%s_model_simfreeze_%s = %.2f" $ch $tag [::boxrip::table::count_cont $table $v $freeze_sim]]
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {exit [::frozen::main $root $argv]} err opts]} {
        puts stderr "frozen: $err"
        exit [expr {[dict get $opts -errorcode] eq {BOXRIP USAGE} ? 2 : 1}]
    }
}
