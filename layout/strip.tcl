# ----------------------------------------------------------------------------
# strip.tcl  series transistors on one diffusion strip
# ----------------------------------------------------------------------------
namespace eval strip {}

# least length of a contacted region at a strip's end: licon to gate, licon, end enclosure
proc strip::end_len {} {
    return [expr {$::rules::licon_gate_s + $::rules::licon + $::rules::diff_enc_licon_end}]
}

# least length of a contacted region between two gates
proc strip::mid_len {} {
    return [expr {2 * $::rules::licon_gate_s + $::rules::licon}]
}

# the strip's length for ITEMS and gate length L
proc strip::length {items l} {
    set total 0.0
    foreach r [plan 0.0 $l $items] { set total [lindex $r 4] }
    return $total
}

# x positions of every item, left end at X0
# ITEMS alternates source/drain regions and gates, left to right:
#   {c NET ?LEN?}  contacted region (licons and an li1 strip), the least length by default
#   {n NET ?LEN?}  region without contact between two gates, the poly spacing by default
#   {g NET ?LEN?}  gate of length L by default (poly over the diffusion, end caps included)
proc strip::plan {x0 l items} {
    set out {}
    set x $x0
    set last [expr {[llength $items] - 1}]
    set i 0
    foreach item $items {
        lassign $item kind net len
        switch -- $kind {
            c {
                set isend [expr {$i == 0 || $i == $last}]
                if {$len eq ""} { set len [expr {$isend ? [end_len] : [mid_len]}] }
                set h [expr {$::rules::diff_enc_licon_end + $::rules::licon / 2.0}]
                if {$i == 0} {
                    set xc [expr {$x + $h}]
                } elseif {$i == $last} {
                    set xc [expr {$x + $len - $h}]
                } else {
                    set xc [expr {$x + $len / 2.0}]
                }
            }
            n {
                if {$len eq ""} { set len $::rules::poly_s }
                set xc [expr {$x + $len / 2.0}]
            }
            g {
                if {$len eq ""} { set len $l }
                set xc [expr {$x + $len / 2.0}]
            }
            default { error "strip: unknown item kind '$kind' in {$item}; use c, n or g" }
        }
        lappend out [list $kind $net $xc $x [expr {$x + $len}]]
        set x [expr {$x + $len}]
        incr i
    }
    return $out
}

# draws ITEMS as strip::plan reads them, with DTYPE ndiff|pdiff and CTYPE ndc|pdc
# X0 is the left end, Y0 the bottom, W the width and L the gate length. Returns one {kind net xc x1 x2 ys}
# per item, with xc the licon or gate centre and ys the licon centres.
proc strip::draw {dtype ctype x0 y0 w l items} {
    set plan [plan $x0 $l $items]
    # Device bodies belong to no net's wiring. A contact's li1 strip belongs to its net.
    draw::net ""
    draw::rect $dtype $x0 $y0 [lindex $plan end 4] [expr {$y0 + $w}]
    set out {}
    foreach r $plan {
        lassign $r kind net xc x1 x2
        set ys {}
        switch -- $kind {
            g {
                draw::rect poly $x1 [expr {$y0 - $::rules::poly_endcap}] $x2 \
                    [expr {$y0 + $w + $::rules::poly_endcap}]
            }
            c {
                draw::net $net
                set ys [draw::diff_contacts $ctype $xc $y0 $w]
                draw::net ""
            }
        }
        lappend out [list $kind $net $xc $x1 $x2 $ys]
    }
    return $out
}

# the item of RESULT whose kind is KIND and net is NET (the Nth such, from 0)
proc strip::find {result kind net {nth 0}} {
    set k 0
    foreach r $result {
        if {[lindex $r 0] eq $kind && [lindex $r 1] eq $net} {
            if {$k == $nth} { return $r }
            incr k
        }
    }
    error "strip: no $kind item on net $net (number $nth)"
}
