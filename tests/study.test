# ----------------------------------------------------------------------------
# study.test  the study benches' reading and forming of their runs
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::studytest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $::studytest::root benches dense.tcl]

# printed taps of conversion TAG: chain P fired FIRED_P taps, N FIRED_N, with SETS overriding name -> value
proc ::studytest::taps {tag fired_p fired_n {sets {}}} {
    set fig [dict create]
    for {set k 1} {$k <= 63} {incr k} {
        dict set fig fired_${tag}_p$k [expr {$k <= $fired_p}]
        dict set fig fired_${tag}_n$k [expr {$k <= $fired_n}]
    }
    set lines {}
    dict for {k v} [dict merge $fig $sets] { lappend lines "$k = $v" }
    return [join $lines \n]
}

# ---- frozen.tcl -----------------------------------------------------------------------

test frozen-count-1 {the count is the run of high (fired) taps from tap 1} -body {
    set text [::studytest::taps vd0 21 20]
    list [::frozen::count $text vd0 p] [::frozen::count $text vd0 n]
} -result {21 20}

test frozen-count-2 {a high tap after a low one fails} -body {
    ::frozen::count [::studytest::taps vd0 21 20 {fired_vd0_p30 1}] vd0 p
} -returnCodes error -result {chain p at conversion vd0: tap 30 is high after a low one}

test frozen-count-3 {a garbled tap fails} -body {
    ::frozen::count [::studytest::taps vd0 21 20 {fired_vd0_n4 0.5}] vd0 n
} -returnCodes error -result {conversion vd0 printed fired_vd0_n4 = '0.5'}

foreach {name arguments message} {
    words    {tt 0.652}                 {give CORNER VCM VD,VD,...; type tclsh benches/frozen.tcl -h}
    vcm      {tt 0.6x 0.1}              {VCM '0.6x' is not a positive number}
    vd       {tt 0.652 0.1,x}           {VD 'x' is not a number}
    jobs     {tt 0.652 0.1 -jobs 0}     {-jobs is not a whole number from 1}
    seed     {ss 0.652 0.1 -seed 3}     {-seed takes a whole number from 1, at tt only}
    option   {tt 0.652 0.1 -step 1}     {no option '-step'}
} {
    test frozen-parse-$name "frozen.tcl $arguments is refused" -body {
        ::frozen::parse $arguments
    } -returnCodes error -result $message
}

# ---- dense.tcl ------------------------------------------------------------------------

# printed figures of conversion TAG: start edge at T0, STOP and FREEZE from CLK falling, cell K of every
# chain rising at T0 + K * STEP, with SETS overriding name -> value
proc ::studytest::outs {tag t0 step {sets {}}} {
    set fig [dict create start_$tag $t0 stop_${tag}_ns 7.0 freeze_${tag}_ns 7.6]
    foreach ch {p n r} {
        for {set k 1} {$k <= 63} {incr k} { dict set fig out_${tag}_$ch$k [expr {$t0 + $k * $step}] }
    }
    set lines {}
    dict for {k v} [dict merge $fig $sets] { lappend lines "$k = $v" }
    return [join $lines \n]
}

test dense-rows-1 {arrivals are taken from the start edge, STOP and FREEZE from it too} -body {
    set r [dict get [::dense::rows [::studytest::outs vd0 1e-6 1e-10] vd0 25e-9] vd0]
    list [lrange [dict get $r p] 0 1] [format %.3g [dict get $r stop]] [format %.3g [dict get $r freeze]]
} -result {{1e-10 2e-10} 6.5e-09 7.1e-09}

test dense-rows-2 {a rise past the conversion's evaluation belongs to the next one: none} -body {
    set r [dict get [::dense::rows [::studytest::outs vd0 1e-6 1e-10 {out_vd0_n40 1.0250e-6}] vd0 25e-9] vd0]
    lrange [dict get $r n] 38 39
} -result {3.9e-9 none}

test dense-rows-3 {a rise just inside the evaluation counts} -body {
    set r [dict get [::dense::rows [::studytest::outs vd0 1e-6 1e-10 {out_vd0_n40 1.0244e-6}] vd0 25e-9] vd0]
    lindex [dict get $r n] 39
} -result {2.44e-8}

test dense-rows-4 {a conversion without a start edge fails} -body {
    ::dense::rows [::studytest::outs vd0 1e-6 1e-10 {start_vd0 {}}] vd0 25e-9
} -returnCodes error -result {conversion vd0 has no start edge}

test dense-rows-5 {a garbled arrival fails} -body {
    ::dense::rows [::studytest::outs vd0 1e-6 1e-10 {out_vd0_r5 1.0e-6x}] vd0 25e-9
} -returnCodes error -result {the run printed out_vd0_r5 = '1.0e-6x', not a number}

test dense-rows-6 {the replica's row runs to its stop cell M and is none beyond it, whose OUTs were never printed} -body {
    set text [join [lsearch -all -inline -not -regexp [split [::studytest::outs vd0 1e-6 1e-10] \n] {^out_vd0_r(19|[2-6][0-9]) }] \n]
    set row [dict get [dict get [::dense::rows $text vd0 25e-9 18] vd0] r]
    list [lindex $row 17] [lindex $row 18]
} -result {1.8e-9 none}

# conversions of a chain whose speed (1 - V) / tau is linear in its input, so that rows at fewer inputs,
# interpolated in speed, give the same transfer exactly; one conversion at each of VDS about VCM
proc ::studytest::linear_data {vds vcm tau} {
    set data {}
    foreach vd $vds {
        set figures [dict create stop 6e-9 freeze 6.5e-9]
        foreach ch {p n r} v [list [expr {$vcm + $vd / 2.0}] [expr {$vcm - $vd / 2.0}] $vcm] {
            set row {}
            for {set k 1} {$k <= 63} {incr k} {
                set a [expr {$v >= 0.999 ? 1.0 : $k * $tau / (1.0 - $v)}]
                lappend row [expr {$a > 25e-9 ? "none" : $a}]
            }
            dict set figures $ch $row
        }
        lappend data [list $vd $figures]
    }
    return $data
}

test dense-transfer-1 {a chain linear in speed: rows of every 0.1 V give the transfer of rows of every 0.05 V} -body {
    set all {}
    for {set i -20} {$i <= 20} {incr i} { lappend all [expr {$i * 0.05}] }
    set dense [::dense::transfer lin [::studytest::linear_data $all 0.5 0.12e-9] 32 0.5]
    set half [::dense::transfer lin [::studytest::linear_data [lmap i $all {expr {abs(round($i / 0.05)) % 2 ? [continue] : $i}}] 0.5 0.12e-9] 32 0.5]
    list [dict get $dense missing] [expr {abs([dict get $dense dnl_min] - [dict get $half dnl_min]) < 1e-6}] \
        [expr {abs([dict get $dense offset] - [dict get $half offset]) < 1e-6}] [expr {abs([dict get $dense dnl_min]) > 0.01}]
} -result {{} 1 1 1}

test dense-report-1 {the report forms the whole set and its subsets, the whole set first} -body {
    set vds {}
    for {set i -8} {$i <= 8} {incr i} { lappend vds [expr {$i * 0.1}] }
    set lines [split [::dense::report lin [::studytest::linear_data $vds 0.5 0.12e-9] 32 0.5] \n]
    list [llength $lines] [regexp {^\| 17 \|} [lindex $lines 2]] [regexp {^\| 9 \|} [lindex $lines 3]]
} -result {9 1 1}

cleanupTests
namespace delete ::studytest
