# ----------------------------------------------------------------------------
# ci_count.test  .ci/count on sample logs of make test
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::counttest {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable count [file join $root .ci count]
    # a tcltest totals line as runAllTests prints it
    variable ok    "all.tcl:\tTotal\t31\tPassed\t31\tSkipped\t0\tFailed\t0"
}

# {exit stdout stderr} of .ci/count ARGS with LOG on stdin, each without its last newline
proc ::counttest::run {log args} {
    variable count
    lassign [chan pipe] outRead outWrite
    lassign [chan pipe] errRead errWrite
    set code [catch {exec bash $count {*}$args << $log >@ $outWrite 2>@ $errWrite} message options]
    close $outWrite
    close $errWrite
    set out [read $outRead]
    set err [read $errRead]
    close $outRead
    close $errRead
    set status 0
    if {$code} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return -code error "could not run .ci/count: $message"
        }
    }
    return [list $status [string trimright $out \n] [string trimright $err \n]]
}

# {exit stdout} of .ci/count ARGS on LOG
proc ::counttest::count {log args} {
    lrange [run $log {*}$args] 0 1
}

# stderr lines of .ci/count ARGS on LOG, one a list element
proc ::counttest::notes {log args} {
    split [lindex [run $log {*}$args] 2] \n
}

# the arguments joined as a log
proc ::counttest::lines {args} {
    join $args \n
}

namespace eval ::counttest {
    # the verdict alone decides the sign-off test
    foreach {n verdict result} {
        1 {SIGNOFF PASS adc6: 12 passed}                                          {32 passed, 0 failed}
        2 {SIGNOFF OPEN adc6 (not signed off): 11 passed; open: lvs}              {32 passed, 0 failed}
        3 {SIGNOFF FAIL adc6 (not signed off): 10 passed; failed: drc, lvs}       {31 passed, 1 failed}
        4 {SIGNOFF ERROR: signoff/adc6.toml: unknown key 'cel'}                   {31 passed, 1 failed}
        5 {SIGNOFF PARTIAL adc6 (not signed off): 3 passed; not run: sim}         {31 passed, 1 failed}
        6 {SIGNOFF PASSED adc6}                                                   {31 passed, 1 failed}
        7 {SIGNOFF OPENED adc6}                                                   {31 passed, 1 failed}
        8 {SIGNOFF pass adc6}                                                     {31 passed, 1 failed}
        9 {SIGNOFF}                                                               {31 passed, 1 failed}
        10 {SIGNOFF PASS}                                                         {32 passed, 0 failed}
    } {
        test verdict-$n "sign-off verdict line '$verdict'" -body {
            count [lines $ok {signoff run signoff/adc6.toml} {PASS  drc  3 of 3 items passed, 4 s} $verdict]
        } -result [list 0 $result]
    }
}

test verdict-11 {no SIGNOFF line at all fails the sign-off test} -body {
    ::counttest::count [::counttest::lines $::counttest::ok {make: *** [Makefile:30: layout] Error 1}] -status 2
} -result {0 {31 passed, 1 failed}}

test verdict-12 {the last SIGNOFF line decides: FAIL after PASS fails} -body {
    ::counttest::count [::counttest::lines $::counttest::ok {SIGNOFF PASS adc6: 1 passed} {SIGNOFF FAIL adc6 (not signed off): 0 passed}] -status 2
} -result {0 {31 passed, 1 failed}}

test verdict-13 {the last SIGNOFF line decides: PASS after FAIL passes} -body {
    ::counttest::count [::counttest::lines $::counttest::ok {SIGNOFF FAIL adc6 (not signed off): 0 passed} {SIGNOFF PASS adc6: 1 passed}]
} -result {0 {32 passed, 0 failed}}

test verdict-14 {a SIGNOFF verdict not at the start of its line is no verdict} -body {
    ::counttest::count [::counttest::lines $::counttest::ok {  SIGNOFF PASS adc6: 1 passed} {echo SIGNOFF PASS}]
} -result {0 {31 passed, 1 failed}}

test verdict-15 {a SIGNOFF word inside a later line does not replace the verdict} -body {
    ::counttest::count [::counttest::lines $::counttest::ok {SIGNOFF PASS adc6: 1 passed} {  SIGNOFF FAIL quoted in a note}]
} -result {0 {32 passed, 0 failed}}

test verdict-16 {make lines after the verdict don't hide it} -body {
    ::counttest::count [::counttest::lines $::counttest::ok {SIGNOFF FAIL adc6 (not signed off): 0 passed} \
        {make: *** [Makefile:33: signoff] Error 1} {make: Target 'test' not remade because of errors.}] -status 2
} -result {0 {31 passed, 1 failed}}

test verdict-17 {a verdict with CRLF line ends is read} -body {
    ::counttest::count "$::counttest::ok\r\nSIGNOFF OPEN adc6 (not signed off): 1 passed\r\n"
} -result {0 {32 passed, 0 failed}}

test totals-1 {tcltest failures add to failed} -body {
    ::counttest::count [::counttest::lines "all.tcl:\tTotal\t31\tPassed\t29\tSkipped\t0\tFailed\t2" {SIGNOFF PASS adc6: 1 passed}] -status 2
} -result {0 {30 passed, 2 failed}}

test totals-2 {one tcltest failure, the least past the limit, fails} -body {
    ::counttest::count [::counttest::lines "all.tcl:\tTotal\t31\tPassed\t30\tSkipped\t0\tFailed\t1" {SIGNOFF PASS adc6: 1 passed}] -status 2
} -result {0 {31 passed, 1 failed}}

test totals-3 {skipped tests count neither way, and are named} -body {
    set log [::counttest::lines "all.tcl:\tTotal\t31\tPassed\t28\tSkipped\t3\tFailed\t0" {SIGNOFF PASS adc6: 1 passed}]
    list [::counttest::count $log] [llength [lsearch -all [::counttest::notes $log] {count: 3 tcltest test(s) skipped*}]]
} -result {{0 {29 passed, 0 failed}} 1}

test totals-4 {two totals lines add up} -body {
    ::counttest::count [::counttest::lines "all.tcl:\tTotal\t3\tPassed\t3\tSkipped\t0\tFailed\t0" \
        "more.tcl:\tTotal\t5\tPassed\t4\tSkipped\t0\tFailed\t1" {SIGNOFF PASS adc6: 1 passed}] -status 2
} -result {0 {8 passed, 1 failed}}

test totals-5 {no totals line while make failed: one failure, besides the missing verdict} -body {
    ::counttest::count [::counttest::lines {tclsh tests/all.tcl} {make: tclsh: No such file or directory} \
        {make: *** [Makefile:27: unit] Error 127}] -status 2
} -result {0 {0 passed, 2 failed}}

test totals-6 {no totals line fails even when make exited 0} -body {
    ::counttest::count [::counttest::lines {SIGNOFF PASS adc6: 1 passed}] -status 0
} -result {0 {1 passed, 1 failed}}

test totals-7 {totals of no test run fail} -body {
    ::counttest::count [::counttest::lines "all.tcl:\tTotal\t0\tPassed\t0\tSkipped\t0\tFailed\t0" {SIGNOFF PASS adc6: 1 passed}]
} -result {0 {1 passed, 1 failed}}

test totals-8 {a totals line with a garbled figure fails and adds nothing} -body {
    ::counttest::count [::counttest::lines "all.tcl:\tTotal\t31\tPassed\t3x\tSkipped\t0\tFailed\t0" {SIGNOFF PASS adc6: 1 passed}]
} -result {0 {1 passed, 1 failed}}

test totals-9 {a totals line whose Total is one more than its parts fails} -body {
    ::counttest::count [::counttest::lines "all.tcl:\tTotal\t32\tPassed\t31\tSkipped\t0\tFailed\t0" {SIGNOFF PASS adc6: 1 passed}]
} -result {0 {1 passed, 1 failed}}

test totals-10 {a totals line cut short fails} -body {
    ::counttest::count [::counttest::lines "all.tcl:\tTotal\t31\tPassed\t31\tSkipped" {SIGNOFF PASS adc6: 1 passed}]
} -result {0 {1 passed, 1 failed}}

test totals-11 {a test file that stopped on an error fails, though its totals show none failed} -body {
    ::counttest::count [::counttest::lines {Test file error: can't read "x": no such variable} $::counttest::ok \
        {Test files exiting with errors:} {SIGNOFF PASS adc6: 1 passed}] -status 0
} -result {0 {32 passed, 1 failed}}

test totals-12 {two test files that stopped, and a failed sign-off: three failures} -body {
    ::counttest::count [::counttest::lines {Test file error: one} {Test file error: two} $::counttest::ok \
        {SIGNOFF FAIL adc6 (not signed off): 0 passed}] -status 2
} -result {0 {31 passed, 3 failed}}

test make-1 {make failed while every count passed: one failure} -body {
    ::counttest::count [::counttest::lines $::counttest::ok {SIGNOFF PASS adc6: 1 passed}] -status 2
} -result {0 {32 passed, 1 failed}}

test make-2 {make failed with a failure counted already: no second one} -body {
    ::counttest::count [::counttest::lines $::counttest::ok {SIGNOFF FAIL adc6 (not signed off): 0 passed}] -status 2
} -result {0 {31 passed, 1 failed}}

test input-1 {an empty log: no totals and no verdict, two failures} -body {
    ::counttest::count {}
} -result {0 {0 passed, 2 failed}}

test input-2 {a log that can't be read is a usage error, exit 2, nothing on stdout} -body {
    ::counttest::run {} [file join $::counttest::root build ci nokit.log]
} -match glob -result {2 {} {count: cannot read the log '*nokit.log'; type .ci/count \[-status MAKE_EXIT\] \[LOG\]}}

test input-3 {a -status that is no exit code is a usage error} -body {
    ::counttest::run {} -status 2x
} -match glob -result {2 {} {count: -status '2x' is not an exit code; type *}}

test input-4 {-status without a value is a usage error} -body {
    ::counttest::run {} -status
} -match glob -result {2 {} {count: -status needs make's exit code; type *}}

test input-5 {an unknown option is a usage error} -body {
    ::counttest::run {} -quiet
} -match glob -result {2 {} {count: no option '-quiet'; type *}}

test input-6 {two logs are a usage error} -body {
    ::counttest::run {} a.log b.log
} -match glob -result {2 {} {count: one log at most, got 2; type *}}

test input-7 {a log read from a file counts as the same text on stdin} -setup {
    close [file tempfile path count]
    set channel [open $path w]
    puts $channel [::counttest::lines $::counttest::ok {SIGNOFF OPEN adc6 (not signed off): 1 passed}]
    close $channel
} -body {
    ::counttest::count {} $path
} -cleanup {
    file delete $path
} -result {0 {32 passed, 0 failed}}

test notes-1 {each failure counted is named on stderr} -body {
    ::counttest::notes [::counttest::lines "all.tcl:\tTotal\t31\tPassed\t30\tSkipped\t0\tFailed\t1" {SIGNOFF FAIL adc6 (not signed off): 0 passed}]
} -match glob -result {{count: 1 tcltest failure(s): all.tcl:*} {count: sign-off: SIGNOFF FAIL adc6 (not signed off): 0 passed}}

cleanupTests
namespace delete ::counttest
