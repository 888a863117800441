# ----------------------------------------------------------------------------
# tap_hold.tcl  held tap nodes against their hold limit
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool boxrip load.tcl]

namespace eval ::taphold {
    # least hold (ns): the evaluation half less 4 ns, below the earliest freeze of any corner
    variable hold_min_ns 21

    # figures that benches/tap_hold.spice prints, each once
    variable names {
        hold_ns h_fired_at h_fired_max h_fired_min h_unfired_at h_unfired_max h_unfired_min
        fire5_after_ns fire6_after_ns fire7_after_ns taps_fired taps_unfired
    }
}

proc ::taphold::env_of {name} { ::boxrip::ngspice::signoff_env $name tap_hold }

# Largest move (% of VDD) of a held node over the hold, either way from its value AT at FREEZEB's fall,
# given its extremes MAX and MIN. AT counts as an extreme too: ngspice interpolates it at the crossing, and
# its window's first point may differ from it in the last digits.
proc ::taphold::move_pct {at max min vdd} {
    foreach {what v} [list "value at the freeze" $at maximum $max minimum $min supply $vdd] {
        if {![string is double -strict $v]} { ::boxrip::fail "tap_hold: the held node's $what '$v' is not a number" }
    }
    if {$vdd <= 0} { ::boxrip::fail "tap_hold: the supply '$vdd' is not positive" }
    if {$max < $min} { ::boxrip::fail "tap_hold: the maximum $max lies below the minimum $min" }
    return [expr {max(max($max, $at) - $at, $at - min($min, $at)) / double($vdd) * 100.0}]
}

# the report of FIGURES (name -> value) at supply VDD: every figure, each node's move and dv_pct, the larger
proc ::taphold::report {figures vdd} {
    variable names
    variable hold_min_ns
    set lines {}
    foreach name $names { lappend lines "$name = [dict get $figures $name]" }
    set worst 0.0
    foreach tap {fired unfired} {
        set dv [move_pct [dict get $figures h_${tap}_at] [dict get $figures h_${tap}_max] [dict get $figures h_${tap}_min] $vdd]
        lappend lines [format "dv_%s_pct = %.3f" $tap $dv]
        set worst [expr {max($worst, $dv)}]
    }
    # the hold must be as long as the longest wait, and the neighbours must fire inside it, or the bench
    # did not hold what it says
    if {[dict get $figures hold_ns] < $hold_min_ns} {
        ::boxrip::fail "tap_hold: the hold of [dict get $figures hold_ns] ns is shorter than $hold_min_ns ns"
    }
    foreach k {5 6 7} {
        set t [dict get $figures fire${k}_after_ns]
        if {$t <= 0 || $t >= [dict get $figures hold_ns]} {
            ::boxrip::fail "tap_hold: cell $k fired $t ns after the freeze, outside the hold of [dict get $figures hold_ns] ns"
        }
    }
    lappend lines [format "dv_pct = %.3f" $worst]
    return [join $lines \n]
}

# simulate and print every figure as name = value
proc ::taphold::run {root} {
    variable names
    set text [::boxrip::ngspice::leaf_bench $root tap_hold]
    puts [report [::boxrip::ngspice::figures $text $names] [env_of SIGNOFF_VDD]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::taphold::run $root} err]} {
        puts stderr "tap_hold bench: $err"
        exit 1
    }
}
