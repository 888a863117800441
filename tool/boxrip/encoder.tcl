# ----------------------------------------------------------------------------
# encoder.tcl  thermometer to Gray to binary encoder
# ----------------------------------------------------------------------------
namespace eval ::boxrip::encoder {}

# Gray bit I of an N-bit code from T1 .. T(2^N - 1), as the pairs {A B} of the terms T_A . T_B' that it ORs.
# The top bit is T(2^(N-1)) alone, written {A ""}. For N 4 these are the encoder paper's equations, the
# complement read as AND NOT.
proc ::boxrip::encoder::terms {n i} {
    if {![string is integer -strict $n] || $n < 1} { ::boxrip::fail "encoder: '$n' bits is not a whole number from 1" }
    if {![string is integer -strict $i] || $i < 0 || $i >= $n} { ::boxrip::fail "encoder: Gray bit '$i' is not one of 0 .. [expr {$n - 1}]" }
    if {$i == $n - 1} { return [list [list [expr {1 << ($n - 1)}] ""]] }
    set top [expr {(1 << $n) - 1}]
    set step [expr {1 << $i}]
    set out {}
    for {set m 0} {(4 * $m + 3) * $step <= $top} {incr m} {
        lappend out [list [expr {(4 * $m + 1) * $step}] [expr {(4 * $m + 3) * $step}]]
    }
    return $out
}

# the thermometer THERM (T1 first, each 0 or 1) of 2^N - 1 taps, checked
proc ::boxrip::encoder::check {therm n} {
    set want [expr {(1 << $n) - 1}]
    if {[llength $therm] != $want} { ::boxrip::fail "encoder: [llength $therm] taps where $n bits take $want" }
    foreach t $therm {
        if {$t ni {0 1}} { ::boxrip::fail "encoder: tap value '$t' is neither 0 nor 1" }
    }
}

# Gray code of THERM, bits G(N-1) .. G0
proc ::boxrip::encoder::gray {therm n} {
    check $therm $n
    set out {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set g 0
        foreach pair [terms $n $i] {
            lassign $pair a b
            set ta [lindex $therm [expr {$a - 1}]]
            set tb [expr {$b eq "" ? 0 : [lindex $therm [expr {$b - 1}]]}]
            if {$ta && !$tb} { set g 1 }
        }
        lappend out $g
    }
    return $out
}

# binary of Gray bits G(N-1) .. G0: B(N-1) = G(N-1), B(i) = G(i) xor B(i+1)
proc ::boxrip::encoder::binary {gray} {
    set out {}
    set b 0
    foreach g $gray {
        set b [expr {$g ^ $b}]
        lappend out $b
    }
    return $out
}

# the code of THERM as a number
proc ::boxrip::encoder::code {therm n} {
    set v 0
    foreach b [binary [gray $therm $n]] { set v [expr {2 * $v + $b}] }
    return $v
}

# Gray bits G(N-1) .. G0 of the number K
proc ::boxrip::encoder::gray_of {k n} {
    set g [expr {$k ^ ($k >> 1)}]
    set out {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend out [expr {($g >> $i) & 1}] }
    return $out
}

# ---- the encoder paper's Table 1 ----------------------------------------------

# Rows of the table in PATH as {gray therm}: gray G3 .. G0, therm the printed thermometer string (T15 first).
# A row that does not parse fails.
proc ::boxrip::encoder::read_table {path} {
    set text [::boxrip::text_of $path "the encoder's table"]
    set rows {}
    set header 0
    foreach line [split $text \n] {
        set f [regexp -all -inline {\S+} $line]
        if {![llength $f] || [string match "Table*" $line]} { continue }
        if {[lindex $f 0] eq "G3"} { set header 1; continue }
        if {!$header || [llength $f] != 5 || ![regexp {^[01]+$} [lindex $f 4]]} {
            ::boxrip::fail "encoder: the table line '$line' does not parse"
        }
        foreach g [lrange $f 0 3] {
            if {$g ni {0 1}} { ::boxrip::fail "encoder: the table line '$line' does not parse" }
        }
        lappend rows [list [lrange $f 0 3] [lindex $f 4]]
    }
    if {!$header || ![llength $rows]} { ::boxrip::fail "encoder: '$path' holds no table" }
    return $rows
}

# A table row checked against the equations of N bits: {match}, {mismatch WHY} where the row is
# consistent but the equations disagree, or {garbled WHY} where the row's own columns disagree.
proc ::boxrip::encoder::row_check {row n} {
    lassign $row gray text
    set len [expr {(1 << $n) - 1}]
    if {[string length $text] != $len} {
        return [list garbled "the thermometer has [string length $text] taps, not $len"]
    }
    if {![regexp {^0*1*$} $text]} { return [list garbled "the thermometer '$text' is not a run of 0 then 1"] }
    set k [string length [string trimleft $text 0]]
    if {[gray_of $k $n] ne $gray} {
        return [list garbled "the thermometer holds $k ones, whose Gray code is [join [gray_of $k $n] {}], not [join $gray {}]"]
    }
    set therm {}
    for {set j [expr {$len - 1}]} {$j >= 0} {incr j -1} { lappend therm [string index $text $j] }
    set got [gray $therm $n]
    if {$got ne $gray} { return [list mismatch "the equations give [join $got {}], the table [join $gray {}]"] }
    return [list match]
}

# ---- the transistor netlist -----------------------------------------------------

namespace eval ::boxrip::encoder {
    # least nfet and its pfet (um); series stacks of pfets are not widened: the encoder has the 25 ns
    # sample phase to settle
    variable wn 0.42
    variable wp 0.84
    variable l  0.15
}

# one device line
proc ::boxrip::encoder::device {name d g s type} {
    variable wn
    variable wp
    variable l
    set b [expr {$type eq "n" ? "VSS" : "VDD"}]
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set w [expr {$type eq "n" ? $wn : $wp}]
    return [format "%-10s %-6s %-6s %-6s %-3s %s W=%s L=%s" $name $d $g $s $b $model $w $l]
}

# static CMOS gates, device names from gate NAME: inverter, NOR of INS, NAND of INS, and OUT = (A.B + C)'
proc ::boxrip::encoder::inv {name in out} {
    return [list [device X${name}n $out $in VSS n] [device X${name}p $out $in VDD p]]
}
proc ::boxrip::encoder::nor {name ins out} {
    set lines {}
    set k 0
    set above VDD
    foreach in $ins {
        incr k
        lappend lines [device X${name}n$k $out $in VSS n]
        set below [expr {$k == [llength $ins] ? $out : "[string tolower $name]_p$k"}]
        lappend lines [device X${name}p$k $below $in $above p]
        set above $below
    }
    return $lines
}
proc ::boxrip::encoder::nand {name ins out} {
    set lines {}
    set k 0
    set below VSS
    foreach in $ins {
        incr k
        set above [expr {$k == [llength $ins] ? $out : "[string tolower $name]_n$k"}]
        lappend lines [device X${name}n$k $above $in $below n]
        lappend lines [device X${name}p$k $out $in VDD p]
        set below $above
    }
    return $lines
}
proc ::boxrip::encoder::aoi21 {name a b c out} {
    set m [string tolower $name]
    return [list \
        [device X${name}na $out $a ${m}_n n] \
        [device X${name}nb ${m}_n $b VSS n] \
        [device X${name}nc $out $c VSS n] \
        [device X${name}pa ${m}_p $a VDD p] \
        [device X${name}pb ${m}_p $b VDD p] \
        [device X${name}pc $out $c ${m}_p p]]
}

# therm2bin of N bits: taps TB1 .. TB(2^N - 1), low once fired, to B(N-1) .. B0.
# Each Gray term T_A . T_B' is NOR(TB_A, T_B) with T_B = TB_B inverted; a Gray bit ORs its terms through
# NORs of up to four and a NAND (or an inverter); B(i) = G(i) xor B(i+1) as NOR and AOI21.
proc ::boxrip::encoder::netlist {n} {
    set top [expr {(1 << $n) - 1}]
    set taps {}
    for {set k 1} {$k <= $top} {incr k} { lappend taps TB$k }
    set outs {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend outs B$i }
    set rule "* [string repeat - 76]"
    set lines [list $rule "* therm2bin.spice  thermometer to Gray to binary encoder" $rule \
        "* Generated by tool/boxrip/encoder.tcl (make netlist); do not edit." \
        "*" \
        "* TB1 .. TB$top  thermometer taps, low once fired" \
        "* B[expr {$n - 1}] .. B0     binary count of the fired taps" \
        ".subckt therm2bin [join $taps] [join $outs] VDD VSS"]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set terms [terms $n $i]
        lappend lines "* Gray bit $i"
        if {$i == $n - 1} {
            # the top Gray bit is the top binary bit
            lappend lines {*}[inv G${i} TB[lindex $terms 0 0] B$i]
            continue
        }
        set names {}
        set j 0
        foreach pair $terms {
            incr j
            lassign $pair a b
            lappend lines {*}[inv T${b} TB$b T$b]
            set out [expr {[llength $terms] == 1 ? "G$i" : "g${i}t$j"}]
            lappend lines {*}[nor G${i}t$j [list TB$a T$b] $out]
            lappend names $out
        }
        switch -- [llength $names] {
            1 {}
            2 - 3 - 4 { lappend lines {*}[nor G${i}o $names G${i}n] {*}[inv G${i}c G${i}n G$i] }
            default {
                set groups {}
                for {set s 0} {$s < [llength $names]} {incr s 4} {
                    set g [expr {$s / 4 + 1}]
                    lappend lines {*}[nor G${i}o$g [lrange $names $s [expr {$s + 3}]] G${i}n$g]
                    lappend groups G${i}n$g
                }
                if {[llength $groups] > 4} { ::boxrip::fail "encoder: Gray bit $i has [llength $names] terms, more than 16" }
                lappend lines {*}[nand G${i}a $groups G$i]
            }
        }
    }
    lappend lines "* binary"
    for {set i [expr {$n - 2}]} {$i >= 0} {incr i -1} {
        set up B[expr {$i + 1}]
        lappend lines {*}[nor B${i}x [list G$i $up] B${i}o] {*}[aoi21 B${i}y G$i $up B${i}o B$i]
    }
    lappend lines ".ends therm2bin"
    return [join $lines \n]
}
