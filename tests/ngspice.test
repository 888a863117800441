# ----------------------------------------------------------------------------
# ngspice.test  the batch runner against stand-in simulators
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::ngspicetest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable path $::env(PATH)
}
source [file join $::ngspicetest::root tool boxrip load.tcl]

# A folder holding an executable 'ngspice' with the shell BODY, put first on PATH. The stand-in reads its
# deck's name as $2 (ngspice -b DECK).
proc ::ngspicetest::stand_in {name body} {
    variable path
    set dir [file join [::tcltest::temporaryDirectory] stand_in_$name]
    file delete -force $dir
    file mkdir $dir
    set fh [open [file join $dir ngspice] w]
    puts $fh "#!/bin/sh\n$body"
    close $fh
    file attributes [file join $dir ngspice] -permissions 0755
    set ::env(PATH) "$dir:$path"
    return $dir
}

proc ::ngspicetest::restore {} {
    variable path
    set ::env(PATH) $path
}

test batch-1 {runs that finish give their logs in the order given} -setup {
    set bin [::ngspicetest::stand_in ok {echo "deck = $2"}]
    set dir [file join [::tcltest::temporaryDirectory] batch_ok]
} -body {
    ::boxrip::ngspice::batch [list [list [file join $dir a] first {* a}] [list [file join $dir b] second {* b}]] 2
} -cleanup {
    ::ngspicetest::restore
    file delete -force $bin $dir
} -result {{deck = first.sp
} {deck = second.sp
}}

test batch-2 {a run killed by a signal fails the batch, naming the run's folder and the signal} -setup {
    set bin [::ngspicetest::stand_in killed {case "$2" in second.sp) kill -9 $$ ;; esac; echo "deck = $2"}]
    set dir [file join [::tcltest::temporaryDirectory] batch_killed]
} -body {
    ::boxrip::ngspice::batch [list [list [file join $dir a] first {* a}] [list [file join $dir b] second {* b}]] 1
} -cleanup {
    ::ngspicetest::restore
    file delete -force $bin $dir
} -returnCodes error -match glob -result {ngspice stopped in 1 of 2 runs: the run in *batch_killed/b was killed by signal 9 (by the system for memory, or from outside)}

test batch-3 {a killed run is named as killed, not as a missing figure, in a single run} -setup {
    set bin [::ngspicetest::stand_in term {kill -15 $$}]
    set dir [file join [::tcltest::temporaryDirectory] batch_term]
} -body {
    ::boxrip::ngspice::run $dir deck {* one}
} -cleanup {
    ::ngspicetest::restore
    file delete -force $bin $dir
} -returnCodes error -match glob -result {*batch_term was killed by signal 15 *}

test batch-4 {a run that stops on an error line of its log fails the batch} -setup {
    set bin [::ngspicetest::stand_in stopped {echo "Error on line 3 : bad"}]
    set dir [file join [::tcltest::temporaryDirectory] batch_stopped]
} -body {
    ::boxrip::ngspice::run $dir deck {* one}
} -cleanup {
    ::ngspicetest::restore
    file delete -force $bin $dir
} -returnCodes error -match glob -result {ngspice stopped in 1 of 1 runs: Error on line 3 : bad (see *deck.log)}

test batch-5 {a run that ends with an error status and no known error line fails too} -setup {
    set bin [::ngspicetest::stand_in status {echo "x = 1"; exit 1}]
    set dir [file join [::tcltest::temporaryDirectory] batch_status]
} -body {
    ::boxrip::ngspice::run $dir deck {* one}
} -cleanup {
    ::ngspicetest::restore
    file delete -force $bin $dir
} -returnCodes error -match glob -result {ngspice stopped in 1 of 1 runs: the run in *batch_status ended with status 1 (see *deck.log)}

cleanupTests
namespace delete ::ngspicetest
