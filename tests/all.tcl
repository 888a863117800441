# ----------------------------------------------------------------------------
# all.tcl  every test file in one interpreter
# ----------------------------------------------------------------------------
package require tcltest 2.5

namespace eval ::alltests {
    variable totals {Total 0 Passed 0 Skipped 0 Failed 0}
}

# This hook copies the counters before cleanupTests resets them, so its last call, from runAllTests,
# leaves the totals of every file.
proc ::tcltest::cleanupTestsHook {} {
    set ::alltests::totals [array get ::tcltest::numTests]
}

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv
set stopped [tcltest::runAllTests]

set ran [expr {[dict get $::alltests::totals Passed] + [dict get $::alltests::totals Failed]}]
set failed [dict get $::alltests::totals Failed]
if {$ran == 0} {
    puts "all.tcl: no test ran; that is a failure"
}
exit [expr {$stopped || $failed > 0 || $ran == 0}]
