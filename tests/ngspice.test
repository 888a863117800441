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

test batch-6 {the models' warnings on standard error never split a printed figure, and an error line there still stops the run} -setup {
    set bin [::ngspicetest::stand_in split {printf 'load gmn 3 -3.34753E-1'; echo 'Warning: Eta0 = -0.0286127 is negative.' >&2; echo 6; echo 'Error on line 9 : model' >&2}]
    set dir [file join [::tcltest::temporaryDirectory] batch_split]
} -body {
    list [catch {::boxrip::ngspice::run $dir deck {* one}} out] $out [string trim [read [set fh [open [file join $dir deck.log]]]][close $fh]]
} -cleanup {
    ::ngspicetest::restore
    file delete -force $bin $dir
} -match glob -result {1 {ngspice stopped in 1 of 1 runs: Error on line 9 : model (see *batch_split/deck.err)} {load gmn 3 -3.34753E-16}}

test batch-7 {a run whose standard error holds only warnings gives its whole figures} -setup {
    set bin [::ngspicetest::stand_in warned {printf 'load gmn 3 -3.34753E-1'; echo 'Warning: Eta0 = -0.0286127 is negative.' >&2; echo 6}]
    set dir [file join [::tcltest::temporaryDirectory] batch_warned]
} -body {
    string trim [::boxrip::ngspice::run $dir deck {* one}]
} -cleanup {
    ::ngspicetest::restore
    file delete -force $bin $dir
} -result {load gmn 3 -3.34753E-16}

test batch-8 {a run whose standard error file is gone fails, not read as empty} -setup {
    set bin [::ngspicetest::stand_in noerr {rm -f deck.err; echo "x = 1"}]
    set dir [file join [::tcltest::temporaryDirectory] batch_noerr]
} -body {
    ::boxrip::ngspice::run $dir deck {* one}
} -cleanup {
    ::ngspicetest::restore
    file delete -force $bin $dir
} -returnCodes error -match glob -result {ngspice stopped in 1 of 1 runs: the run in *batch_noerr wrote no deck.err}

test batch-9 {a run whose log is gone fails, naming the log} -setup {
    set bin [::ngspicetest::stand_in nolog {rm -f deck.log; echo "x = 1"}]
    set dir [file join [::tcltest::temporaryDirectory] batch_nolog]
} -body {
    ::boxrip::ngspice::run $dir deck {* one}
} -cleanup {
    ::ngspicetest::restore
    file delete -force $bin $dir
} -returnCodes error -match glob -result {ngspice stopped in 1 of 1 runs: the run in *batch_nolog wrote no deck.log}

# ---- the sign-off command's compatibility mode and the step control, in one place ------------------

test spiceinit-1 {every run starts in the sign-off command's compatibility mode, from its own folder} -setup {
    set bin [::ngspicetest::stand_in spiceinit {cat .spiceinit}]
    set dir [file join [::tcltest::temporaryDirectory] batch_spiceinit]
} -body {
    set log [::boxrip::ngspice::run $dir deck {* one}]
    list [regexp -line {^set ngbehavior=hsa$} $log] [regexp -line {^set num_threads=1$} $log]
} -cleanup {
    ::ngspicetest::restore
    file delete -force $bin $dir
} -result {1 1}

# project files that start ngspice themselves, as paths from the root
proc ::ngspicetest::starters {} {
    variable root
    set found {}
    set files [concat [glob -directory [file join $root tool boxrip] *.tcl] [glob -directory [file join $root benches] *.tcl] \
        [glob -directory [file join $root layout] *.tcl] [glob -directory [file join $root .ci] *] [list [file join $root Makefile]]]
    foreach f $files {
        set fh [open $f]
        set text [read $fh]
        close $fh
        if {[regexp {ngspice\s+-b|exec\s+ngspice|\|\s*ngspice} $text]} { lappend found [string range $f [string length $root]+1 end] }
    }
    return [lsort $found]
}

test one-place-1 {only tool/boxrip/ngspice.tcl starts ngspice} -body {
    ::ngspicetest::starters
} -result {tool/boxrip/ngspice.tcl}

# the lines of DECK that set the step: its options and transients
proc ::ngspicetest::step_lines {deck} {
    lsearch -all -inline -regexp [split $deck \n] {^(tran|option|\.option|\.tran)\M}
}

test one-place-2 {every transient the benches and boxrip arrival run takes the step control of ngspice.tcl, the preset deck with its own largest step} -body {
    source [file join $::ngspicetest::root benches ripple.tcl]
    source [file join $::ngspicetest::root benches encoder.tcl]
    set decks [dict create \
        arrival [::boxrip::arrival::deck header leaf chain 1.8 {0.3} 40e-9 31.5 50e-12] \
        ripple  [::ripple::deck header netlist 1.8 [::ripple::plan 0.657]] \
        encoder [::encbench::deck header netlist 1.8]]
    foreach bench {delay preset} {
        dict set decks $bench [::boxrip::ngspice::stepped [::boxrip::text_of [file join $::ngspicetest::root benches $bench.spice] deck] $bench]
    }
    set out {}
    dict for {bench deck} $decks {
        set lines [::ngspicetest::step_lines $deck]
        set tran [lsearch -all -inline -regexp $lines {^tran }]
        set largest malformed
        if {[llength $tran] == 1 && [regexp {^tran \S+ (\S+) 0 (\S+)$} [lindex $tran 0] -> stop last]} {
            set largest [expr {$stop eq $last ? "none" : $last}]
        }
        lappend out $bench [lsearch -all -inline $lines option*] $largest
    }
    set out
} -result {arrival {{option klu} {option chgtol=3e-17}} none ripple {{option klu} {option chgtol=3e-17}} none encoder {{option klu} {option chgtol=3e-17}} none delay {{option klu} {option chgtol=3e-17}} none preset {{option klu} {option chgtol=3e-17}} 20p}

test stepped-1 {a static deck without its opening tran line, or with two, fails} -body {
    list [catch {::boxrip::ngspice::stepped ".control\nlet x = 1\n.endc" a} e1] $e1 \
        [catch {::boxrip::ngspice::stepped ".control\ntran 1p 1n\ntran 1p 2n\n.endc" b} e2] $e2
} -result {1 {a: its .control block must open with one line 'tran STEP STOP' or 'tran STEP STOP 0 LARGEST' (0 tran lines)} 1 {b: its .control block must open with one line 'tran STEP STOP' or 'tran STEP STOP 0 LARGEST' (2 tran lines)}}

test stepped-2 {the deck's own largest step is kept, and without one there is none} -body {
    list [lsearch -inline [split [::boxrip::ngspice::stepped ".control\ntran 10p 300n 0 20p\n.endc" a] \n] tran*] \
        [lsearch -inline [split [::boxrip::ngspice::stepped ".control\ntran 10p 100n\n.endc" b] \n] tran*]
} -result {{tran 10p 300n 0 20p} {tran 10p 100n 0 100n}}

test stepped-3 {a garbled opening tran line fails} -body {
    ::boxrip::ngspice::stepped ".control\ntran 10p\n.endc" c
} -returnCodes error -result {c: its .control block must open with one line 'tran STEP STOP' or 'tran STEP STOP 0 LARGEST' (1 tran lines)}

cleanupTests
namespace delete ::ngspicetest
