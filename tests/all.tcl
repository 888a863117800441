# tests/all.tcl: runs every tests/*.test in this interpreter with tcltest (make unit runs it).
#   tclsh tests/all.tcl                    every file
#   tclsh tests/all.tcl -file cli.test     one file; any tcltest option is passed on
# Exits 1 when a test failed, a test file stopped on an error, or no test ran; 0 otherwise.
# tcltest's runAllTests prints the totals line and resets its counters; the hook below keeps them.
package require tcltest 2.5

namespace eval ::alltests {
    variable totals {Total 0 Passed 0 Skipped 0 Failed 0}
}

# cleanupTests calls this hook before it resets its counters; the last call, from runAllTests,
# holds the totals of every file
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
