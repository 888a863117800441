# ----------------------------------------------------------------------------
# linearity.tcl  missing codes, DNL, INL and offset of a transfer
# ----------------------------------------------------------------------------
namespace eval ::boxrip::linearity {
    # DNL bound of the dnl rows (LSB)
    variable dnl_bound 0.9
}

# A transfer is given by the codes at both ends of its range, LOW and HIGH, and TRANSITIONS, a dict of the
# input at which each code reached inside the range begins. The code set is 0 ... cells, fixed.

# codes never reached: outside LOW ... HIGH, or inside with no width
proc ::boxrip::linearity::missing {low high transitions} {
    set top [::boxrip::conversion::cells]
    set out {}
    for {set c 0} {$c <= $top} {incr c} {
        set reached [expr {$c >= $low && $c <= $high}]
        if {$reached && $c > $low && $c < $high} {
            set w [expr {[dict get $transitions [expr {$c + 1}]] - [dict get $transitions $c]}]
            if {$w <= 0} { set reached 0 }
        }
        if {!$reached} { lappend out $c }
    }
    return $out
}

# width of every code with both edges inside the range, codes 0 and top excluded, as code -> width
proc ::boxrip::linearity::widths {low high transitions} {
    set top [::boxrip::conversion::cells]
    set out [dict create]
    for {set c 1} {$c < $top} {incr c} {
        if {$c <= $low || $c >= $high} { continue }
        dict set out $c [expr {[dict get $transitions [expr {$c + 1}]] - [dict get $transitions $c]}]
    }
    return $out
}

# the LSB: the average of the widths above zero, or "" where there is none
proc ::boxrip::linearity::lsb {widths} {
    set positive [dict filter $widths script {c w} {expr {$w > 0}}]
    if {![dict size $positive]} { return "" }
    set sum 0.0
    dict for {c w} $positive { set sum [expr {$sum + $w}] }
    return [expr {$sum / [dict size $positive]}]
}

# DNL of every interior code as code -> LSB, a missing code counting as -1
proc ::boxrip::linearity::dnl {missing widths lsb} {
    set top [::boxrip::conversion::cells]
    set out [dict create]
    for {set c 1} {$c < $top} {incr c} {
        if {$c in $missing} {
            dict set out $c -1.0
        } elseif {[dict exists $widths $c] && $lsb ne ""} {
            dict set out $c [expr {[dict get $widths $c] / $lsb - 1.0}]
        }
    }
    return $out
}

# INL of every code after an end-point fit from code 1's transition to code top's, as code -> LSB, or ""
# where a code is missing, because there is then no end-point fit
proc ::boxrip::linearity::inl {missing transitions lsb} {
    set top [::boxrip::conversion::cells]
    if {[llength $missing] || $lsb eq "" || ![dict exists $transitions 1] || ![dict exists $transitions $top]} {
        return ""
    }
    set first [dict get $transitions 1]
    set fit [expr {([dict get $transitions $top] - $first) / ($top - 1.0)}]
    set out [dict create]
    for {set c 1} {$c <= $top} {incr c} {
        dict set out $c [expr {([dict get $transitions $c] - $first) / $fit - ($c - 1)}]
    }
    return $out
}

# Mid-scale offset (LSB): the centre of code top/2 against an ideal transfer, whose code top/2 spans -1 ... 0
# LSB. "" where a code is missing.
proc ::boxrip::linearity::offset {missing transitions lsb} {
    set mid [expr {([::boxrip::conversion::cells] + 1) / 2}]
    if {[llength $missing] || $lsb eq "" || ![dict exists $transitions [expr {$mid - 1}]] || ![dict exists $transitions $mid]} {
        return ""
    }
    set centre [expr {([dict get $transitions [expr {$mid - 1}]] + [dict get $transitions $mid]) / 2.0}]
    return [expr {$centre / $lsb + 0.5}]
}

# The linearity of a transfer as one dict: missing, dnl, dnl_abs (the largest |DNL|), dnl_min, worst_code,
# inl, inl_abs, lsb and offset. A figure that cannot be formed is "".
proc ::boxrip::linearity::of {low high transitions} {
    set missing [missing $low $high $transitions]
    set widths [widths $low $high $transitions]
    set lsb [lsb $widths]
    set dnl [dnl $missing $widths $lsb]
    set worst 0.0
    set worst_code {}
    set dnl_min 0.0
    dict for {c d} $dnl {
        if {abs($d) > $worst} { set worst [expr {abs($d)}]; set worst_code $c }
        if {$d < $dnl_min} { set dnl_min $d }
    }
    if {[llength $missing]} {
        if {$worst < 1.0} { set worst_code [lindex $missing 0] }
        set worst [expr {max($worst, 1.0)}]
        set dnl_min -1.0
    }
    set inl [inl $missing $transitions $lsb]
    set inl_abs ""
    if {$inl ne ""} {
        set inl_abs 0.0
        dict for {c e} $inl { set inl_abs [expr {max($inl_abs, abs($e))}] }
    }
    return [dict create missing $missing dnl $dnl dnl_abs $worst dnl_min $dnl_min worst_code $worst_code \
                inl $inl inl_abs $inl_abs lsb $lsb offset [offset $missing $transitions $lsb]]
}

# 1 where a transfer meets the DNL bound with no code missing
proc ::boxrip::linearity::dnl_ok {result} {
    variable dnl_bound
    return [expr {![llength [dict get $result missing]] && [dict get $result dnl_abs] <= $dnl_bound}]
}
