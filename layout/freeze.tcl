# ----------------------------------------------------------------------------
# freeze.tcl  Magic generator of the freeze driver
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] domino_cell.tcl]

namespace eval freeze {
    namespace import ::rules::r

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the leaf's geometry, computed without painting, for its rails and height
proc freeze::frame {sizes} {
    set paint $draw::paint
    set draw::paint 0
    set leaf [domino_cell::draw {*}$sizes]
    set draw::paint $paint
    draw::reset
    return $leaf
}

# half height of a gate contact's poly pad
proc freeze::pad_h {} {
    return [expr {[r licon] / 2.0 + [r poly_enc_licon_end]}]
}

# height of an mcon's met1 pad across a horizontal wire
proc freeze::wire_h {} {
    return [expr {[r mcon] + 2 * [r m1_enc_mcon]}]
}

# how far a contact column's li1 may pass the edge of its diffusion
proc freeze::li_overhang {} {
    return [expr {[r li_enc_licon_end] - [r diff_enc_licon]}]
}

# rows between the n and p strips, returned as {low high gap}, offsets from the n strips' top
# The low row, clear of the n strips, holds the NOR's gate contacts and STOP. The high row, clear of the
# p strips, holds the inverters' gate contacts and every stage's output. GAP reaches the p strips' bottom.
# The rows are a via1's pad and met1 spacing apart, so that the level above can land a via on each pin.
proc freeze::rows {} {
    set li_clear [expr {[li_overhang] + [r li_s] + [r licon] / 2.0 + [r li_enc_licon_end]}]
    set low  [expr {max([r pc_diff_s] + [pad_h], $li_clear)}]
    set high [expr {$low + max([wire_h], [r via1] + 2 * [r via1_enc]) + [r m1_s]}]
    set gap  [expr {$high + max([r pc_pdiff_s] + [pad_h], $li_clear)}]
    return [list [draw::snap $low] [draw::snap $high] [draw::snap $gap]]
}

# fingers of an inverter whose devices are WN and WP wide, on rows N_ROOM and P_ROOM high
# Returns {count n_finger p_finger}. A finger is a whole number of two grid steps wide, so that contacts
# centred on it stay on the grid.
proc freeze::fingers {wn wp n_room p_room} {
    set n [expr {max(1, int(ceil(max($wn / $n_room, $wp / $p_room) - 1e-9)))}]
    while {[finger $wn $n] > $n_room + 1e-9 || [finger $wp $n] > $p_room + 1e-9} { incr n }
    return [list $n [finger $wn $n] [finger $wp $n]]
}

# width of one of N fingers of a device W wide
proc freeze::finger {w n} {
    set step [expr {2 * [r grid]}]
    return [draw::snap [expr {round($w / $n / $step) * $step}]]
}

# strip items of an inverter of N fingers, sources at both ends or at the left one
proc freeze::inverter_items {supply in out n} {
    set items [list [list c $supply]]
    for {set k 1} {$k <= $n} {incr k} {
        lappend items [list g $in] [list c [expr {$k % 2 ? $out : $supply}]]
    }
    return $items
}

# centre distances of the NOR's gate contacts from the strip's left end
# Returns {clk stop right_contact}. CLK's contact keeps li1 spacing from the left NB column, STOP's from the
# right NB column, and the two keep li1, poly and met1 spacing from each other.
proc freeze::nor_contacts {} {
    set li_pitch [expr {[r li_w] + [r li_s]}]
    set pad_w [expr {[r licon] + 2 * [r poly_enc_licon]}]
    set m1_pad [expr {[r mcon] + 2 * [r m1_enc_mcon_end]}]
    set left [expr {[r diff_enc_licon_end] + [r licon] / 2.0}]
    set clk  [expr {$left + $li_pitch}]
    set stop [expr {$clk + max($li_pitch, $pad_w + [r poly_s], $m1_pad + [r m1_s])}]
    return [list $clk $stop [expr {$stop + $li_pitch}]]
}

# a stage's gates through the gap, from the n strip's top to the p strip's bottom
# VSS and VDD rails with their taps from 0 to WIDTH, and the n-well from the p strips' bottom P_BOT to HEIGHT
proc freeze::rails {vss_lo rail_c vdd_lo vdd_c width height tap_h li_rail_h p_bot} {
    draw::net VSS
    domino_cell::rail_and_tap vss psd psc $vss_lo $rail_c $width $tap_h $li_rail_h
    draw::net VDD
    domino_cell::rail_and_tap vdd nsd nsc $vdd_lo $vdd_c $width $tap_h $li_rail_h
    draw::net ""
    draw::rect nwell 0 [expr {$p_bot - [r nwell_enc_pdiff]}] $width $height
}

proc freeze::join_gates {strip n_top p_bot} {
    foreach item $strip {
        lassign $item kind net xc x1 x2
        if {$kind eq "g"} { draw::rect poly $x1 $n_top $x2 $p_bot }
    }
}

# li1 of every contact column on NET down to Y (VSS) or up to Y (VDD)
proc freeze::to_rail {strip net y} {
    set h [expr {[r li_w] / 2.0}]
    foreach item $strip {
        lassign $item kind name xc x1 x2 ys
        if {$kind ne "c" || $name ne $net} { continue }
        if {$y < [lindex $ys 0]} {
            draw::rect li [expr {$xc - $h}] $y [expr {$xc + $h}] [lindex $ys 0]
        } else {
            draw::rect li [expr {$xc - $h}] [lindex $ys end] [expr {$xc + $h}] $y
        }
    }
}

# a gate contact at (x, y) on GATE, its poly pad widened to the gate so that no notch opens between them
proc freeze::gate_contact {gate x y} {
    lassign $gate kind net xc x1 x2
    set hx [expr {[r licon] / 2.0 + [r poly_enc_licon]}]
    draw::rect poly [expr {min($x - $hx, $x1)}] [expr {$y - [pad_h]}] [expr {max($x + $hx, $x2)}] [expr {$y + [pad_h]}]
    draw::poly_contact $x $y
    draw::mcon $x $y x
}

proc freeze::draw {args} {
    variable root
    set w [::boxrip::params::read $root domino freeze]
    set leaf [frame $args]
    set snap draw::snap
    # Every device has the least gate length, as the schematic has it.
    set l [r poly_w]
    set lih [expr {[r li_w] / 2.0}]
    set ph  [expr {[r poly_w] / 2.0}]
    set wh  [expr {[wire_h] / 2.0}]
    draw::reset

    # ---- frame: the leaf's rails and height ------------------------------------------------------
    set ports  [dict get $leaf labels]
    set vss_lo [lindex [dict get $ports VSS] 2]
    set vdd_lo [lindex [dict get $ports VDD] 2]
    set rail_c [expr {$vss_lo + [r rail_w] / 2.0}]
    set vdd_c  [expr {$vdd_lo + [r rail_w] / 2.0}]
    set height [dict get $leaf height]
    set tap_h  [expr {[r licon] + 2 * [r diff_enc_licon_end]}]
    set li_rail_h [expr {[r licon] + 2 * [r li_enc_licon_end]}]

    # ---- y: strips and rows ----------------------------------------------------------------------
    # The n strips end at one top and the p strips start at one bottom. The room between the taps is
    # split in the ratio of the last inverter's widths.
    lassign [rows] low high gap
    set n_floor [expr {max($rail_c + $tap_h / 2.0 + [r tap_diff_s],
                           $rail_c + $li_rail_h / 2.0 + [r li_s] + [li_overhang])}]
    set p_ceiling [expr {min($vdd_c - $tap_h / 2.0 - [r tap_diff_s],
                             $vdd_c - $li_rail_h / 2.0 - [r li_s] - [li_overhang])}]
    set ratio [expr {[dict get $w inv3_wp] / [dict get $w inv3_wn]}]
    set room  [expr {$p_ceiling - $n_floor - $gap}]
    set n_top [$snap [expr {floor(($n_floor + $room / (1 + $ratio)) / [r grid]) * [r grid]}]]
    set p_bot [$snap [expr {$n_top + $gap}]]
    set y_low  [$snap [expr {$n_top + $low}]]
    set y_high [$snap [expr {$n_top + $high}]]
    set n_room [expr {$n_top - $n_floor}]
    set p_room [expr {$p_ceiling - $p_bot}]
    set wn [dict get $w nor_wn]
    set wp [dict get $w nor_wp]
    if {$wn > $n_room + 1e-9 || $wp > $p_room + 1e-9} {
        error "freeze::draw: the NOR's devices ($wn, $wp um) do not fit the n and p rows ($n_room, $p_room um)"
    }

    # ---- NOR of STOP and CLK ---------------------------------------------------------------------
    # The series p devices keep STOP next to VDD, as the schematic has them, so CLK's gate is on the left.
    lassign [nor_contacts] x_clk x_stop x_right
    set x0 [expr {max([r diff_s] / 2.0, [r nwell_enc_pdiff])}]
    set stop_x2 [expr {$x_right - [r licon] / 2.0 - [r licon_gate_s]}]
    set middle [$snap [expr {$stop_x2 - $l - [strip::end_len] - $l}]]
    if {$middle < [strip::mid_len]} { error "freeze::draw: the NOR's middle region ($middle um) is too short" }
    set nor_n [list {c NB} {g CLK} [list c VSS $middle] {g STOP} {c NB}]
    set nor_p [list {c NB} {g CLK} [list n NA $middle] {g STOP} {c VDD}]
    set NN [strip::draw ndiff ndc $x0 [expr {$n_top - $wn}] $wn $l $nor_n]
    set NP [strip::draw pdiff pdc $x0 $p_bot $wp $l $nor_p]
    join_gates $NN $n_top $p_bot

    # gate contacts in the low row
    foreach net {CLK STOP} xc [list [expr {$x0 + $x_clk}] [expr {$x0 + $x_stop}]] {
        draw::net $net
        gate_contact [strip::find $NN g $net] $xc $y_low
        dict set pin $net $xc
    }

    # NB: the left column joins n to p, the right n column rises to the high row
    draw::net NB
    set cl [strip::find $NN c NB 0]
    set cr [strip::find $NN c NB 1]
    set xl [lindex $cl 2]
    set xr [lindex $cr 2]
    draw::rect li [expr {$xl - $lih}] [lindex $cl 5 end] [expr {$xl + $lih}] [lindex [strip::find $NP c NB] 5 0]
    draw::rect li [expr {$xr - $lih}] [lindex $cr 5 end] [expr {$xr + $lih}] [expr {$y_high + $lih}]
    foreach xc [list $xl $xr] { draw::mcon $xc $y_high x }
    draw::rect m1 $xl [expr {$y_high - $wh}] $xr [expr {$y_high + $wh}]
    set drain $xr
    draw::net VSS
    to_rail $NN VSS $rail_c
    draw::net VDD
    to_rail $NP VDD $vdd_c
    set x [expr {[lindex $NN end 4] + [r diff_s]}]

    # ---- inverters -------------------------------------------------------------------------------
    # Each inverter's fingers share one gate bar in the high row, contacted over the first source.
    set in NB
    foreach k {1 2 3} out {F1 F2 FREEZE} {
        lassign [fingers [dict get $w inv${k}_wn] [dict get $w inv${k}_wp] $n_room $p_room] nf wnf wpf
        dict set split inv$k [list $nf $wnf $wpf]
        set SN [strip::draw ndiff ndc $x [expr {$n_top - $wnf}] $wnf $l [inverter_items VSS $in $out $nf]]
        set SP [strip::draw pdiff pdc $x $p_bot $wpf $l [inverter_items VDD $in $out $nf]]
        join_gates $SN $n_top $p_bot

        # input: contact, gate bar, wire from the previous stage's last drain
        set xs [lindex $SN 0 2]
        draw::net $in
        gate_contact [lindex $SN 1] $xs $y_high
        draw::rect poly $xs [expr {$y_high - $ph}] [lindex $SN end-1 4] [expr {$y_high + $ph}]
        draw::rect m1 $drain [expr {$y_high - $wh}] $xs [expr {$y_high + $wh}]

        # output: drain columns from n to p, each tapped in the high row
        draw::net $out
        set xd {}
        foreach cn $SN cp $SP {
            lassign $cn kind net xc
            if {$kind ne "c" || $net ne $out} { continue }
            draw::rect li [expr {$xc - $lih}] [lindex $cn 5 end] [expr {$xc + $lih}] [lindex $cp 5 0]
            draw::mcon $xc $y_high x
            lappend xd $xc
        }
        if {[llength $xd] > 1} {
            draw::rect m1 [lindex $xd 0] [expr {$y_high - $wh}] [lindex $xd end] [expr {$y_high + $wh}]
        }
        set drain [lindex $xd end]
        draw::net VSS
        to_rail $SN VSS $rail_c
        draw::net VDD
        to_rail $SP VDD $vdd_c
        set in $out
        set x [expr {[lindex $SN end 4] + [r diff_s]}]
    }
    set width [$snap [expr {$x - [r diff_s] + $x0}]]

    # ---- pins: CLK from the left edge, STOP and FREEZE to the right edge -------------------------
    draw::net CLK
    draw::rect m1 0 [expr {$y_low - $wh}] [dict get $pin CLK] [expr {$y_low + $wh}]
    draw::net STOP
    draw::rect m1 [dict get $pin STOP] [expr {$y_low - $wh}] $width [expr {$y_low + $wh}]
    draw::net FREEZE
    draw::rect m1 $drain [expr {$y_high - $wh}] $width [expr {$y_high + $wh}]

    # ---- rails, taps, n-well ---------------------------------------------------------------------
    freeze::rails $vss_lo $rail_c $vdd_lo $vdd_c $width $height $tap_h $li_rail_h $p_bot

    # ---- labels: ports on metal ------------------------------------------------------------------
    set lw [r m1_w]
    draw::text STOP m1 [expr {$width - $lw}] [expr {$y_low - $wh}] $width [expr {$y_low + $wh}] 1
    draw::text CLK m1 0 [expr {$y_low - $wh}] $lw [expr {$y_low + $wh}] 1
    draw::text FREEZE m1 [expr {$width - $lw}] [expr {$y_high - $wh}] $width [expr {$y_high + $wh}] 1
    draw::text VDD m1 0 $vdd_lo $lw [expr {$vdd_lo + [r rail_w]}] 1
    draw::text VSS m1 0 $vss_lo $lw [expr {$vss_lo + [r rail_w]}] 1
    # FINGERS holds each inverter's {count n_finger p_finger}.
    return [dict create width $width height $height labels $draw::labels fingers $split]
}
