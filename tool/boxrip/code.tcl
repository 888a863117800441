# ----------------------------------------------------------------------------
# code.tcl  code formation from chain arrival times
# ----------------------------------------------------------------------------
namespace eval ::boxrip::code {
    # cells of a signal chain and the code set 0 ... 2^bits - 1
    variable cells 63
    variable top   63
    # steps of the race scheme's scan over the differential range, before bisection
    variable race_steps 2000
    variable race_bisect 30
    # DNL bound of the dnl rows (LSB) and the end conditions of scheme H (cells)
    variable dnl_bound    0.9
    variable top_np_limit 1
    variable bot_nn_limit 2
}

# ---- arrival tables ----------------------------------------------------------

# the set VAR of the data file PATH, evaluated in a safe interpreter; MISSING is the message where PATH
# cannot be read, and WHAT names the data where it does not evaluate
proc ::boxrip::code::data_file {path var missing what} {
    if {![file readable $path]} { ::boxrip::fail $missing }
    set text [::boxrip::text_of $path $what]
    set interp [interp create -safe]
    set failed [catch {$interp eval $text} err]
    if {!$failed} { set failed [catch {$interp eval [list set $var]} value] }
    interp delete $interp
    if {$failed} { ::boxrip::fail "$path cannot be read as $what ($err)" }
    return $value
}

# reads an arrival table file (set arrival {...})
proc ::boxrip::code::read_file {path} {
    set table [data_file $path arrival "no arrival table $path; type make arrival" "an arrival table"]
    return [prepare $table $path]
}

# checks a table dict and adds its speeds (1/arrival, 0 where a cell never arrived)
proc ::boxrip::code::prepare {table {what "the arrival table"}} {
    variable cells
    foreach key {corner inputs rows window} {
        if {![dict exists $table $key]} { ::boxrip::fail "$what has no $key" }
    }
    set inputs [dict get $table inputs]
    set rows [dict get $table rows]
    if {[llength $inputs] < 2} { ::boxrip::fail "$what holds fewer than two inputs" }
    if {[llength $rows] != [llength $inputs]} {
        ::boxrip::fail "$what has [llength $rows] rows for [llength $inputs] inputs"
    }
    set prev {}
    foreach v $inputs {
        if {![string is double -strict $v]} { ::boxrip::fail "$what: input '$v' is not a number" }
        if {$prev ne "" && $v <= $prev} { ::boxrip::fail "$what: inputs do not rise at $v V" }
        set prev $v
    }
    set window [dict get $table window]
    if {![string is double -strict $window] || $window <= 0} { ::boxrip::fail "$what: window '$window' is not a time" }
    set speeds {}
    foreach v $inputs row $rows {
        if {[llength $row] != $cells} { ::boxrip::fail "$what: [llength $row] arrivals at $v V, not $cells" }
        set s {}
        set last 0.0
        set gone 0
        foreach a $row {
            if {$a eq "none"} { set gone 1; lappend s 0.0; continue }
            if {![string is double -strict $a] || $a <= 0} { ::boxrip::fail "$what: arrival '$a' at $v V is not a time" }
            if {$gone} { ::boxrip::fail "$what: a cell arrives at $v V after one that never did" }
            if {$a < $last} { ::boxrip::fail "$what: arrivals at $v V fall along the chain" }
            set last $a
            lappend s [expr {1.0 / $a}]
        }
        lappend speeds $s
    }
    dict set table speeds $speeds
    return $table
}

# the lowest and highest input of a table
proc ::boxrip::code::range {table} {
    set inputs [dict get $table inputs]
    return [list [lindex $inputs 0] [lindex $inputs end]]
}

# position of V among the inputs: {index fraction}; V outside the table is an error
proc ::boxrip::code::locate {table v} {
    set inputs [dict get $table inputs]
    set n [llength $inputs]
    if {$v < [lindex $inputs 0] - 1e-12 || $v > [lindex $inputs end] + 1e-12} {
        ::boxrip::fail "input $v V lies outside the arrival table ([lindex $inputs 0] to [lindex $inputs end] V)"
    }
    for {set i 0} {$i < $n - 2 && $v > [lindex $inputs [expr {$i + 1}]]} {incr i} {}
    set v0 [lindex $inputs $i]
    set v1 [lindex $inputs [expr {$i + 1}]]
    return [list $i [expr {max(0.0, min(1.0, ($v - $v0) / ($v1 - $v0)))}]]
}

# Arrivals between two table inputs are interpolated in speed (1/arrival), which is close to linear in Vin
# near the cut-off where the arrival itself runs away.
proc ::boxrip::code::speeds_at {table v} {
    lassign [locate $table $v] i f
    set s0 [lindex [dict get $table speeds] $i]
    set s1 [lindex [dict get $table speeds] [expr {$i + 1}]]
    set out {}
    foreach a $s0 b $s1 { lappend out [expr {$a + ($b - $a) * $f}] }
    return $out
}

# arrival of cell K (1 ... cells) at V: seconds, or none
proc ::boxrip::code::arrival {table k v} {
    set s [lindex [speeds_at $table $v] [expr {$k - 1}]]
    return [expr {$s > 0 ? 1.0 / $s : "none"}]
}

# cells arrived by time TF at V
proc ::boxrip::code::count {table v tf} {
    set n 0
    foreach s [speeds_at $table $v] {
        if {$s <= 0 || 1.0 / $s > $tf} { break }
        incr n
    }
    return $n
}

# fractional count at V: k plus the share of the gap to cell k+1's arrival that TF covers
proc ::boxrip::code::count_cont {table v tf} {
    set prev 0.0
    set k 0
    foreach s [speeds_at $table $v] {
        if {$s <= 0} { return $k }
        set a [expr {1.0 / $s}]
        if {$a > $tf} { return [expr {$k + ($tf - $prev) / ($a - $prev)}] }
        set prev $a
        incr k
    }
    return $k
}

# input edge of each cell: the V at which its arrival equals TF. A cell that arrives by TF at every input of
# the table is "above", one that arrives at none is "below".
proc ::boxrip::code::edges {table tf} {
    variable cells
    set inputs [dict get $table inputs]
    set speeds [dict get $table speeds]
    set target [expr {1.0 / $tf}]
    set out {}
    for {set k 0} {$k < $cells} {incr k} {
        set edge below
        set prev {}
        set i 0
        foreach row $speeds {
            set s [lindex $row $k]
            if {$s < $target} {
                if {$prev ne ""} {
                    set v0 [lindex $inputs [expr {$i - 1}]]
                    set v1 [lindex $inputs $i]
                    set edge [expr {$v0 + ($v1 - $v0) * ($prev - $target) / ($prev - $s)}]
                }
                break
            }
            set prev $s
            incr i
        }
        if {$prev ne "" && $i == [llength $inputs]} { set edge above }
        lappend out $edge
    }
    return $out
}

# ---- replica and freeze -----------------------------------------------------

# the replica's STOP: cell M's arrival at the common mode VCM (seconds, or none where it stalls)
proc ::boxrip::code::stop_time {table m vcm} {
    return [arrival $table $m $vcm]
}

# freeze time: STOP plus the STOP-to-FREEZE delay, or CLK rising (TCLK after the start) where STOP comes later
proc ::boxrip::code::freeze_time {tstop delta tclk} {
    if {$tstop eq "none"} { return $tclk }
    return [expr {min($tstop + $delta, $tclk)}]
}

# ---- transfer of the replica schemes ----------------------------------------

# differential range in which both single-ended inputs stay inside both tables
proc ::boxrip::code::vd_range {tp tn vcm} {
    lassign [range $tp] plo phi
    lassign [range $tn] nlo nhi
    set half [expr {min($vcm - $plo, $phi - $vcm, $vcm - $nlo, $nhi - $vcm)}]
    if {$half <= 0} { ::boxrip::fail "common mode $vcm V lies outside the arrival tables" }
    return [list [expr {-2.0 * $half}] [expr {2.0 * $half}]]
}

# Nn - Np against Vd as a start level and the sorted Vd of its unit steps. P cell k fires for
# Vd <= 2 (Vk - Vcm), N cell k for Vd >= 2 (Vcm - Vk).
proc ::boxrip::code::steps {ep en vcm lo hi} {
    set np 0
    set nn 0
    set ts {}
    foreach e $ep {
        if {$e eq "above"} { incr np; continue }
        if {$e eq "below"} { continue }
        set t [expr {2.0 * ($e - $vcm)}]
        if {$t >= $hi} { incr np } elseif {$t >= $lo} { incr np; lappend ts $t }
    }
    foreach e $en {
        if {$e eq "above"} { incr nn; continue }
        if {$e eq "below"} { continue }
        set t [expr {2.0 * ($vcm - $e)}]
        if {$t <= $lo} { incr nn } elseif {$t <= $hi} { lappend ts $t }
    }
    return [list [expr {$nn - $np}] [lsort -real $ts]]
}

# code of Nn - Np under scheme H or W
proc ::boxrip::code::code_of {scheme d} {
    variable top
    switch -- $scheme {
        H { return [expr {max(0, min($top, int(floor(($d + $top) / 2.0))))}] }
        W { return [expr {max(0, min($top, $d + ($top + 1) / 2))}] }
        default { ::boxrip::fail "no scheme '$scheme' (H, W or race)" }
    }
}

# transitions {c Vd ...} of a code staircase: D0 the level at LO, TS its unit steps
proc ::boxrip::code::transitions {scheme d0 ts} {
    set out [dict create]
    set c [code_of $scheme $d0]
    set d $d0
    foreach t $ts {
        incr d
        set cn [code_of $scheme $d]
        for {set j [expr {$c + 1}]} {$j <= $cn} {incr j} { dict set out $j $t }
        set c $cn
    }
    return [list [code_of $scheme $d0] $c $out]
}

# ---- the race ------------------------------------------------------------------

# race code at Vd: freeze DELTA after the 63rd firing of both chains together, code Nn
proc ::boxrip::code::race_code {tp tn vcm vd delta tclk} {
    variable top
    set sp [speeds_at $tp [expr {$vcm + $vd / 2.0}]]
    set sn [speeds_at $tn [expr {$vcm - $vd / 2.0}]]
    set all {}
    foreach s [concat $sp $sn] { if {$s > 0} { lappend all [expr {1.0 / $s}] } }
    set all [lsort -real $all]
    set tf $tclk
    if {[llength $all] >= $top} { set tf [expr {min($tclk, [lindex $all [expr {$top - 1}]] + $delta)}] }
    set nn 0
    foreach s $sn {
        if {$s <= 0 || 1.0 / $s > $tf} { break }
        incr nn
    }
    return [expr {min($nn, $top)}]
}

# race transitions by a scan over the range, each step refined by bisection; a code that falls back as Vd
# rises is reported as non-monotonic
proc ::boxrip::code::race_transitions {tp tn vcm lo hi delta tclk} {
    variable race_steps
    variable race_bisect
    set out [dict create]
    set c0 [race_code $tp $tn $vcm $lo $delta $tclk]
    set c $c0
    set x $lo
    set backward 0
    for {set i 1} {$i <= $race_steps} {incr i} {
        set xn [expr {$lo + ($hi - $lo) * $i / double($race_steps)}]
        set cn [race_code $tp $tn $vcm $xn $delta $tclk]
        if {$cn < $c} { incr backward }
        if {$cn > $c} {
            for {set j [expr {$c + 1}]} {$j <= $cn} {incr j} {
                set a $x
                set b $xn
                for {set r 0} {$r < $race_bisect} {incr r} {
                    set mid [expr {($a + $b) / 2.0}]
                    if {[race_code $tp $tn $vcm $mid $delta $tclk] >= $j} { set b $mid } else { set a $mid }
                }
                if {![dict exists $out $j]} { dict set out $j $b }
            }
        }
        set c $cn
        set x $xn
    }
    return [list $c0 $c $out $backward]
}

# ---- DNL and INL ---------------------------------------------------------------

# DNL and INL of a transfer: the codes at both ends of the range, the transition Vd of each code reached
# inside it. Codes 0 and top are excluded from the widths, as is a code cut by the range's end; a code never
# reached counts as DNL -1. LSB: the average width; INL after an end-point fit.
proc ::boxrip::code::linearity {clo chi trans} {
    variable top
    set missing {}
    set dnl [dict create]
    for {set c 0} {$c <= $top} {incr c} {
        set reached [expr {$c >= $clo && $c <= $chi}]
        if {$reached && $c > $clo && $c < $chi} {
            # both edges inside: a code is reached only if its width is above zero
            set w [expr {[dict get $trans [expr {$c + 1}]] - [dict get $trans $c]}]
            if {$w <= 0} { set reached 0 }
        }
        if {!$reached} { lappend missing $c }
    }
    set widths [dict create]
    for {set c 1} {$c < $top} {incr c} {
        if {$c <= $clo || $c >= $chi} { continue }
        dict set widths $c [expr {[dict get $trans [expr {$c + 1}]] - [dict get $trans $c]}]
    }
    set lsb 0.0
    set positive [dict filter $widths script {c w} {expr {$w > 0}}]
    if {[dict size $positive]} {
        set sum 0.0
        dict for {c w} $positive { set sum [expr {$sum + $w}] }
        set lsb [expr {$sum / [dict size $positive]}]
    }
    set worst 0.0
    set worst_code {}
    set dnl_min 0.0
    for {set c 1} {$c < $top} {incr c} {
        if {$c in $missing} {
            set d -1.0
        } elseif {[dict exists $widths $c] && $lsb > 0} {
            set d [expr {[dict get $widths $c] / $lsb - 1.0}]
        } else {
            continue
        }
        dict set dnl $c $d
        if {abs($d) > $worst} { set worst [expr {abs($d)}]; set worst_code $c }
        if {$d < $dnl_min} { set dnl_min $d }
    }
    if {[llength $missing]} {
        if {$worst < 1.0} { set worst_code [lindex $missing 0] }
        set worst [expr {max($worst, 1.0)}]
        set dnl_min -1.0
    }
    set inl [dict create]
    set inl_worst 0.0
    if {[dict exists $trans 1] && [dict exists $trans $top] && $lsb > 0} {
        set t1 [dict get $trans 1]
        set fit [expr {([dict get $trans $top] - $t1) / ($top - 1.0)}]
        for {set c 1} {$c <= $top} {incr c} {
            if {![dict exists $trans $c]} { continue }
            set e [expr {([dict get $trans $c] - $t1) / $fit - ($c - 1)}]
            dict set inl $c $e
            if {abs($e) > $inl_worst} { set inl_worst [expr {abs($e)}] }
        }
    }
    set mid [expr {($top + 1) / 2}]
    set offset {}
    if {[dict exists $trans [expr {$mid - 1}]] && [dict exists $trans $mid] && $lsb > 0} {
        set centre [expr {([dict get $trans [expr {$mid - 1}]] + [dict get $trans $mid]) / 2.0}]
        set offset [expr {$centre / $lsb + 0.5}]
    }
    return [dict create missing $missing dnl $dnl dnl_abs $worst dnl_min $dnl_min worst_code $worst_code \
                inl $inl inl_abs $inl_worst lsb $lsb offset $offset]
}

# ---- one operating point ----------------------------------------------------

# the transfer of SCHEME (H, W or race) with chains TP, TN and replica TR, stop cell M at common mode VCM,
# STOP-to-FREEZE delay DELTA and CLK rising at TCLK after the start
proc ::boxrip::code::transfer {scheme tp tn tr m vcm delta tclk} {
    lassign [vd_range $tp $tn $vcm] lo hi
    set out [dict create scheme $scheme vcm $vcm m $m lo $lo hi $hi]
    if {$scheme eq "race"} {
        lassign [race_transitions $tp $tn $vcm $lo $hi $delta $tclk] clo chi trans backward
        dict set out backward $backward
        dict set out tstop none
        dict set out tfreeze none
    } else {
        set tstop [stop_time $tr $m $vcm]
        set tf [freeze_time $tstop $delta $tclk]
        lassign [steps [edges $tp $tf] [edges $tn $tf] $vcm $lo $hi] d0 ts
        lassign [transitions $scheme $d0 $ts] clo chi trans
        dict set out tstop $tstop
        dict set out tfreeze $tf
        dict set out ends [ends $tp $tn $vcm $tf $lo $hi]
    }
    dict set out clo $clo
    dict set out chi $chi
    dict set out trans $trans
    return [dict merge $out [linearity $clo $chi $trans]]
}

# scheme H's two ends: at the top, Np where Nn reaches the last cell (none where it never does inside the
# range); at the bottom, Nn where Np reaches it
proc ::boxrip::code::ends {tp tn vcm tf lo hi} {
    variable cells
    set last [expr {$cells - 1}]
    set top none
    set en [lindex [edges $tn $tf] $last]
    if {$en ne "below"} {
        set vd [expr {$en eq "above" ? $lo : max($lo, 2.0 * ($vcm - $en))}]
        if {$vd <= $hi} { set top [count_cont $tp [expr {$vcm + $vd / 2.0}] $tf] }
    }
    set bottom none
    set ep [lindex [edges $tp $tf] $last]
    if {$ep ne "below"} {
        set vd [expr {$ep eq "above" ? $hi : min($hi, 2.0 * ($ep - $vcm))}]
        if {$vd >= $lo} { set bottom [count_cont $tn [expr {$vcm - $vd / 2.0}] $tf] }
    }
    return [dict create top_np $top bottom_nn $bottom]
}

# 1 where scheme H's ends meet: Np below the top limit and Nn below the bottom limit, both reached
proc ::boxrip::code::ends_ok {ends} {
    variable top_np_limit
    variable bot_nn_limit
    set t [dict get $ends top_np]
    set b [dict get $ends bottom_nn]
    if {$t eq "none" || $b eq "none"} { return 0 }
    return [expr {$t < $top_np_limit && $b < $bot_nn_limit}]
}

# 1 where a transfer meets the DNL bound with no code missing
proc ::boxrip::code::dnl_ok {result} {
    variable dnl_bound
    return [expr {![llength [dict get $result missing]] && [dict get $result dnl_abs] <= $dnl_bound}]
}

# ---- the freeze driver ------------------------------------------------------------

# gates on FREEZE in one leaf's netlist, least-size devices: {n COUNT p COUNT}
proc ::boxrip::code::freeze_gates {netlist} {
    set out [dict create n 0 p 0]
    foreach text [split $netlist \n] {
        set line [regexp -all -inline {\S+} $text]
        if {[llength $line] < 6 || ![string match X* [lindex $line 0]] || [lindex $line 2] ne "FREEZE"} { continue }
        set type [expr {[string match *nfet* [lindex $line 5]] ? "n" : ([string match *pfet* [lindex $line 5]] ? "p" : "")}]
        if {$type eq ""} { ::boxrip::fail "the leaf's FREEZE device '[lindex $line 0]' is neither nfet nor pfet" }
        dict incr out $type
    }
    if {[dict get $out n] + [dict get $out p] == 0} { ::boxrip::fail "the leaf's netlist has no gate on FREEZE" }
    return $out
}

# FREEZE's load (F): GATES {n N p P} least-size gates and their met2 track of WIRE um
proc ::boxrip::code::freeze_load {tab gates wire} {
    set m2 [dict get $tab wiring m2]
    set track_w 0.14
    set cwire [expr {$wire * ($track_w * [dict get $m2 area] + 2 * [dict get $m2 perim])}]
    return [expr {[dict get $gates n] * [::boxrip::devices::get $tab nmin cgg_on] +
                  [dict get $gates p] * [::boxrip::devices::get $tab pmin cgg_on] + $cwire}]
}

# FREEZE's gates and track in the three chains of 2^bits + 3 leaves of WIDTH um, and 60 um to the driver
proc ::boxrip::code::freeze_net {netlist width} {
    variable cells
    set chains 3
    set leaves [expr {$chains * ($cells + 4)}]
    set per [freeze_gates $netlist]
    return [list [dict create n [expr {$leaves * [dict get $per n]}] p [expr {$leaves * [dict get $per p]}]] \
                [expr {$leaves * $width + 60}]]
}

# Freeze driver sizes (um): a NOR of STOP and CLK, then three inverters tapered by one fanout from the
# least inverter to the load CLOAD. Every pfet is twice its nfet; the NOR's series pfets three times.
proc ::boxrip::code::freeze_sizes {tab cload} {
    set wmin [::boxrip::devices::get $tab nmin w]
    set cin [expr {[::boxrip::devices::get $tab nmin cgg_on] + 2 * [::boxrip::devices::get $tab pmin cgg_on]}]
    set fanout [expr {pow($cload / $cin, 1.0 / 4)}]
    set out [dict create nor [dict create wn $wmin wp [expr {3 * $wmin}]]]
    for {set k 1} {$k <= 3} {incr k} {
        set wn [expr {round($wmin * pow($fanout, $k) / 0.01) * 0.01}]
        dict set out inv$k [dict create wn [format %.2f $wn] wp [format %.2f [expr {2 * $wn}]]]
    }
    return [dict create sizes $out fanout $fanout]
}

# STOP-to-FREEZE estimate until the driver is drawn: each stage charges the next one's gates (the last,
# CLOAD) to VDD/2 with the mean on-current of its two devices
proc ::boxrip::code::freeze_delta {tab gates wire} {
    set vdd [dict get $tab vdd]
    set wmin [::boxrip::devices::get $tab nmin w]
    set cload [freeze_load $tab $gates $wire]
    set sizes [dict get [freeze_sizes $tab $cload] sizes]
    set cg_n [expr {[::boxrip::devices::get $tab nmin cgg_on] / $wmin}]
    set cg_p [expr {[::boxrip::devices::get $tab pmin cgg_on] / $wmin}]
    set in_n [expr {[::boxrip::devices::id $tab nmin $vdd [expr {$vdd / 2.0}]] / $wmin}]
    set in_p [expr {[::boxrip::devices::id $tab pmin $vdd [expr {$vdd / 2.0}]] / $wmin}]
    set stages {nor inv1 inv2 inv3}
    set delta 0.0
    for {set i 0} {$i < 4} {incr i} {
        set s [dict get $sizes [lindex $stages $i]]
        set next [lindex $stages [expr {$i + 1}]]
        set c [expr {$next eq "" ? $cload : [dict get $sizes $next wn] * $cg_n + [dict get $sizes $next wp] * $cg_p}]
        # the NOR's pfets are in series, so each counts at half its width
        set wp [expr {$i == 0 ? [dict get $s wp] / 2.0 : [dict get $s wp]}]
        set ion [expr {([dict get $s wn] * $in_n + $wp * $in_p) / 2.0}]
        set delta [expr {$delta + $c * $vdd / 2.0 / $ion}]
    }
    return [dict create delta $delta cload $cload sizes $sizes]
}

# ---- tables of a design ------------------------------------------------------------

# the arrival tables of CORNERS from folder DIR, as corner -> table
proc ::boxrip::code::tables {dir corners} {
    set out [dict create]
    foreach cn $corners { dict set out $cn [read_file [file join $dir $cn.tcl]] }
    return $out
}

# STOP to FREEZE at each of CORNERS: the measured delays of design/params/domino.tcl where it holds them,
# else the freeze driver's estimate
proc ::boxrip::code::auto_deltas {root kitname corners} {
    if {[::boxrip::params::holds $root domino delta]} {
        set measured [::boxrip::params::read $root domino delta]
        set out [dict create]
        foreach cn $corners {
            if {![dict exists $measured $cn]} { ::boxrip::fail "design/params/domino.tcl holds no measured delta of corner $cn" }
            set v [dict get $measured $cn]
            if {![string is double -strict $v] || $v <= 0} {
                ::boxrip::fail "design/params/domino.tcl: the measured delta of corner $cn, '$v', is not a positive number"
            }
            dict set out $cn $v
        }
        return $out
    }
    set sizes [::boxrip::params::read $root domino]
    set width [dict get [::boxrip::size::geometry $root [::boxrip::params::leaf $sizes]] width]
    return [deltas $root $kitname $corners [::boxrip::netlist::domino_cell $sizes] $width]
}

# the STOP-to-FREEZE estimate of each corner, for the leaf NETLIST of WIDTH um
proc ::boxrip::code::deltas {root kitname corners netlist width} {
    lassign [freeze_net $netlist $width] gates wire
    set out [dict create]
    foreach cn $corners {
        set tab [::boxrip::devices::load $root $kitname $cn]
        dict set out $cn [dict get [freeze_delta $tab $gates $wire] delta]
    }
    return $out
}

# H at common mode VCM and stop cell M over every corner; PASS is 1 where |DNL| meets its bound with no
# code missing and both ends meet at each corner of DNL_CORNERS, and every corner's replica freezes the chains
# by TCLK
proc ::boxrip::code::point {tabs deltas m vcm tclk dnl_corners {scheme H}} {
    set out [dict create pass 1]
    dict for {cn t} $tabs {
        set r [transfer $scheme $t $t $t $m $vcm [dict get $deltas $cn] $tclk]
        dict set out $cn $r
        set ts [dict get $r tstop]
        if {$scheme ne "race" && ($ts eq "none" || $ts + [dict get $deltas $cn] > $tclk)} { dict set out pass 0 }
        if {$cn in $dnl_corners && ![dnl_ok $r]} { dict set out pass 0 }
        if {$cn in $dnl_corners && $scheme eq "H" && ![ends_ok [dict get $r ends]]} { dict set out pass 0 }
    }
    return $out
}

# the widest run of passing common modes among VCMS (rising): {lo hi} or {} where none passes
proc ::boxrip::code::widest {vcms passes} {
    set best {}
    set start {}
    set prev {}
    foreach v $vcms p $passes {
        if {$p} {
            if {$start eq ""} { set start $v }
            set prev $v
        }
        if {!$p || $v eq [lindex $vcms end]} {
            if {$start ne "" && ($best eq "" || $prev - $start > [lindex $best 1] - [lindex $best 0])} {
                set best [list $start $prev]
            }
            if {!$p} { set start {} }
        }
    }
    return $best
}

# Scheme H's search: for each stop cell M from M0 to M1 the widest run of common modes of VCMS that pass
# (point), the replica checked first because it is cheap. Returns {M {lo hi}} pairs; {} where none passes.
proc ::boxrip::code::search {tabs deltas tclk m0 m1 vcms dnl_corners} {
    set out {}
    for {set m $m0} {$m <= $m1} {incr m} {
        set passes {}
        foreach v $vcms {
            set ok 1
            dict for {cn t} $tabs {
                lassign [range $t] lo hi
                if {$v <= $lo || $v >= $hi} { set ok 0; break }
                set ts [stop_time $t $m $v]
                if {$ts eq "none" || $ts + [dict get $deltas $cn] > $tclk} { set ok 0; break }
            }
            if {$ok} { set ok [dict get [point $tabs $deltas $m $v $tclk $dnl_corners] pass] }
            lappend passes $ok
        }
        lappend out $m [widest $vcms $passes]
    }
    return $out
}

# the M of the widest window in a search's answer, and that window: {M lo hi}, or {} where none passes
proc ::boxrip::code::best {found} {
    set best {}
    foreach {m w} $found {
        if {$w eq ""} { continue }
        if {$best eq "" || [lindex $w 1] - [lindex $w 0] > [lindex $best 2] - [lindex $best 1] + 1e-9} {
            set best [list $m {*}$w]
        }
    }
    return $best
}

# ---- boxrip code ----------------------------------------------------------------------

namespace eval ::boxrip::code {
    variable options {
        scheme  H        {H, W or race, comma-separated}
        m       {}       {replica stop cell (default: design/params/domino.tcl)}
        vcm     {}       {common mode (V) (default: design/params/domino.tcl)}
        sweep   {}       {common-mode sweep LO:HI:STEP (V), in place of -vcm}
        corner  {}       {corners, comma-separated (default: every corner of the specification)}
        delta   auto     {STOP-to-FREEZE delay (s), or auto: as measured in design/params/domino.tcl, else the freeze driver's estimate}
        clk     24.5e-9  {CLK rising, after the start edge (s)}
        tables  {}       {folder of the arrival tables (default: models/KIT/arrival)}
        codes   0        {1 prints each code's DNL and INL}
        search  {}       {M0:M1 searches scheme H's widest common-mode window over -sweep for each M}
        kit     sky130   {process kit}
        mc      0        {model samples under mismatch at tt (scheme H), from the tables' tt_mm.tcl runs}
        seed    11       {seed of the model samples' draws}
    }
    # corners of the dnl rows
    variable dnl_corners {tt ss ff}
}

proc ::boxrip::code::usage {} {
    variable options
    return [::boxrip::options::usage code \
        [list "code transfer of the chains from their arrival tables: DNL, INL, missing codes, both ends of H"] $options]
}

proc ::boxrip::code::parse {argv} {
    variable options
    set opts [::boxrip::options::parse code $options $argv]
    if {[dict exists $opts help]} { return $opts }
    foreach s [split [dict get $opts scheme] ,] {
        if {$s ni {H W race}} { ::boxrip::refuse "code: no scheme '$s'; type boxrip code -h" }
    }
    foreach name {vcm clk} {
        set v [dict get $opts $name]
        if {$v ne "" && (![string is double -strict $v] || $v <= 0)} {
            ::boxrip::refuse "code: -$name '$v' is not a positive number; type boxrip code -h"
        }
    }
    set m [dict get $opts m]
    if {$m ne "" && (![string is integer -strict $m] || $m < 1 || $m > 62)} {
        ::boxrip::refuse "code: -m '$m' is not a cell from 1 to 62; type boxrip code -h"
    }
    foreach name {mc seed} {
        set v [dict get $opts $name]
        if {![string is integer -strict $v] || $v < 0} {
            ::boxrip::refuse "code: -$name '$v' is not a whole number; type boxrip code -h"
        }
    }
    set d [dict get $opts delta]
    if {$d ne "auto" && (![string is double -strict $d] || $d < 0)} {
        ::boxrip::refuse "code: -delta '$d' is neither auto nor a time; type boxrip code -h"
    }
    set s [dict get $opts search]
    if {$s ne "" && (![regexp {^([0-9]+):([0-9]+)$} $s -> a b] || $a < 1 || $b > 62 || $b < $a)} {
        ::boxrip::refuse "code: -search '$s' is not M0:M1 within 1 to 62; type boxrip code -h"
    }
    if {$s ne "" && [dict get $opts sweep] eq ""} {
        ::boxrip::refuse "code: -search needs -sweep; type boxrip code -h"
    }
    set s [dict get $opts sweep]
    if {$s ne ""} {
        set parts [split $s :]
        if {[llength $parts] != 3 || [llength [lmap p $parts {expr {[string is double -strict $p] ? $p : [continue]}}]] != 3
            || [lindex $parts 2] <= 0 || [lindex $parts 1] < [lindex $parts 0]} {
            ::boxrip::refuse "code: -sweep '$s' is not LO:HI:STEP; type boxrip code -h"
        }
    }
    return $opts
}

proc ::boxrip::code::fmt {v {f %.3f}} {
    return [expr {$v in {none never ""} ? ($v eq "" ? "none" : $v) : [format $f $v]}]
}

# one line of a transfer: the figures a designer reads first
proc ::boxrip::code::line {cn r} {
    set ts [dict get $r tstop]
    set ends [expr {[dict exists $r ends] ? [dict get $r ends] : {top_np none bottom_nn none}}]
    return [format "| %-11s | %-4s | %2d | %.3f | %6s | %5.1f | %5.3f | %5.3f | %-14s | %6s | %6s | %6s |" \
        $cn [dict get $r scheme] [dict get $r m] [dict get $r vcm] \
        [expr {$ts eq "none" ? "none" : [format %.2f [expr {$ts * 1e9}]]}] \
        [expr {[dict get $r lsb] * 1e3}] [dict get $r dnl_abs] [dict get $r inl_abs] \
        [expr {[llength [dict get $r missing]] ? [join [dict get $r missing] ,] : "-"}] \
        [fmt [dict get $ends top_np] %.2f] [fmt [dict get $ends bottom_nn] %.2f] [fmt [dict get $r offset] %.2f]]
}

proc ::boxrip::code::main {root argv} {
    variable dnl_corners
    set opts [parse $argv]
    if {[dict exists $opts help]} { puts [usage]; return 0 }
    set kitname [dict get $opts kit]
    set kit [::boxrip::kit::get $kitname]
    set corners [::boxrip::corners::read $root]
    set want [::boxrip::corners::chosen $corners [dict get $opts corner]]
    set dir [dict get $opts tables]
    if {$dir eq ""} { set dir [file join $root [dict get $kit tables] arrival] }
    set tabs [tables $dir $want]
    set m [dict get $opts m]
    set vcm [dict get $opts vcm]
    if {$m eq "" || ($vcm eq "" && [dict get $opts sweep] eq "")} {
        set code [::boxrip::params::read $root domino code]
        if {$m eq ""} { set m [dict get $code m] }
        if {$vcm eq ""} { set vcm [dict get $code vcm] }
    }
    if {[dict get $opts delta] eq "auto"} {
        set deltas [auto_deltas $root $kitname $want]
    } else {
        set deltas [dict create]
        foreach cn $want { dict set deltas $cn [dict get $opts delta] }
    }
    set vcms [list $vcm]
    if {[dict get $opts sweep] ne ""} {
        lassign [split [dict get $opts sweep] :] lo hi st
        set vcms {}
        for {set i 0} {$lo + $i * $st <= $hi + 1e-9} {incr i} { lappend vcms [format %.4f [expr {$lo + $i * $st}]] }
    }
    set tclk [dict get $opts clk]
    if {[dict get $opts search] ne ""} {
        lassign [split [dict get $opts search] :] m0 m1
        set found [search $tabs $deltas $tclk $m0 $m1 $vcms [lmap c $dnl_corners {expr {$c in $want ? $c : [continue]}}]]
        puts "boxrip code: scheme H search, tables [file tail $dir], Vcm [lindex $vcms 0] to [lindex $vcms end] V"
        foreach {mm w} $found {
            puts [expr {$w eq "" ? "M $mm: no window" : [format "M %d: window %.3f to %.3f V (%.0f mV)" $mm {*}$w [expr {([lindex $w 1] - [lindex $w 0]) * 1e3}]]}]
        }
        set b [best $found]
        puts [expr {$b eq "" ? "best: none" : [format "best: M %d, window %.3f to %.3f V, Vcm %.3f V" {*}$b [expr {([lindex $b 1] + [lindex $b 2]) / 2.0}]]}]
        return 0
    }
    if {[dict get $opts mc] > 0} {
        return [mc_report $dir [dict get $tabs tt] [dict get $opts mc] [dict get $opts seed] $m $vcm \
            [dict get $deltas tt] $tclk]
    }
    puts "boxrip code: tables [file tail $dir], M $m, STOP to FREEZE [join [lmap cn $want {format "%s %.0f ps" $cn [expr {[dict get $deltas $cn] * 1e12}]}] {, }], CLK rising [expr {$tclk * 1e9}] ns"
    puts "| corner      | code | M  | Vcm   | STOP ns| LSB mV| DNL   | INL   | missing codes  | top Np | bot Nn | offset |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach scheme [split [dict get $opts scheme] ,] {
        set passes {}
        foreach v $vcms {
            set p [point $tabs $deltas $m $v $tclk [lmap c $dnl_corners {expr {$c in $want ? $c : [continue]}}] $scheme]
            lappend passes [dict get $p pass]
            foreach cn $want {
                puts [line $cn [dict get $p $cn]]
                if {[dict get $opts codes]} {
                    set r [dict get $p $cn]
                    puts "  dnl: [join [lmap {c d} [dict get $r dnl] {format %d:%.2f $c $d}]]"
                    puts "  inl: [join [lmap {c d} [dict get $r inl] {format %d:%.2f $c $d}]]"
                }
            }
        }
        set w [widest $vcms $passes]
        puts "window $scheme M $m: [expr {$w eq "" ? "none" : [format "%.3f to %.3f V (%.0f mV)" {*}$w [expr {([lindex $w 1] - [lindex $w 0]) * 1e3}]]}]"
    }
    return 0
}

# ---- mismatch through the model ---------------------------------------------------------

# the mismatch runs (tt_mm.tcl of boxrip arrival -seeds): a dict with inputs and seeds -> rows
proc ::boxrip::code::read_mismatch {path} {
    variable cells
    set mm [data_file $path mismatch "no mismatch runs $path; type boxrip arrival -seeds 1-12" "mismatch runs"]
    foreach key {inputs seeds} {
        if {![dict exists $mm $key]} { ::boxrip::fail "$path has no $key" }
    }
    if {![dict exists $mm seeds 0]} { ::boxrip::fail "$path has no seed 0 (the chain without mismatch)" }
    if {[dict size [dict get $mm seeds]] < 2} { ::boxrip::fail "$path holds no seed with mismatch" }
    dict for {s rows} [dict get $mm seeds] {
        set t [prepare [dict create corner tt_mm inputs [dict get $mm inputs] rows $rows window 1] "$path seed $s"]
    }
    return $mm
}

# Per-cell delay errors of every mismatch seed against seed 0: one entry a cell of a seed, holding its
# relative delay error at each input, or none where either chain had no arrival
proc ::boxrip::code::cell_errors {mm} {
    set nominal [dict get $mm seeds 0]
    set pool {}
    dict for {s rows} [dict get $mm seeds] {
        if {$s == 0} { continue }
        set per {}
        foreach row $rows nrow $nominal {
            set e {}
            set prev 0.0
            set nprev 0.0
            foreach a $row n $nrow {
                if {$a eq "none" || $n eq "none"} { lappend e none; set prev none; continue }
                if {$prev eq "none"} { lappend e none; continue }
                lappend e [expr {($a - $prev) / ($n - $nprev) - 1.0}]
                set prev $a
                set nprev $n
            }
            lappend per $e
        }
        # per holds inputs x cells; the pool wants cells x inputs
        set ncells [llength [lindex $per 0]]
        for {set k 0} {$k < $ncells} {incr k} { lappend pool [lmap e $per {lindex $e $k}] }
    }
    return $pool
}

# mean and standard deviation of the defined values of XS
proc ::boxrip::code::spread {xs} {
    set v [lmap x $xs {expr {$x eq "none" ? [continue] : $x}}]
    set n [llength $v]
    if {$n < 2} { ::boxrip::fail "too few values for a spread ($n)" }
    set mean [expr {[tcl::mathop::+ {*}$v] / double($n)}]
    set ss 0.0
    foreach x $v { set ss [expr {$ss + ($x - $mean) ** 2}] }
    return [list $mean [expr {sqrt($ss / ($n - 1))}]]
}

# ERRS (one cell's errors at INPUTS) at V: linear between inputs, the nearest defined value outside them
proc ::boxrip::code::error_at {inputs errs v} {
    set pts {}
    foreach x $inputs e $errs { if {$e ne "none"} { lappend pts $x $e } }
    if {![llength $pts]} { return 0.0 }
    if {$v <= [lindex $pts 0]} { return [lindex $pts 1] }
    foreach {x0 e0} $pts {
        if {[info exists px] && $v <= $x0} { return [expr {$pe + ($e0 - $pe) * ($v - $px) / ($x0 - $px)}] }
        set px $x0
        set pe $e0
    }
    return $pe
}

# TABLE with each cell's delay scaled by (1 + error) of one cell drawn from POOL (indices PICKS)
proc ::boxrip::code::perturb {table pool inputs picks} {
    set rows {}
    foreach v [dict get $table inputs] row [dict get $table rows] {
        set out {}
        set prev 0.0
        set nprev 0.0
        foreach a $row j $picks {
            if {$a eq "none"} { lappend out none; continue }
            set e [error_at $inputs [lindex $pool $j] $v]
            set prev [expr {$prev + ($a - $nprev) * (1.0 + $e)}]
            set nprev $a
            lappend out $prev
        }
        lappend rows $out
    }
    return [prepare [dict merge $table [dict create rows $rows]]]
}

# N model samples with fixed SEED: chains P, N and the replica each with cells drawn independently from the
# measured pool; scheme H at M, VCM
proc ::boxrip::code::samples {table mm n seed m vcm delta tclk} {
    variable cells
    set pool [cell_errors $mm]
    set inputs [dict get $mm inputs]
    expr {srand($seed)}
    set out {}
    for {set i 1} {$i <= $n} {incr i} {
        set chains {}
        foreach role {p n r} {
            set picks {}
            for {set k 0} {$k < $cells} {incr k} { lappend picks [expr {int(rand() * [llength $pool])}] }
            lappend chains [perturb $table $pool $inputs $picks]
        }
        lassign $chains tp tn tr
        lappend out [transfer H $tp $tn $tr $m $vcm $delta $tclk]
    }
    return $out
}

# the model samples' report: one line a sample, then the counts
proc ::boxrip::code::mc_report {dir table n seed m vcm delta tclk} {
    variable dnl_bound
    set mm [read_mismatch [file join $dir tt_mm.tcl]]
    set pool [cell_errors $mm]
    puts "boxrip code: $n model samples (seed $seed) of chains P, N and the replica, cells drawn from [llength $pool] measured cells of [expr {[dict size [dict get $mm seeds]] - 1}] seeds"
    set i 0
    foreach v [dict get $mm inputs] {
        lassign [spread [lmap c $pool {lindex $c $i}]] mean sd
        puts [format "cell delay error at %.3f V: mean %+.2f %%, sigma %.2f %%" $v [expr {$mean * 100}] [expr {$sd * 100}]]
        incr i
    }
    puts "| sample | DNL min | DNL abs | INL | missing codes | top Np | bot Nn | offset LSB |"
    puts "|---|---|---|---|---|---|---|---|"
    set ok 0
    set ends 0
    set offsets {}
    set k 0
    foreach r [samples $table $mm $n $seed $m $vcm $delta $tclk] {
        incr k
        set miss [dict get $r missing]
        if {![llength $miss] && [dict get $r dnl_min] >= -$dnl_bound} { incr ok }
        if {0 ni $miss && 63 ni $miss} { incr ends }
        lappend offsets [dict get $r offset]
        puts [format "| %d | %.3f | %.3f | %.3f | %s | %s | %s | %s |" $k [dict get $r dnl_min] [dict get $r dnl_abs] \
            [dict get $r inl_abs] [expr {[llength $miss] ? [join $miss ,] : "-"}] [fmt [dict get $r ends top_np] %.2f] \
            [fmt [dict get $r ends bottom_nn] %.2f] [fmt [dict get $r offset] %.2f]]
    }
    set defined [lmap o $offsets {expr {$o eq "" ? [continue] : $o}}]
    lassign [spread $defined] om osd
    set worst [tcl::mathfunc::max {*}[lmap o $defined {expr {abs($o)}}]]
    puts "dnl_min >= -$dnl_bound with no code missing: $ok of $n"
    puts "both end codes reached: $ends of $n"
    puts [format "offset: mean %.3f LSB, sigma %.3f LSB, largest |offset| %.3f LSB, %d of %d defined" $om $osd $worst [llength $defined] $n]
    return 0
}
