# ----------------------------------------------------------------------------
# ripple.test  the ripple bench's deck and report
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::rippletest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $::rippletest::root benches ripple.tcl]

# ngspice's output of a run: every figure of every measured conversion, with SETS overriding name -> value
proc ::rippletest::text {{sets {}}} {
    set fig [dict create]
    foreach tag {after_idle after_full neg mid} {
        dict set fig stop_${tag}_ns 16.0
        dict set fig freeze_${tag}_ns 16.4
        dict set fig delta_${tag}_ps 400
        dict set fig vrep_$tag 0.66
        dict set fig np_$tag 0
        dict set fig nn_$tag 63
    }
    dict set fig fs_after_idle_ns 6.0
    dict set fig fs_after_full_ns 6.0
    set fig [dict merge $fig $sets]
    set lines {}
    dict for {k v} $fig { lappend lines "$k = $v" }
    return [join $lines \n]
}

# the value printed under NAME in a report
proc ::rippletest::figure {report name} {
    regexp -line "^$name = (.*)\$" $report -> v
    return $v
}

test report-1 {t_fs is the later of STOP and the full-scale arrival: STOP later after idle, the cell later after full} -body {
    set r [::ripple::report [::rippletest::text {stop_after_idle_ns 17.5 fs_after_full_ns 18.25}]]
    list [::rippletest::figure $r t_fs_after_idle_ns] [::rippletest::figure $r t_fs_after_full_ns] [::rippletest::figure $r t_fs_ns]
} -result {17.5000 18.2500 18.2500}

test report-2 {the same with the roles swapped: the worse conversion is after idle} -body {
    set r [::ripple::report [::rippletest::text {fs_after_idle_ns 18.25 stop_after_full_ns 17.5}]]
    list [::rippletest::figure $r t_fs_after_idle_ns] [::rippletest::figure $r t_fs_after_full_ns] [::rippletest::figure $r t_fs_ns]
} -result {18.2500 17.5000 18.2500}

test report-3 {a full-scale cell that never arrived fails the run} -body {
    ::ripple::report [::rippletest::text {fs_after_full_ns {}}]
} -returnCodes error -match glob -result {*no number for fs_after_full_ns*}

test report-4 {a garbled STOP fails the run} -body {
    ::ripple::report [::rippletest::text {stop_neg_ns 16.2ns}]
} -returnCodes error -match glob -result {*no number for stop_neg_ns*}

test report-5 {STOP's spread over full scale, the other end and mid-scale, in ps} -body {
    set r [::ripple::report [::rippletest::text {stop_after_full_ns 16.0 stop_neg_ns 16.25 stop_mid_ns 16.1}]]
    ::rippletest::figure $r stop_spread_ps
} -result {250.00}

test deck-1 {the chains start 0.9 ns after the replica's halves are shorted, on the supply node vsupply} -body {
    set d [::ripple::deck header.spice chains.spice 1.62 0.652]
    set inst [lsearch -inline -regexp [split $d \n] {^Xch }]
    regexp {Vst +start +0 +pwl\(([^)]*)\)} $d -> st
    regexp {Vshrt +shrt +0 +pwl\(([^)]*)\)} $d -> sh
    # the first conversion that fires is the third: its reset starts at 2 x 50 ns
    set t_start [lindex $st 2]
    set t_short [lindex $sh 2]
    list [lrange $inst end-2 end] [llength $inst] [format %.3g [expr {($t_start - 100e-9) * 1e9}]] [format %.3g [expr {($t_short - 0) * 1e9}]]
} -result {{vsupply 0 chains} 140 25.5 24.6}

test deck-2 {full scale holds VINN at the range's end and VINP as far above the common mode} -body {
    set d [::ripple::deck header.spice chains.spice 1.62 0.652]
    regexp {Vp +sp +0 +pwl\(([^)]*)\)} $d -> vp
    regexp {Vn +sn +0 +pwl\(([^)]*)\)} $d -> vn
    list [lindex $vp 1] [lindex $vn 1]
} -result {1.254 0.05}

cleanupTests
namespace delete ::rippletest
