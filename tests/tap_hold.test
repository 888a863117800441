# ----------------------------------------------------------------------------
# tap_hold.test  the tap_hold bench's figures
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::tapholdtest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $::tapholdtest::root benches tap_hold.tcl]

# the bench's printed figures, a fired node held at 0 and an unfired one at 1.8 V that do not move, with SETS
# overriding name -> value
proc ::tapholdtest::figures {{sets {}}} {
    return [dict merge [dict create hold_ns 23.5 h_fired_at 0.0 h_fired_max 0.0 h_fired_min 0.0 \
        h_unfired_at 1.8 h_unfired_max 1.8 h_unfired_min 1.8 fire5_after_ns 0.35 fire6_after_ns 0.70 \
        fire7_after_ns 1.05 taps_fired 3 taps_unfired 4] $sets]
}

# the value printed under NAME in a report
proc ::tapholdtest::figure {report name} {
    regexp -line "^$name = (.*)\$" $report -> v
    return $v
}

test move-1 {a fired node lifted just past 10 % of VDD reads just over 10 %} -body {
    format %.3f [::taphold::move_pct 0.0 0.1802 0.0 1.8]
} -result {10.011}

test move-2 {an unfired node pulled down just past 10 % of VDD reads just over 10 % too} -body {
    format %.3f [::taphold::move_pct 1.8 1.8 1.6198 1.8]
} -result {10.011}

test move-3 {just inside 10 % either way stays inside} -body {
    list [format %.3f [::taphold::move_pct 0.0 0.1798 0.0 1.8]] [format %.3f [::taphold::move_pct 1.8 1.8 1.6202 1.8]]
} -result {9.989 9.989}

test move-4 {the larger of the two ways counts: down 20 mV and up 50 mV is 50 mV} -body {
    format %.4f [::taphold::move_pct 1.0 1.05 0.98 2.0]
} -result {2.5000}

test move-5 {a value at the freeze just outside its window's extremes counts as an extreme, not an error} -body {
    format %.3f [::taphold::move_pct -0.038 -0.0496 -0.0853 1.62]
} -result {2.920}

test move-6 {a garbled extreme fails} -body {
    ::taphold::move_pct 0.0 0.1x 0.0 1.8
} -returnCodes error -result {tap_hold: the held node's maximum '0.1x' is not a number}

test move-7 {extremes the wrong way round fail} -body {
    ::taphold::move_pct 0.0 -0.1 0.1 1.8
} -returnCodes error -result {tap_hold: the maximum -0.1 lies below the minimum 0.1}

test report-1 {dv_pct is the fired node's move where it moves more} -body {
    set r [::taphold::report [::tapholdtest::figures {h_fired_min -0.09 h_unfired_min 1.78}] 1.8]
    list [::tapholdtest::figure $r dv_fired_pct] [::tapholdtest::figure $r dv_unfired_pct] [::tapholdtest::figure $r dv_pct]
} -result {5.000 1.111 5.000}

test report-2 {and the unfired node's where that moves more} -body {
    set r [::taphold::report [::tapholdtest::figures {h_fired_min -0.02 h_unfired_min 1.71}] 1.8]
    list [::tapholdtest::figure $r dv_fired_pct] [::tapholdtest::figure $r dv_unfired_pct] [::tapholdtest::figure $r dv_pct]
} -result {1.111 5.000 5.000}

test report-3 {a neighbour that fired before the freeze fails the run: the hold did not see it fire} -body {
    ::taphold::report [::tapholdtest::figures {fire5_after_ns -0.1}] 1.8
} -returnCodes error -result {tap_hold: cell 5 fired -0.1 ns after the freeze, outside the hold of 23.5 ns}

test report-4 {a neighbour that fired after the hold fails the run} -body {
    ::taphold::report [::tapholdtest::figures {fire7_after_ns 24.0}] 1.8
} -returnCodes error -result {tap_hold: cell 7 fired 24.0 ns after the freeze, outside the hold of 23.5 ns}

test report-5 {a figure the run did not print fails} -body {
    ::taphold::report [dict remove [::tapholdtest::figures] h_unfired_min] 1.8
} -returnCodes error -match glob -result {*h_unfired_min*}

test report-6 {a hold just shorter than 21 ns fails the run} -body {
    ::taphold::report [::tapholdtest::figures {hold_ns 20.99}] 1.8
} -returnCodes error -result {tap_hold: the hold of 20.99 ns is shorter than 21 ns}

test deck-1 {the deck holds from FREEZEB's fall to the evaluation's end, one held node of each kind} -body {
    set fh [open [file join $::tapholdtest::root benches tap_hold.spice]]
    set deck [read $fh]
    close $fh
    list [regexp -line {^let t_end = 99.8e-9$} $deck] [regexp -line {^meas tran t_freeze when v\(frzbf\)=\$&vhalf fall=1 } $deck] \
        [llength [regexp -all -inline -line {^meas tran m_fired_\S+ +\S+ +v\(x3\.h\)} $deck]] \
        [llength [regexp -all -inline -line {^meas tran m_unfired_\S+ +\S+ +v\(x6\.h\)} $deck]]
} -result {1 1 3 3}

cleanupTests
namespace delete ::tapholdtest
