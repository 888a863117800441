# ----------------------------------------------------------------------------
# encoder.test  thermometer to Gray to binary equations and netlist
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::encodertest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable table [file join $root tests fixtures encoder_table1.txt]
}
source [file join $::encodertest::root tool boxrip load.tcl]

# thermometer of N bits with the K lowest taps set, T1 first
proc ::encodertest::therm {k n} {
    set out {}
    for {set j 1} {$j < (1 << $n)} {incr j} { lappend out [expr {$j <= $k}] }
    return $out
}

# 1 where signoff/pending lists KEY
proc ::encodertest::listed {key} {
    variable root
    set fh [open [file join $root signoff pending]]
    set text [read $fh]
    close $fh
    return [regexp -line "^[string map {: \\:} $key]\\s" $text]
}

# ---- equations -----------------------------------------------------------------

test terms-1 {four bits: the encoder paper's terms, the complement read as AND NOT} -body {
    lmap i {3 2 1 0} { ::boxrip::encoder::terms 4 $i }
} -result {{{8 {}}} {{4 12}} {{2 6} {10 14}} {{1 3} {5 7} {9 11} {13 15}}}

test terms-2 {six bits: 1, 1, 2, 4, 8 and 16 terms from the top bit down} -body {
    lmap i {5 4 3 2 1 0} { llength [::boxrip::encoder::terms 6 $i] }
} -result {1 1 2 4 8 16}

test terms-3 {a Gray bit past the top is refused} -body {
    ::boxrip::encoder::terms 6 6
} -returnCodes error -match glob -result {*Gray bit '6' is not one of 0 .. 5}

test code-1 {every thermometer of four and of six bits gives its count of ones} -body {
    set wrong 0
    foreach n {4 6} {
        for {set k 0} {$k < (1 << $n)} {incr k} {
            if {[::boxrip::encoder::code [::encodertest::therm $k $n] $n] != $k} { incr wrong }
        }
    }
    set wrong
} -result 0

test code-2 {Gray then binary by hand: 42 is Gray 111111, binary 101010} -body {
    set g [::boxrip::encoder::gray [::encodertest::therm 42 6] 6]
    list [join $g {}] [join [::boxrip::encoder::binary $g] {}]
} -result {111111 101010}

test code-3 {a thermometer one tap short fails} -body {
    ::boxrip::encoder::code [lrange [::encodertest::therm 5 6] 1 end] 6
} -returnCodes error -match glob -result {*62 taps where 6 bits take 63}

test code-4 {a tap that is neither 0 nor 1 fails} -body {
    set t [::encodertest::therm 5 4]
    lset t 3 x
    ::boxrip::encoder::code $t 4
} -returnCodes error -match glob -result {*tap value 'x'*}

# A bubble: the tap just below the edge cleared (0 .. 0 1 0 1 .. 1). The AND-NOT terms give a code two
# away from the count of ones at every edge, so the case is a listed miss in signoff/pending and this test
# keeps the row true: it fails once every bubble comes within one and the row still stands.
test bubble-1 {a single bubble next to the edge gives a code within one of the count of ones, or the miss is listed} -body {
    set worst 0
    for {set k 2} {$k < 64} {incr k} {
        set t [::encodertest::therm $k 6]
        lset t [expr {$k - 2}] 0
        set d [expr {abs([::boxrip::encoder::code $t 6] - ($k - 1))}]
        set worst [expr {max($worst, $d)}]
    }
    list [expr {($worst <= 1) != [::encodertest::listed miss:encoder_bubble]}] "worst $worst"
} -result {1 {worst 2}}

# ---- the encoder paper's Table 1 ----------------------------------------------------

test table-1 {the fixture holds the sixteen rows of Table 1} -body {
    llength [::boxrip::encoder::read_table $::encodertest::table]
} -result 16

# Rows whose thermometer and Gray columns agree must match the equations; rows that disagree are refused
# as garbled, each listed in signoff/pending as miss:encoder_table_row_N.
set ::encodertest::r 0
foreach row [::boxrip::encoder::read_table $::encodertest::table] {
    test table-row-$::encodertest::r "Table 1, row $::encodertest::r: matches, or is garbled and listed" -body [list apply {{row r} {
        lassign [::boxrip::encoder::row_check $row 4] verdict why
        switch -- $verdict {
            match   { return match }
            garbled { return [expr {[::encodertest::listed miss:encoder_table_row_$r] ? "garbled, listed" : "garbled, not listed: $why"}] }
            default { return "$verdict: $why" }
        }
    }} $row $::encodertest::r] -match regexp -result {^(match|garbled, listed)$}
    incr ::encodertest::r
}

test table-2 {rows 3, 4, 14 and 15 are the consistent ones} -body {
    set out {}
    set r 0
    foreach row [::boxrip::encoder::read_table $::encodertest::table] {
        if {[lindex [::boxrip::encoder::row_check $row 4] 0] eq "match"} { lappend out $r }
        incr r
    }
    set out
} -result {3 4 14 15}

test table-3 {a consistent row matches, and with a broken Gray bit 0 it is a mismatch, not garbled} -setup {
    rename ::boxrip::encoder::gray ::boxrip::encoder::gray_kept
    proc ::boxrip::encoder::gray {therm n} {
        set g [::boxrip::encoder::gray_kept $therm $n]
        lset g end [expr {1 - [lindex $g end]}]
        return $g
    }
} -body {
    set row [list {0 0 1 1} 000000000000011]
    set broken [lindex [::boxrip::encoder::row_check $row 4] 0]
    rename ::boxrip::encoder::gray {}
    rename ::boxrip::encoder::gray_kept ::boxrip::encoder::gray
    list [lindex [::boxrip::encoder::row_check $row 4] 0] $broken
} -result {match mismatch}

test table-4 {a row with a thermometer of one tap too many is garbled} -body {
    ::boxrip::encoder::row_check [list {0 0 1 0} 0000000000000111] 4
} -result {garbled {the thermometer has 16 taps, not 15}}

test table-5 {a missing table fails} -body {
    ::boxrip::encoder::read_table /nonexistent/table1.txt
} -returnCodes error -match glob -result {*cannot read the encoder's table*}

test table-6 {a garbled table line fails} -body {
    set fh [file tempfile f table.txt]
    puts $fh "G3\tG2\tG1\tG0\tThermometer Code Input\n0\t0\t1\t000000000000111"
    close $fh
    ::boxrip::encoder::read_table $f
} -cleanup {
    file delete $f
} -returnCodes error -match glob -result {*does not parse*}

# ---- netlist ---------------------------------------------------------------------------

test netlist-1 {the committed therm2bin equals a fresh render} -body {
    set fh [open [file join $::encodertest::root design therm2bin.spice]]
    set committed [read $fh]
    close $fh
    expr {[string trimright $committed \n] eq [string trimright [::boxrip::encoder::netlist 6] \n]}
} -result 1

test netlist-2 {six bits: 63 taps and 6 outputs on the subcircuit, every device named once} -body {
    set lines [split [::boxrip::encoder::netlist 6] \n]
    set ports [lsearch -inline -glob $lines ".subckt therm2bin *"]
    set names [lmap l [lsearch -all -inline -glob $lines X*] {lindex $l 0}]
    list [expr {[llength $ports] - 2}] [expr {[llength $names] == [llength [lsort -unique $names]]}]
} -result {71 1}

# ---- the bench's report ------------------------------------------------------------------

source [file join $::encodertest::root benches encoder.tcl]

# ngspice's output of a run whose outputs read CODES (one a step: 64 codes, the bubble, 31, 32), with SETS
# overriding name -> value
proc ::encodertest::bench_text {codes {sets {}}} {
    set fig [dict create vhalf 0.9 tin 6.6e-07 encoder_done 1]
    set s 0
    foreach c $codes {
        for {set i 0} {$i < 6} {incr i} { dict set fig b${i}_$s [expr {($c >> $i) & 1 ? 1.8 : 0.0}] }
        incr s
    }
    for {set i 0} {$i < 6} {incr i} { dict set fig t_b$i [expr {6.6e-07 + ($i + 1) * 1e-10}] }
    set fig [dict merge $fig $sets]
    set lines {}
    dict for {k v} $fig { lappend lines "$k = $v" }
    return [join $lines \n]
}

proc ::encodertest::right_codes {} {
    set out {}
    for {set k 0} {$k < 64} {incr k} { lappend out $k }
    return [concat $out 30 31 32]
}

test bench-1 {every code right: no wrong code, the bubble two off, settling from the input edge to the last output} -body {
    ::encbench::report [::encodertest::bench_text [::encodertest::right_codes]]
} -result "wrong_codes = 0\nbubble_code = 30\nbubble_ones = 32\nbubble_error = 2\nsettle_ns = 0.6000"

test bench-2 {one code read wrong, and the settle case read wrong, count two} -body {
    set c [::encodertest::right_codes]
    lset c 17 16
    lset c end 31
    lindex [split [::encbench::report [::encodertest::bench_text $c]] \n] 0
} -result {wrong_codes = 2}

test bench-3 {an output never read fails the run} -body {
    ::encbench::report [::encodertest::bench_text [::encodertest::right_codes] {b3_40 {}}]
} -returnCodes error -match glob -result {*no number for b3_40*}

test bench-4 {a run that did not finish its measures fails} -body {
    ::encbench::report [::encodertest::bench_text [::encodertest::right_codes] {encoder_done 0}]
} -returnCodes error -match glob -result {*did not finish*}

test bench-5 {the deck steps each tap once up to code 63, then through the bubble and the settle case} -body {
    set d [::encbench::deck h.spice n.spice 1.8]
    set v1 [lsearch -inline -regexp [split $d \n] {^Vt1 }]
    set v32 [lsearch -inline -regexp [split $d \n] {^Vt32 }]
    list $v1 $v32
} -result {{Vt1 tb1 0 pwl(0 1.8 1e-08 1.8 1.01e-08 0)} {Vt32 tb32 0 pwl(0 1.8 3.2e-07 1.8 3.201e-07 0 6.4e-07 0 6.401e-07 1.8 6.6e-07 1.8 6.601e-07 0)}}

cleanupTests
namespace delete ::encodertest
