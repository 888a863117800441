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
        dict set fig skew_${tag}_ps 2.0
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

test report-1 {t_fs is the later of FREEZE and the full-scale arrival: FREEZE later after idle, the cell later after full} -body {
    set r [::ripple::report [::rippletest::text {freeze_after_idle_ns 17.5 fs_after_full_ns 18.25}]]
    list [::rippletest::figure $r t_fs_after_idle_ns] [::rippletest::figure $r t_fs_after_full_ns] [::rippletest::figure $r t_fs_ns]
} -result {17.5000 18.2500 18.2500}

test report-2 {the same with the roles swapped: the worse conversion is after idle} -body {
    set r [::ripple::report [::rippletest::text {fs_after_idle_ns 18.25 freeze_after_full_ns 17.5}]]
    list [::rippletest::figure $r t_fs_after_idle_ns] [::rippletest::figure $r t_fs_after_full_ns] [::rippletest::figure $r t_fs_ns]
} -result {18.2500 17.5000 18.2500}

test report-2b {STOP alone does not set t_fs: FREEZE comes after it} -body {
    set r [::ripple::report [::rippletest::text {stop_after_idle_ns 16.9 freeze_after_idle_ns 17.0 fs_after_idle_ns 6.0}]]
    ::rippletest::figure $r t_fs_after_idle_ns
} -result {17.0000}

test report-2c {a FREEZE that never crossed fails the run} -body {
    ::ripple::report [::rippletest::text {freeze_mid_ns {}}]
} -returnCodes error -match glob -result {*no number for freeze_mid_ns*}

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

test skew-1 {skew_ps is the largest skew either way: a late FREEZE at mid-scale beats an early one after full} -body {
    set r [::ripple::report [::rippletest::text {skew_mid_ps 10.5 skew_after_full_ps -9.5}]]
    ::rippletest::figure $r skew_ps
} -result {10.50}

test skew-2 {the same with the signs and conversions swapped: an early FREEZE of 10.5 ps counts as 10.5} -body {
    set r [::ripple::report [::rippletest::text {skew_mid_ps 9.5 skew_after_full_ps -10.5}]]
    ::rippletest::figure $r skew_ps
} -result {10.50}

test skew-3 {a skew that was not measured fails the run} -body {
    ::ripple::report [::rippletest::text {skew_neg_ps {}}]
} -returnCodes error -match glob -result {*no number for skew_neg_ps*}

test vrep-1 {the replica's input against the common mode, in mV, one a measured conversion} -body {
    set r [::ripple::report [::rippletest::text {vrep_mid 0.6605}] 0.652]
    list [::rippletest::figure $r vrep_mid_mv] [::rippletest::figure $r vrep_neg_mv]
} -result {8.50 8.00}

test deck-3 {the freeze is FREEZEB's fall, and the counts are the taps high 1 ns after it} -body {
    set d [::ripple::deck header.spice chains.spice 1.62 [::ripple::plan 0.652]]
    list [regexp -line {^meas tran frz_mid when v\(freezeb\)=0.81 fall=1 } $d] \
        [regexp -line {^let tset_mid = frz_mid \+ 1e-9$} $d] \
        [regexp -line {^meas tran p5_mid find v\(tp5\) at=\$&tset_mid$} $d] \
        [regexp -line {^let fired_mid_p5 = p5_mid gt 0.81$} $d] \
        [regexp -line {^meas tran fs_after_full when v\(tn63\)=0.81 rise=1 } $d]
} -result {1 1 1 1 1}

# a run's OUT times of conversion mid: start at 1 us, P's cell K rising at 1 us + K x 0.1 ns, N's at K x STEP_N,
# the freeze at 1 us + FREEZE
proc ::rippletest::outs {freeze step_n {sets {}}} {
    set fig [dict create start_mid 1e-6 freeze_at_mid [expr {1e-6 + $freeze}]]
    for {set k 1} {$k <= 63} {incr k} {
        dict set fig out_mid_p$k [expr {1e-6 + $k * 1e-10}]
        dict set fig out_mid_n$k [expr {1e-6 + $k * $step_n}]
    }
    set lines {}
    dict for {k v} [dict merge $fig $sets] { lappend lines "$k = $v" }
    return [join $lines \n]
}

test frac-1 {the fractional count is the cells risen by the freeze plus the share of the next cell's delay} -body {
    set t [::rippletest::outs 2.025e-9 1.1e-10]
    list [format %.3f [::ripple::fractional $t mid p]] [format %.3f [::ripple::fractional $t mid n]]
} -result {20.250 18.409}

test frac-2 {a next cell that never rose leaves a whole count} -body {
    format %.3f [::ripple::fractional [::rippletest::outs 2.025e-9 1.1e-10 {out_mid_p21 {}}] mid p]
} -result {20.000}

test frac-3 {cells out of order fail} -body {
    ::ripple::fractional [::rippletest::outs 2.025e-9 1.1e-10 {out_mid_p5 1.0003e-6}] mid p
} -returnCodes error -result {chain p at conversion mid: cell 5 rose before cell 4}

test frac-4 {a conversion without its freeze time fails} -body {
    ::ripple::fractional [::rippletest::outs 2.025e-9 1.1e-10 {freeze_at_mid {}}] mid n
} -returnCodes error -result {conversion mid has no freeze or no start edge}

test deck-1 {the chains start 0.9 ns after the replica's halves are shorted, on the supply node vsupply} -body {
    set d [::ripple::deck header.spice chains.spice 1.62 [::ripple::plan 0.652]]
    set inst [lsearch -inline -regexp [split $d \n] {^Xch }]
    regexp {Vst +start +0 +pwl\(([^)]*)\)} $d -> st
    regexp {Vshrt +shrt +0 +pwl\(([^)]*)\)} $d -> sh
    # the first conversion that fires is the third: its reset starts at 2 x 50 ns
    set t_start [lindex $st 2]
    set t_short [lindex $sh 2]
    list [lrange $inst end-2 end] [llength $inst] [format %.3g [expr {($t_start - 100e-9) * 1e9}]] [format %.3g [expr {($t_short - 0) * 1e9}]]
} -result {{vsupply 0 chains} 141 25.5 24.6}

test deck-4 {with a gap the start edge comes that long after CLK falls, 4.0 ns, and the short stays where it was} -body {
    set d [::ripple::deck header.spice chains.spice 1.62 [::ripple::plan 0.652] "" 4.0e-9]
    regexp {Vst +start +0 +pwl\(([^)]*)\)} $d -> st
    regexp {Vshrt +shrt +0 +pwl\(([^)]*)\)} $d -> sh
    list [format %.3g [expr {([lindex $st 2] - 100e-9) * 1e9}]] [format %.3g [expr {[lindex $sh 2] * 1e9}]]
} -result {29 24.6}

test deck-5 {a gap of 3.9 ns starts the chains 0.1 ns before one of 4.0 ns} -body {
    set plan [::ripple::plan 0.652]
    set t {}
    foreach g {3.9e-9 4.0e-9} {
        regexp {Vst +start +0 +pwl\(([^)]*)\)} [::ripple::deck header.spice chains.spice 1.62 $plan "" $g] -> st
        lappend t [lindex $st 2]
    }
    format %.3g [expr {([lindex $t 1] - [lindex $t 0]) * 1e9}]
} -result 0.1

test deck-2 {full scale holds VINN at the range's end and VINP as far above the common mode} -body {
    set d [::ripple::deck header.spice chains.spice 1.62 [::ripple::plan 0.652]]
    regexp {Vp +sp +0 +pwl\(([^)]*)\)} $d -> vp
    regexp {Vn +sn +0 +pwl\(([^)]*)\)} $d -> vn
    list [lindex $vp 1] [lindex $vn 1]
} -result {1.254 0.05}

# ---- cost runs --------------------------------------------------------------------------

test cost-1 {a cost run's conversions sit at mid-scale, full periods but the last, which ends CUT after CLK falls} -body {
    set plan [::ripple::cost_plan 0.652 3 9e-9]
    list [llength $plan] [lmap c $plan {lrange $c 0 3}] [lmap c $plan {format %.3g [lindex $c 4]}]
} -result {3 {{fire 0.652 0.652 0} {fire 0.652 0.652 0} {fire 0.652 0.652 last}} {2.5e-08 2.5e-08 9e-09}}

test cost-2 {without CUT the one conversion runs its full evaluation} -body {
    lmap c [::ripple::cost_plan 0.652 1] {format %.3g [lindex $c 4]}
} -result {2.5e-08}

# ngspice's rusage lines of a run, with SETS overriding pattern -> value
proc ::rippletest::usage {{sets {}}} {
    set fig [dict merge [dict create {Netlist loading time} 1.0 {Subckt and Param expansion time} 12.5 \
        {Netlist parsing time} 3.5 {Transient analysis time} 126.6 {Transient timepoints} 1860 \
        {Rejected timepoints} 560 {Transient iterations} 6757] $sets]
    set lines {}
    dict for {k v} $fig { lappend lines "$k = $v" }
    return [join $lines \n]
}

test cost-3 {the run's account is printed as setup, transient, time points and iterations} -body {
    ::ripple::usage_of [::rippletest::usage]
} -result {load_s = 1.0
expand_s = 12.5
parse_s = 3.5
transient_s = 126.6
timepoints = 1860
rejected = 560
iterations = 6757}

test cost-4 {a missing account line fails} -body {
    ::ripple::usage_of [string map {{Rejected timepoints} {Accepted timepoints}} [::rippletest::usage]]
} -returnCodes error -result {the simulation printed no 'Rejected timepoints'}

test cost-5 {a garbled account line fails} -body {
    ::ripple::usage_of [::rippletest::usage {{Transient analysis time} 12x}]
} -returnCodes error -result {the simulation printed no 'Transient analysis time'}

foreach {name arguments message} {
    conversions {-conversions 0}  {-conversions '0' is not a whole number from 1}
    cut         {-cut 9x}         {-cut '9x' is not a positive number}
    gap         {-gap 4ns}        {-gap '4ns' is not a positive number}
    gap-past    {-gap 25}         {-gap 25 ns leaves no evaluation before CLK rises}
    gap-missing {-gap}            {-gap needs a value}
} {
    test cost-parse-$name "ripple.tcl $arguments is refused" -body {
        set ::env(SIGNOFF_VDD) 1.8
        ::ripple::run $::rippletest::root $arguments
    } -returnCodes error -match glob -result "*$message*"
}

cleanupTests
namespace delete ::rippletest
