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

# rows between the n and p strips, returned as {low mid high gap}, offsets from the n strips' top
# The low row, clear of the n strips, holds the NOR's gate contacts and STOP. The high row, clear of the
# p strips, holds most inputs and outputs; the middle row holds F1's run to the transmission gate and
# FREEZE. GAP reaches the p strips' bottom. The rows are a via1's pad and met1 spacing apart, so that the
# level above can land a via on each pin.
proc freeze::rows {} {
    set li_clear [expr {[li_overhang] + [r li_s] + [r licon] / 2.0 + [r li_enc_licon_end]}]
    set pitch [expr {max([wire_h], [r via1] + 2 * [r via1_enc]) + [r m1_s]}]
    set low  [expr {max([r pc_diff_s] + [pad_h], $li_clear)}]
    set mid  [expr {$low + $pitch}]
    set high [expr {$mid + $pitch}]
    set gap  [expr {$high + max([r pc_pdiff_s] + [pad_h], $li_clear)}]
    return [lmap v [list $low $mid $high $gap] {draw::snap $v}]
}

# fingers of an inverter whose devices are WN and WP wide, on rows N_ROOM and P_ROOM high
# Returns {count n_finger p_finger}. A finger is a whole number of two grid steps wide, so that contacts
# centred on it stay on the grid. The count grows until both merged widths lie within 1 % of WN and WP,
# the tolerance that LVS allows a width, with no finger below LEAST.
proc freeze::fingers {wn wp n_room p_room {least 0}} {
    set n [expr {max(1, int(ceil(max($wn / $n_room, $wp / $p_room) - 1e-9)))}]
    while {[finger $wn $n] > $n_room + 1e-9 || [finger $wp $n] > $p_room + 1e-9 ||
           abs($n * [finger $wn $n] - $wn) > 0.01 * $wn || abs($n * [finger $wp $n] - $wp) > 0.01 * $wp} {
        incr n
    }
    if {[finger $wn $n] < $least - 1e-9 || [finger $wp $n] < $least - 1e-9} {
        error "freeze::fingers: no finger count splits $wn and $wp um within 1 % on rows $n_room and $p_room um high, each finger at least $least um"
    }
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

# VSS and VDD rails with their taps from 0 to WIDTH, and the n-well from the p strips' bottom P_BOT to HEIGHT
proc freeze::rails {vss_lo rail_c vdd_lo vdd_c width height tap_h li_rail_h p_bot} {
    draw::net VSS
    domino_cell::rail_and_tap vss psd psc $vss_lo $rail_c $width $tap_h $li_rail_h
    draw::net VDD
    domino_cell::rail_and_tap vdd nsd nsc $vdd_lo $vdd_c $width $tap_h $li_rail_h
    draw::net ""
    draw::rect nwell 0 [expr {$p_bot - [r nwell_enc_pdiff]}] $width $height
}

# a stage's gates through the gap, from the n strip's top to the p strip's bottom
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


# a gate contact at (x, y) on GATE without an mcon, for a gate tied on li1
proc freeze::gate_pad {gate x y} {
    lassign $gate kind net xc x1 x2
    set hx [expr {[r licon] / 2.0 + [r poly_enc_licon]}]
    draw::rect poly [expr {min($x - $hx, $x1)}] [expr {$y - [pad_h]}] [expr {max($x + $hx, $x2)}] [expr {$y + [pad_h]}]
    draw::poly_contact $x $y
}

# ---- stages and row wiring -----------------------------------------------------------------------------

# an mcon at (x, y) of a row's wire on NET, remembered for the row's met1
proc freeze::tap {net x y} {
    variable taps
    draw::net $net
    draw::mcon $x $y x
    dict lappend taps [list $net $y] $x
}

# li1 of contact column ITEM from its end nearest Y to Y, tapped there on NET
proc freeze::column_to {item net y} {
    lassign $item kind name xc x1 x2 ys
    set h [expr {[r li_w] / 2.0}]
    draw::net $net
    if {$y > [lindex $ys end]} {
        draw::rect li [expr {$xc - $h}] [lindex $ys end] [expr {$xc + $h}] [expr {$y + $h}]
    } else {
        draw::rect li [expr {$xc - $h}] [expr {$y - $h}] [expr {$xc + $h}] [lindex $ys 0]
    }
    tap $net $xc $y
}

# An inverter of WN and WP at X from IN to OUT: its gates joined through the gap and contacted over the
# first source in row Y_IN, every drain column joined from n to p and tapped in each row of Y_OUTS. Returns
# {end X_END input X drains {X ...} fingers {count n_finger p_finger}}.
proc freeze::inverter {x wn wp in out y_in y_outs} {
    variable geometry
    dict with geometry {}
    set lih [expr {[r li_w] / 2.0}]
    set ph  [expr {[r poly_w] / 2.0}]
    lassign [fingers $wn $wp $n_room $p_room $least] nf wnf wpf
    set SN [strip::draw ndiff ndc $x [expr {$n_top - $wnf}] $wnf $l [inverter_items VSS $in $out $nf]]
    set SP [strip::draw pdiff pdc $x $p_bot $wpf $l [inverter_items VDD $in $out $nf]]
    join_gates $SN $n_top $p_bot

    # input: gate bar and its contact over the first source
    set xs [lindex $SN 0 2]
    draw::net $in
    gate_contact [lindex $SN 1] $xs $y_in
    draw::rect poly $xs [expr {$y_in - $ph}] [lindex $SN end-1 4] [expr {$y_in + $ph}]
    variable taps
    dict lappend taps [list $in $y_in] $xs

    # output: drain columns from n to p, tapped in each output row
    set drains {}
    foreach cn $SN cp $SP {
        lassign $cn kind net xc
        if {$kind ne "c" || $net ne $out} { continue }
        draw::net $out
        draw::rect li [expr {$xc - $lih}] [lindex $cn 5 end] [expr {$xc + $lih}] [lindex $cp 5 0]
        foreach y $y_outs { tap $out $xc $y }
        lappend drains $xc
    }
    draw::net VSS
    to_rail $SN VSS $rail_c
    draw::net VDD
    to_rail $SP VDD $vdd_c
    return [dict create end [lindex $SN end 4] input $xs drains $drains fingers [list $nf $wnf $wpf]]
}

# The always-open transmission gate from F1 to F2B, right of X: one n finger whose gate is tied to VDD by
# met1 from the high row, and p fingers, their gates joined in the low row and tied to VSS by li1. The p
# strip starts at the n strip's F2B column, which runs across the gap. F1 is tapped in the middle row,
# F2B in the high row. The VDD tie keeps li1 spacing from LEFT_LI, the last li1 column crossing the gap on
# its left, and met1 spacing from LEFT_M1, the right edge of the met1 in the high row on its left.
# Returns {end X_END fingers {count n_finger p_finger}}.
proc freeze::gate {x wn wp y_low y_mid y_high left_li left_m1} {
    variable geometry
    dict with geometry {}
    set lih   [expr {[r li_w] / 2.0}]
    set ph    [expr {[r poly_w] / 2.0}]
    set pitch [expr {[r li_w] + [r li_s]}]
    set edge  [expr {[r diff_enc_licon_end] + [r licon] / 2.0}]
    set m1h   [expr {[r mcon] / 2.0 + [r m1_enc_mcon_end]}]
    set wnf [finger $wn 1]
    if {$wnf > $n_room + 1e-9} { error "freeze::draw: the transmission gate's nfet ($wn um) does not fit one finger of $n_room um" }
    lassign [fingers $wp $wp $p_room $p_room $least] np wpf

    # The VDD tie's contact lies one li1 pitch left of F1's n column, because a pad above that column's
    # end in the middle row would sit closer than li1 spacing.
    set x_tie [expr {max($left_li + $pitch, $left_m1 + [r m1_s] + $m1h)}]
    set x [expr {max($x, $x_tie + $pitch - $edge)}]
    set SN [strip::draw ndiff ndc $x [expr {$n_top - $wnf}] $wnf $l {{c F1} {g VDD} {c F2B}}]
    set items {{c F2B}}
    for {set k 1} {$k <= $np} {incr k} { lappend items {g VSS} [list c [expr {$k % 2 ? "F1" : "F2B"}]] }
    set shared [lindex $SN end]
    set SP [strip::draw pdiff pdc [expr {[lindex $shared 2] - $edge}] $p_bot $wpf $l $items]

    # F2B: the shared column across the gap, the other p columns down to the high row
    draw::net F2B
    draw::rect li [expr {[lindex $shared 2] - $lih}] [lindex $shared 5 end] [expr {[lindex $shared 2] + $lih}] \
        [lindex $SP 0 5 0]
    tap F2B [lindex $shared 2] $y_high
    foreach item [lrange $SP 1 end] {
        lassign $item kind net
        if {$kind ne "c"} { continue }
        column_to $item $net [expr {$net eq "F1" ? $y_mid : $y_high}]
    }
    column_to [lindex $SN 0] F1 $y_mid

    # n gate: up to the high row and left to its contact, met1 up to the VDD rail
    set gn [lindex $SN 1]
    draw::net VDD
    draw::rect poly [lindex $gn 3] $n_top [lindex $gn 4] $y_high
    gate_contact $gn $x_tie $y_high
    set mh [expr {[r mcon] / 2.0 + [r m1_enc_mcon]}]
    draw::rect m1 [expr {$x_tie - $mh}] $y_high [expr {$x_tie + $mh}] $vdd_c
    variable taps
    dict lappend taps [list VDD $y_high] $x_tie

    # p gates: down to a bar in the low row, contacted below the last F2B column, whose li1 ends in the
    # high row, and tied to VSS on li1
    set gates [lmap item $SP {expr {[lindex $item 0] eq "g" ? $item : [continue]}}]
    set x1 [lindex $gates 0 3]
    set x2 [lindex $gates end 4]
    set last [lindex $SP end]
    set xv [expr {[lindex $last 1] eq "F2B" ? [lindex $last 2] : [lindex $last 2] + $pitch}]
    draw::net VSS
    foreach g $gates { draw::rect poly [lindex $g 3] $y_low [lindex $g 4] $p_bot }
    draw::rect poly $x1 [expr {$y_low - $ph}] $x2 [expr {$y_low + $ph}]
    gate_pad [list g VSS $xv $x1 $x2] $xv $y_low
    draw::rect li [expr {$xv - $lih}] $rail_c [expr {$xv + $lih}] $y_low
    set end [expr {max([lindex $SN end 4], [lindex $SP end 4], $xv + $pitch - $edge - [r diff_s])}]
    return [dict create end $end fingers [list $np $wnf $wpf]]
}

# every row's met1: one wire a net through its taps, to the cell's edge for a pin; wires of two nets in a
# row that come closer than met1 spacing fail
proc freeze::row_wires {edges} {
    variable taps
    set half [expr {[r mcon] / 2.0 + [r m1_enc_mcon_end]}]
    set wh   [expr {[wire_h] / 2.0}]
    set spans {}
    dict for {key xs} $taps {
        lassign $key net y
        set lo [expr {[tcl::mathfunc::min {*}$xs] - $half}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + $half}]
        if {[dict exists $edges $key]} {
            set edge [dict get $edges $key]
            if {$edge == 0} { set lo 0.0 } else { set hi $edge }
        }
        draw::net $net
        if {$hi - $lo > 2 * $half + 1e-9} { draw::rect m1 $lo [expr {$y - $wh}] $hi [expr {$y + $wh}] }
        lappend spans [list $net $y $lo $hi]
    }
    foreach a $spans {
        lassign $a na ya la ha
        foreach b $spans {
            lassign $b nb yb lb hb
            if {$na eq $nb || abs($ya - $yb) > 1e-9 || $la >= $hb + [r m1_s] - 1e-9 || $lb >= $ha + [r m1_s] - 1e-9} { continue }
            error "freeze::draw: the met1 wires of $na and $nb in the row at y $ya um are closer than the met1 spacing"
        }
    }
}

proc freeze::draw {args} {
    variable root
    variable geometry
    variable taps
    set w [::boxrip::params::read $root domino freeze]
    set leaf [frame $args]
    set snap draw::snap
    # Every device has the least gate length, as the schematic has it.
    set l [r poly_w]
    set lih [expr {[r li_w] / 2.0}]
    set wh  [expr {[wire_h] / 2.0}]
    draw::reset
    set taps {}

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
    # split in the ratio of all n to all p widths, but the n rows get no less than a third of it, so that
    # STOP's row lies above the leaf's START row, where the chains' channel brings STOP down.
    lassign [rows] low mid high gap
    set n_floor [expr {max($rail_c + $tap_h / 2.0 + [r tap_diff_s],
                           $rail_c + $li_rail_h / 2.0 + [r li_s] + [li_overhang])}]
    set p_ceiling [expr {min($vdd_c - $tap_h / 2.0 - [r tap_diff_s],
                             $vdd_c - $li_rail_h / 2.0 - [r li_s] - [li_overhang])}]
    set sum_n 0.0
    set sum_p 0.0
    dict for {k v} $w {
        if {[string match *_wn $k]} { set sum_n [expr {$sum_n + $v}] } else { set sum_p [expr {$sum_p + $v}] }
    }
    set room  [expr {$p_ceiling - $n_floor - $gap}]
    set share [expr {max($sum_n / ($sum_n + $sum_p), 1.0 / 3)}]
    set n_top [$snap [expr {floor(($n_floor + $room * $share) / [r grid]) * [r grid]}]]
    set p_bot [$snap [expr {$n_top + $gap}]]
    set y_low  [$snap [expr {$n_top + $low}]]
    set y_mid  [$snap [expr {$n_top + $mid}]]
    set y_high [$snap [expr {$n_top + $high}]]
    set n_room [expr {$n_top - $n_floor}]
    set p_room [expr {$p_ceiling - $p_bot}]
    set least  [dict get $args wmin]
    set geometry [dict create n_top $n_top p_bot $p_bot n_room $n_room p_room $p_room l $l least $least \
        rail_c $rail_c vdd_c $vdd_c vdd_lo $vdd_lo]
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
        dict lappend taps [list $net $y_low] $xc
    }

    # NB: the left column joins n to p, the right n column rises to the high row
    set cl [strip::find $NN c NB 0]
    set cr [strip::find $NN c NB 1]
    draw::net NB
    draw::rect li [expr {[lindex $cl 2] - $lih}] [lindex $cl 5 end] [expr {[lindex $cl 2] + $lih}] \
        [lindex [strip::find $NP c NB] 5 0]
    tap NB [lindex $cl 2] $y_high
    column_to $cr NB $y_high
    draw::net VSS
    to_rail $NN VSS $rail_c
    draw::net VDD
    to_rail $NP VDD $vdd_c
    set x [expr {[lindex $NN end 4] + [r diff_s]}]

    # ---- stages ----------------------------------------------------------------------------------
    # F1 reaches inv2 in the high row and the transmission gate in the middle row. FREEZE leaves inv3 on
    # met2 over the gate and inv4 and comes down in the middle row at the cross-coupled pair, whose
    # outputs then run side by side to the right edge: FREEZE in the middle row, FREEZEB in the high row.
    set split {}
    foreach {stage in out y_in y_outs} [list \
            inv1 NB F1 $y_high [list $y_high $y_mid] \
            inv2 F1 F2 $y_high [list $y_high] \
            inv3 F2 FREEZE $y_high [list $y_high]] {
        set s [inverter $x [dict get $w ${stage}_wn] [dict get $w ${stage}_wp] $in $out $y_in $y_outs]
        dict set split $stage [dict get $s fingers]
        set x [expr {[dict get $s end] + [r diff_s]}]
        set last $s
    }
    set x_freeze [lindex [dict get $last drains] end]
    draw::net FREEZE
    draw::via1 $x_freeze $y_high x

    set via_end [expr {$x_freeze + [r via1] / 2.0 + [r via1_enc_end]}]
    set s [gate $x [dict get $w tg_wn] [dict get $w tg_wp] $y_low $y_mid $y_high [lindex [dict get $last drains] end] $via_end]
    dict set split tg [dict get $s fingers]
    set x [expr {[dict get $s end] + [r diff_s]}]
    foreach {stage wn wp in out y_in y_outs} [list \
            inv4 [dict get $w inv4_wn] [dict get $w inv4_wp] F2B FREEZEB $y_high [list $y_high] \
            crossf [dict get $w cross_wn] [dict get $w cross_wp] FREEZEB FREEZE $y_high [list $y_mid] \
            crossb [dict get $w cross_wn] [dict get $w cross_wp] FREEZE FREEZEB $y_mid [list $y_high]] {
        set s [inverter $x $wn $wp $in $out $y_in $y_outs]
        dict set split $stage [dict get $s fingers]
        dict set stages $stage $s
        set x [expr {[dict get $s end] + [r diff_s]}]
    }
    set width [$snap [expr {$x - [r diff_s] + $x0}]]

    # FREEZE on met2 from inv3 to the first drain of its cross-coupled inverter
    set x_land [lindex [dict get $stages crossf drains] 0]
    set vh [expr {[r via1] / 2.0 + [r via1_enc]}]
    draw::net FREEZE
    draw::rect m2 $x_freeze [expr {$y_high - $vh}] [expr {$x_land + $vh}] [expr {$y_high + $vh}]
    draw::rect m2 [expr {$x_land - $vh}] $y_mid [expr {$x_land + $vh}] [expr {$y_high + $vh}]
    draw::via1 $x_land $y_mid x

    # ---- row wires and pins: CLK from the left edge; STOP, FREEZE and FREEZEB to the right edge ---
    row_wires [dict create [list CLK $y_low] 0 [list STOP $y_low] $width [list FREEZE $y_mid] $width \
        [list FREEZEB $y_high] $width]

    # ---- rails, taps, n-well ---------------------------------------------------------------------
    freeze::rails $vss_lo $rail_c $vdd_lo $vdd_c $width $height $tap_h $li_rail_h $p_bot

    # ---- labels: ports on metal ------------------------------------------------------------------
    set lw [r m1_w]
    draw::text STOP m1 [expr {$width - $lw}] [expr {$y_low - $wh}] $width [expr {$y_low + $wh}] 1
    draw::text CLK m1 0 [expr {$y_low - $wh}] $lw [expr {$y_low + $wh}] 1
    draw::text FREEZE m1 [expr {$width - $lw}] [expr {$y_mid - $wh}] $width [expr {$y_mid + $wh}] 1
    draw::text FREEZEB m1 [expr {$width - $lw}] [expr {$y_high - $wh}] $width [expr {$y_high + $wh}] 1
    draw::text VDD m1 0 $vdd_lo $lw [expr {$vdd_lo + [r rail_w]}] 1
    draw::text VSS m1 0 $vss_lo $lw [expr {$vss_lo + [r rail_w]}] 1
    # FINGERS holds each stage's {count n_finger p_finger}.
    return [dict create width $width height $height labels $draw::labels fingers $split]
}
