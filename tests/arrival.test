# ----------------------------------------------------------------------------
# arrival.test  arrival runs: stimulus and the reading of ngspice's output
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::arrivaltest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $::arrivaltest::root tool boxrip load.tcl]

# printed output of one conversion: tap K rises at 25 + K/10 ns where K <= FIRED, start at 25 ns
proc ::arrivaltest::text {fired {extra {}}} {
    set lines [list "tstart_1 = 2.5e-08" "tend_1 = 6.48e-08"]
    for {set k 1} {$k <= 63} {incr k} {
        if {$k <= $fired} {
            lappend lines [format "tap_1_%d = %.6g" $k [expr {25e-9 + $k * 1e-10}]] "fired_1_$k = 1"
        } else {
            lappend lines "tap_1_$k = " "fired_1_$k = 0"
        }
    }
    lappend lines "arrival_done = 1"
    return [string map $extra [join $lines \n]]
}

# ---- reading a run ----------------------------------------------------------------

test rows-1 {arrivals are taken from the start edge; taps that never rose are none} -body {
    set row [lindex [::boxrip::arrival::rows [::arrivaltest::text 3] 1] 0]
    list [lrange $row 0 3] [llength $row]
} -result {{1e-10 2e-10 3e-10 none} 63}

test rows-2 {a tap that is high but never rose fails} -body {
    ::boxrip::arrival::rows [::arrivaltest::text 3 {"fired_1_4 = 0" "fired_1_4 = 1"}] 1
} -returnCodes error -result {tap 4 of conversion 1 is high but never rose}

test rows-3 {a tap that rose but is low at the end fails} -body {
    ::boxrip::arrival::rows [::arrivaltest::text 3 {"fired_1_2 = 1" "fired_1_2 = 0"}] 1
} -returnCodes error -result {tap 2 of conversion 1 rose but is low at the end}

test rows-8 {a tap that rises after the end of the window counts as never} -body {
    set row [lindex [::boxrip::arrival::rows [::arrivaltest::text 3 {"tap_1_4 = " "tap_1_4 = 6.49e-08"}] 1] 0]
    lrange $row 2 4
} -result {3e-10 none none}

test rows-9 {a tap that rises at the end, within the printed digits, counts as never} -body {
    set row [lindex [::boxrip::arrival::rows [::arrivaltest::text 3 {"tap_1_3 = 2.53e-08" "tap_1_3 = 6.48e-08" "fired_1_3 = 1" "fired_1_3 = 0"}] 1] 0]
    lrange $row 1 3
} -result {2e-10 none none}

test rows-10 {a tap that rose well before the end and is low again fails} -body {
    ::boxrip::arrival::rows [::arrivaltest::text 3 {"tap_1_3 = 2.53e-08" "tap_1_3 = 6.4e-08" "fired_1_3 = 1" "fired_1_3 = 0"}] 1
} -returnCodes error -result {tap 3 of conversion 1 rose but is low at the end}

test rows-4 {a run that did not finish its measures fails} -body {
    ::boxrip::arrival::rows [::arrivaltest::text 3 {"arrival_done = 1" ""}] 1
} -returnCodes error -result {the run did not finish its measures}

test rows-5 {a garbled figure fails} -body {
    ::boxrip::arrival::rows [::arrivaltest::text 3 {"tap_1_2 = 2.52e-08" "tap_1_2 = 2.52e-0x"}] 1
} -returnCodes error -result {the run printed tap_1_2 = '2.52e-0x', not a number}

test rows-6 {a missing figure fails} -body {
    ::boxrip::arrival::rows [::arrivaltest::text 3 {"fired_1_9 = 0" ""}] 1
} -returnCodes error -result {the run printed no fired_1_9}

test rows-7 {a conversion without a start edge fails} -body {
    ::boxrip::arrival::rows [::arrivaltest::text 3 {"tstart_1 = 2.5e-08" "tstart_1 = "}] 1
} -returnCodes error -result {conversion 1 has no start edge}

# ---- stimulus ----------------------------------------------------------------------

test pwl-1 {a pulse high from the start of each conversion to B, edges of 0.1 ns} -body {
    ::boxrip::arrival::pwl_pulses 2 50 0 25 0.1 1.8 0
} -result {pwl(0 1.8 25 1.8 25.1 0 50 0 50.1 1.8 75 1.8 75.1 0)}

test pwl-2 {a pulse inside each conversion, from A to B} -body {
    ::boxrip::arrival::pwl_pulses 2 50 1 4 0.1 1.8 0
} -result {pwl(0 0 1 0 1.1 1.8 4 1.8 4.1 0 51 0 51.1 1.8 54 1.8 54.1 0)}

test pwl-3 {the held input steps at the start of each conversion} -body {
    ::boxrip::arrival::pwl_steps {0.2 0.2 0.5} 50 0.1
} -result {pwl(0 0.2 50 0.2 50.1 0.2 100 0.2 100.1 0.5)}

# ---- options ----------------------------------------------------------------------------

test options-1 {an unknown option is refused} -body {
    ::boxrip::arrival::parse {-corners tt}
} -returnCodes error -result {arrival: no option '-corners'; type boxrip arrival -h}

test options-2 {a step that does not parse is refused} -body {
    ::boxrip::arrival::parse {-step 25mV}
} -returnCodes error -result {arrival: -step '25mV' is not a positive number; type boxrip arrival -h}

test options-3 {seeds must be FIRST-LAST} -body {
    ::boxrip::arrival::parse {-seeds 12}
} -returnCodes error -result {arrival: -seeds '12' is not FIRST-LAST with 1 <= FIRST <= LAST; type boxrip arrival -h}

test options-4 {jobs must be a whole number from 1} -body {
    ::boxrip::arrival::parse {-jobs 0}
} -returnCodes error -result {arrival: -jobs '0' is not a whole number from 1; type boxrip arrival -h}

cleanupTests
namespace delete ::arrivaltest
