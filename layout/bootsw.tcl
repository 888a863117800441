# ----------------------------------------------------------------------------
# bootsw.tcl  Magic generator of the bootstrapped sampling switch
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] freeze.tcl]

namespace eval bootsw {
    namespace import ::rules::r

    # device sizes (um), as design/params/boot.tcl names them
    variable sizes {wsw wbot l wmin lslow cb diffusion}

    # met1 rows between the n and p strips, bottom to top, each a list of nets
    # The nets that T's well reaches lie at least two rows above those that rise under it, so that neither
    # column meets the other. G lies on top beside B, which moves with it while tracking.
    variable rows {{VIN CKB} {VOUT D} {CK} {X} {B} {G}}

    # ports on a row, each drawn to the cell's left or right edge
    variable edges {VIN left VOUT left CK left CKB right}
}

# fingers of a device W wide, none taller than the n row allows, as {count finger}
# A finger is a whole number of two grid steps wide, so that contacts centred on it stay on the grid.
proc bootsw::fingers {w} {
    set n [expr {max(1, int(ceil($w / [r boot_finger_max] - 1e-9)))}]
    return [list $n [freeze::finger $w $n]]
}

# strip items of a device of N fingers of length L: sources and drains alternate from FIRST, gates on GATE
proc bootsw::finger_items {first other gate n l} {
    set strap [domino_cell::strap_len $l]
    set end   [domino_cell::strap_end_len $l]
    set items [list [list c $first $end]]
    for {set k 1} {$k <= $n} {incr k} {
        lappend items [list g $gate] [list c [expr {$k % 2 ? $other : $first}] [expr {$k == $n ? $end : $strap}]]
    }
    return $items
}

# every terminal of a strip's RESULT as {net side x kind x1 x2 ys}, gates included
proc bootsw::terminals {result side} {
    set out {}
    foreach item $result {
        lassign $item kind net xc x1 x2 ys
        if {$kind in {c g}} { lappend out [list $net $side $xc $kind $x1 $x2 $ys] }
    }
    return $out
}

# a square pad of LAYER, side S, centred on (x, y)
proc bootsw::pad {layer x y s} {
    set h [expr {$s / 2.0}]
    draw::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# least side on the grid of two steps that is at least S and holds AREA
proc bootsw::side {s area} {
    set g [expr {2 * [r grid]}]
    return [draw::snap [expr {ceil(max($s, sqrt($area)) / $g - 1e-9) * $g}]]
}

# sides of the met1, met2 and met3 pads of a via stack, as {m1 m2 m3}
proc bootsw::stack_sides {} {
    set m1 [side [expr {[r via1] + 2 * [r via1_enc_end]}] [r m1_area]]
    set m2 [side [expr {max([r via2] + 2 * [r via2_enc_end], [r via1] + 2 * [r via1_enc_end])}] [r m2_area]]
    set m3 [side [expr {max([r via2] + 2 * [r m3_enc_via2], [r via3] + 2 * [r via3_enc_end], [r m3_w])}] [r m3_area]]
    return [list $m1 $m2 $m3]
}

# via1 and via2 stacked at (x, y) with their pads; via3 and a met4 pad too when TOP is m4
proc bootsw::stack {x y top} {
    lassign [stack_sides] m1 m2 m3
    pad m1 $x $y $m1
    draw::cut via1 $x $y [expr {[r via1] + 2 * [r via1_enc]}]
    pad m2 $x $y $m2
    draw::cut via2 $x $y [r via2]
    pad m3 $x $y $m3
    if {$top eq "m4"} {
        draw::cut via3 $x $y [r via3]
        pad m4 $x $y [side [expr {[r via3] + 2 * [r m4_enc_via3]}] [r m4_area]]
    }
}

# the VDD rail over the n-well part from X1 to X2, whose n-tap is kept within that well
proc bootsw::vdd_rail {y0 yc width tap_h li_h x1 x2} {
    draw::rect m1 0 $y0 $width [expr {$y0 + [r rail_w]}]
    draw::rect li 0 [expr {$yc - $li_h / 2.0}] $width [expr {$yc + $li_h / 2.0}]
    set lo [expr {$x1 + [r nwell_enc_ntap]}]
    set hi [expr {$x2 - [r nwell_enc_ntap]}]
    draw::rect nsd $lo [expr {$yc - $tap_h / 2.0}] $hi [expr {$yc + $tap_h / 2.0}]
    set pitch [expr {[r licon] + [r licon_s] + [r licon]}]
    set x [expr {$lo + [r tap_enc_licon] + [r licon] / 2.0}]
    while {$x + [r licon] / 2.0 + [r tap_enc_licon] <= $hi} {
        draw::cut nsc $x $yc [r licon]
        draw::cut mcon $x $yc [r mcon]
        set x [expr {$x + $pitch}]
    }
}

# pairs of an n terminal rising past a p terminal's foot too near it, as {n p}
# RISE and FALL hold {net x top} and {net x bottom}; a rising column ends TOP high, a falling one BOTTOM low.
proc bootsw::clashes {rise fall} {
    set near [expr {[r poly_s] + [r licon] / 2.0 + [r poly_enc_licon] + [r poly_w] / 2.0}]
    set near [expr {max($near, [domino_cell::strap_clear])}]
    set out {}
    foreach a $rise {
        lassign $a na xa top
        foreach b $fall {
            lassign $b nb xb bottom
            if {abs($xa - $xb) < $near - 1e-9 && $top + [r li_s] > $bottom - 1e-9} { lappend out [list $a $b] }
        }
    }
    return $out
}

# terminals of an n strip's RESULT that rise to their rows, as {net x top}; gates only when GATES is 1
# Mcas's gate rises to Y_VDD, every other terminal to its row in ROW_Y. The rails and the columns and gates
# shared with the p strips are left out.
proc bootsw::rising {result gates row_y y_vdd li_pad} {
    set out {}
    foreach t [terminals $result n] {
        lassign $t net side xc kind
        if {$net in {VSS X CK E} || ($net eq "D" && $kind eq "c") || ($kind eq "g" && !$gates)} { continue }
        set y [expr {$net eq "VDD" ? $y_vdd : [dict get $row_y $net]}]
        lappend out [list $net $xc [expr {$y + $li_pad}]]
    }
    return $out
}

# terminals of T's strip RESULT that fall to their rows in ROW_Y, as {net x bottom}
# VDD and T rise, and Mtop's gate is Msw's.
proc bootsw::falling {result row_y li_pad} {
    set out {}
    foreach t [terminals $result p] {
        lassign $t net side xc kind
        if {$net in {VDD T} || ($net eq "G" && $kind eq "g")} { continue }
        lappend out [list $net $xc [expr {[dict get $row_y $net] - $li_pad}]]
    }
    return $out
}

# the x of the left end of gate NET (the Nth such) in ITEMS planned from 0 with gate length L
proc bootsw::gate_at {items l net {nth 0}} {
    return [lindex [strip::find [strip::plan 0.0 $l $items] g $net $nth] 3]
}

proc bootsw::draw {args} {
    variable sizes
    variable rows
    variable edges
    dict for {k v} [draw::sizes bootsw::draw $sizes $args design/params/boot.tcl] { set $k $v }
    set snap draw::snap
    draw::reset
    set half_c [expr {[r licon] / 2.0}]
    set pad_h  [expr {$half_c + [r poly_enc_licon_end]}]     ;# half height of a gate contact pad
    set li_pad [expr {$half_c + [r li_enc_licon_end]}]       ;# half height of its li1 pad
    set mh     [expr {[r mcon] / 2.0 + [r m1_enc_mcon_end]}] ;# half length of an mcon's met1 pad along a row
    set wh     [expr {[r mcon] / 2.0 + [r m1_enc_mcon]}]     ;# half height of a row
    set lih    [expr {[r li_w] / 2.0}]
    set tap_h  [expr {[r licon] + 2 * [r diff_enc_licon_end]}]
    set li_rail_h [expr {[r licon] + 2 * [r li_enc_licon_end]}]
    set strap     [domino_cell::strap_len $l]
    set strap_end [domino_cell::strap_end_len $l]
    set pad_half  [expr {$half_c + [r poly_enc_licon]}]
    set pad_gap   [expr {[r poly_s] + 2 * max(0.0, $pad_half - $l / 2.0)}]
    set enc       [r nwell_enc_pdiff]
    # Mbot shares the buffer's strip, which is of the least width.
    if {abs($wbot - $wmin) > 1e-9} {
        error "bootsw::draw: Mbot ($wbot um) shares the buffer's strip and must be of the least width ($wmin um)"
    }

    # ---- n row: Msw, then Min Moff Mcas, then Mxg Mxn Mbot and the CKB buffer on one strip ---------------
    # Mxg and Mxn sit under the VDD well with Mxp, Mbot and the buffer at the far end, away from G and T.
    # Mb2n is two fingers of the least width that share D.
    lassign [fingers $wsw] nsw fsw
    set sw_items  [finger_items VOUT VIN G $nsw $l]
    set mid_items [list [list c VIN $strap_end] {g G} [list c B $strap] {g D} [list n N $pad_gap] {g VDD} \
                       [list c G $strap_end]]
    set buf_items [list [list c B $strap_end] {g G} [list c X $strap] {g CK} [list c B $strap] {g D} \
                       [list c VSS $strap] {g E} [list c D $strap] {g E} [list c VSS $strap] {g CKB} \
                       [list c E $strap_end]]
    # p strips: Mtop, Mslow and Mon in T's well, and Mxp, Mb2p and Mb1p in the VDD well
    set tp_items  [list [list c VDD $strap_end] {g G} [list c T $strap] [list g B $lslow] [list n M $pad_gap] \
                       {g X} [list c G $strap_end]]
    set xp_items  [list [list c X $strap_end] {g CK} [list c VDD $strap_end]]
    set bp_items  [list [list c VDD $strap_end] {g E} [list c D $strap] {g E} [list c VDD $strap] {g CKB} \
                       [list c E $strap_end]]

    set rail_c [expr {[r rail_w] / 2.0}]
    set n_floor [expr {max($rail_c + $tap_h / 2.0 + [r tap_diff_s],
                           $rail_c + $li_rail_h / 2.0 + [r li_s] + [freeze::li_overhang])}]
    set n_top [$snap [expr {$n_floor + max($fsw, $wmin)}]]

    # ---- rows ------------------------------------------------------------------------------------------
    set low  [expr {max([r pc_diff_s] + $pad_h, [freeze::li_overhang] + [r li_s] + $li_pad)}]
    set high [expr {max([r pc_pdiff_s] + $pad_h, [freeze::li_overhang] + [r li_s] + $li_pad)}]
    set pitch [domino_cell::row_pitch]
    set k 0
    foreach row $rows {
        foreach net $row { dict set row_y $net [$snap [expr {$n_top + $low + $k * $pitch}]] }
        incr k
    }
    set y_top [$snap [expr {$n_top + $low + ($k - 1) * $pitch}]]
    set p_bot [$snap [expr {$y_top + $high}]]
    set p_top [expr {$p_bot + $wmin}]
    # Mcas's gate meets VDD one row above G's, between the wells.
    set y_vdd [$snap [expr {[dict get $row_y G] + $pitch}]]

    # ---- x: Msw, T's strip over it, then Min Moff Mcas clear of T's strip, then the buffer's strip --------
    # Msw starts one well enclosure in, so that T's well over it stays within the cell. Mtop shares Msw's
    # first gate, so T's strip starts one end region left of it, and its tap lies right of Mon.
    set x [expr {max([r diff_s] / 2.0, $enc)}]
    set SW [strip::draw ndiff ndc $x [expr {$n_top - $fsw}] $fsw $l $sw_items]
    set x_tp [expr {[lindex [strip::find $SW g G] 3] - $strap_end}]
    set tp_plan [strip::plan $x_tp $l $tp_items]
    set tap_x1 [expr {[lindex $tp_plan end 4] + [r tap_diff_s]}]
    set tap_x2 [expr {$tap_x1 + [r tap_w]}]
    set well_x1 [expr {$x_tp - $enc}]
    set well_x2 [expr {$tap_x2 + [r nwell_enc_ntap]}]

    # T's stack sits over T's column and B's stack right of it. The bottom plate's met3 reaches B's stack
    # and keeps the wide-metal spacing from T's stack.
    lassign [stack_sides] m1_side m2_side m3_side
    set tx [lindex [strip::find $tp_plan c T] 2]
    set bx [$snap [expr {$tx + $m3_side + [r m3_wide_s]}]]

    # Terminals of T's strip fall to their rows. Min Moff Mcas move right from Msw until no rising terminal
    # meets them and Mcas's gate contact, level with the p strips, lies right of T's tap.
    set fall [falling $tp_plan $row_y $li_pad]
    set x [expr {[lindex $SW end 4] + [r diff_s]}]
    set step [expr {2 * [r grid]}]
    for {set tries 0} {1} {incr tries} {
        set plan [strip::plan $x $l $mid_items]
        set rise [concat [rising $SW 0 $row_y $y_vdd $li_pad] [rising $plan 1 $row_y $y_vdd $li_pad]]
        set clear [expr {[lindex [strip::find $plan g VDD] 2] - $pad_half >= $tap_x2 + [r pc_diff_s] - 1e-9}]
        if {$clear && ![llength [clashes $rise $fall]]} { break }
        if {$tries > 1000} { error "bootsw::draw: Min, Moff and Mcas find no place clear of T's strip" }
        set x [$snap [expr {$x + $step}]]
    }
    set MID [strip::draw ndiff ndc $x [expr {$n_top - $wmin}] $wmin $l $mid_items]

    # The buffer's strip starts where Mxp, over Mxn, keeps the well spacing from T's well.
    set x [$snap [expr {max([lindex $MID end 4] + [r diff_s],
                            $well_x2 + [r nwell_s] + $enc + $strap_end - [gate_at $buf_items $l CK])}]]
    set BUF [strip::draw ndiff ndc $x [expr {$n_top - $wmin}] $wmin $l $buf_items]
    set n_end [expr {[lindex $BUF end 4] + [r diff_s] / 2.0}]
    set rise [rising $SW 0 $row_y $y_vdd $li_pad]
    foreach strip [list $MID $BUF] { lappend rise {*}[rising $strip 1 $row_y $y_vdd $li_pad] }
    if {[llength [clashes $rise $fall]]} { error "bootsw::draw: T's strip meets the n columns: [clashes $rise $fall]" }

    # ---- p row: Mtop Mslow Mon and T's tap, Mxp over Mxn, Mb2p and Mb1p over Mb2n and Mb1n ---------------
    set TP [strip::draw pdiff pdc $x_tp $p_bot $wmin $l $tp_items]
    set ck [strip::find $BUF g CK]
    set XP [strip::draw pdiff pdc [expr {[lindex $ck 3] - $strap_end}] $p_bot $wmin $l $xp_items]
    set e1 [strip::find $BUF g E]
    set x_bp [expr {[lindex $e1 3] - $strap_end}]
    if {$x_bp < [lindex $XP end 4] + [r diff_s] - 1e-9} { error "bootsw::draw: Mxp and the buffer's p strip overlap" }
    set BP [strip::draw pdiff pdc $x_bp $p_bot $wmin $l $bp_items]
    set vdd_well [expr {[lindex $XP 0 3] - $enc}]
    set width [$snap [expr {max($n_end, [lindex $BP end 4] + $enc)}]]

    set tap_hy [expr {max($wmin, [r licon] + 2 * [r tap_enc_licon])}]
    set tap_xc [expr {($tap_x1 + $tap_x2) / 2.0}]
    set tap_yc [expr {$p_bot + $tap_hy / 2.0}]
    draw::rect nsd $tap_x1 $p_bot $tap_x2 [expr {$p_bot + $tap_hy}]
    set well_y1 [expr {$p_bot - $enc}]
    set well_y2 [expr {max($p_bot + $tap_hy + [r nwell_enc_ntap], $well_y1 + [r nwell_w])}]
    draw::rect nwell $well_x1 $well_y1 $well_x2 $well_y2

    # ---- x: the cap right of T's and B's stacks ---------------------------------------------------------
    # T's met3 keeps the spacing from capm to another plate's met3.
    set tcol [strip::find $TP c T]
    set yB [dict get $row_y B]
    set cap_x1 [$snap [expr {max([r m3_enc_capm], $tx + $m3_side / 2.0 + [r capm_m3_s],
                                 $bx + [r via2] / 2.0 + [r capm_via2_s])}]]
    set cap_x2 [expr {$cap_x1 + $cb}]
    set width [$snap [expr {max($width, $cap_x2 + [r m3_enc_capm])}]]

    # ---- y: T's link over the p strip, the VDD rail, the cap centred --------------------------------------
    set y_link [$snap [expr {[lindex $tcol 5 end] + $li_pad + [r li_s] + $lih}]]
    # The VDD rail's tap sits low in the rail so that the well, ending at the cell's top, encloses it.
    set tap_off [expr {[r rail_w] - [r nwell_enc_ntap] - $tap_h / 2.0}]
    set vdd_lo [expr {max($p_top + [r tap_diff_s] + $tap_h / 2.0 - $tap_off,
                          $y_link + $lih + [r li_s] + $li_rail_h / 2.0 - $tap_off,
                          $y_link + $m1_side / 2.0 + [r m1_s],
                          $well_y2 - [r rail_w])}]
    set height [$snap [expr {max($vdd_lo + [r rail_w], $cb + 2 * [r m3_enc_capm])}]]
    set vdd_lo [expr {$height - [r rail_w]}]
    set vdd_c  [expr {$vdd_lo + $tap_off}]
    set cap_y1 [$snap [expr {($height - $cb) / 2.0}]]
    set cap_y2 [expr {$cap_y1 + $cb}]
    if {$yB - $m3_side / 2.0 < $cap_y1 - [r m3_enc_capm] || $yB + $m3_side / 2.0 > $cap_y2 + [r m3_enc_capm]} {
        error "bootsw::draw: B's row (y $yB um) lies outside the bottom plate ($cap_y1 to $cap_y2 um)"
    }

    # ---- T: its column and tap joined over the strip, the stack on the column up to the top plate --------
    draw::net T
    draw::cut nsc $tap_xc $tap_yc [r licon]
    draw::rect li [expr {$tx - $lih}] [lindex $tcol 5 end] [expr {$tx + $lih}] [expr {$y_link + $lih}]
    draw::rect li [expr {$tap_xc - $lih}] [expr {$tap_yc - $li_pad}] [expr {$tap_xc + $lih}] [expr {$y_link + $lih}]
    draw::rect li [expr {$tx - $lih}] [expr {$y_link - $lih}] [expr {$tap_xc + $lih}] [expr {$y_link + $lih}]
    draw::mcon $tx $y_link x
    stack $tx $y_link m4

    # ---- C_b: bottom plate on met3 over B's stack, capm, its contact and the top plate on met4 -------------
    draw::net B
    stack $bx $yB m3
    draw::rect m3 [expr {min($cap_x1 - [r m3_enc_capm], $bx - $m3_side / 2.0)}] [expr {$cap_y1 - [r m3_enc_capm]}] \
        [expr {$cap_x2 + [r m3_enc_capm]}] [expr {$cap_y2 + [r m3_enc_capm]}]
    draw::net ""
    draw::rect mimcap $cap_x1 $cap_y1 $cap_x2 $cap_y2
    draw::net T
    set e [r capm_enc_via3]
    draw::rect mimcc [expr {$cap_x1 + $e}] [expr {$cap_y1 + $e}] [expr {$cap_x2 - $e}] [expr {$cap_y2 - $e}]
    set e [expr {$e - [r m4_enc_via3]}]
    draw::rect m4 [expr {$cap_x1 + $e}] [expr {$cap_y1 + $e}] [expr {$cap_x2 - $e}] [expr {$cap_y2 - $e}]
    # The top plate's met4 runs to T's stack over the capm border. The wire reaches into the plate's met4
    # so that no notch narrower than the wide-metal spacing opens between them.
    set h4 [expr {$m3_side / 2.0}]
    set xm [expr {$cap_x1 + $e + [r m4_w]}]
    draw::rect m4 [expr {$tx - $h4}] [expr {min($y_link - $h4, $cap_y2 - $e)}] $xm [expr {max($y_link + $h4, $cap_y1 + $e)}]

    # ---- rows: every terminal to its net's row --------------------------------------------------------
    set xs [dict create B [list $bx]]
    foreach {name result side} [list sw $SW n mid $MID n buf $BUF n t $TP p] {
        foreach t [terminals $result $side] {
            lassign $t net side xc kind x1 x2 ys
            # Drawn apart below: the rails, T, Msw's and Mtop's gates on G's bar, the columns and gates
            # shared from strip to strip, E and Mcas's gate.
            if {$net in {VSS VDD T CK E} || ($net eq "G" && $kind eq "g" && $name in {sw t})
                    || ($net in {X D} && $kind eq "c")} { continue }
            set y [dict get $row_y $net]
            draw::net $net
            if {$kind eq "c"} {
                if {$side eq "n"} {
                    draw::rect li [expr {$xc - $lih}] [lindex $ys end] [expr {$xc + $lih}] [expr {$y + $li_pad}]
                } else {
                    draw::rect li [expr {$xc - $lih}] [expr {$y - $li_pad}] [expr {$xc + $lih}] [lindex $ys 0]
                }
                draw::mcon $xc $y x
            } else {
                if {$side eq "n"} {
                    draw::rect poly $x1 $n_top $x2 [expr {$y + $pad_h}]
                } else {
                    draw::rect poly $x1 [expr {$y - $pad_h}] $x2 $p_bot
                }
                freeze::gate_contact [list g $net $xc $x1 $x2] $xc $y
            }
            dict lappend xs $net $xc
        }
    }

    # G: Msw's gates and Min's on one poly bar clear of the n strips, Msw's first gate up into Mtop's
    draw::net G
    set g1 [strip::find $SW g G]
    set gin [strip::find $MID g G]
    set y_bar [expr {$n_top + [r poly_diff_s]}]
    draw::rect poly [lindex $g1 3] $y_bar [lindex $gin 4] [expr {$y_bar + [r poly_w]}]
    draw::rect poly [lindex $g1 3] $n_top [lindex $g1 4] $p_bot

    # X: Mxn and Mxg's drain joined to Mxp's, and to its row; CK: one gate from n to p
    draw::net X
    set xn [strip::find $BUF c X]
    set xp [strip::find $XP c X]
    set xc [lindex $xn 2]
    draw::rect li [expr {$xc - $lih}] [lindex $xn 5 end] [expr {$xc + $lih}] [lindex $xp 5 0]
    draw::mcon $xc [dict get $row_y X] x
    dict lappend xs X $xc
    draw::net CK
    lassign $ck kind net xc x1 x2
    draw::rect poly $x1 $n_top $x2 $p_bot
    freeze::gate_contact $ck $xc [dict get $row_y CK]
    dict lappend xs CK $xc

    # VDD on Mcas's gate: its contact and li1 up to the rail
    draw::net VDD
    lassign [strip::find $MID g VDD] kind net xc x1 x2
    set y $y_vdd
    draw::rect poly $x1 $n_top $x2 [expr {$y + $pad_h}]
    draw::rect poly [expr {min($xc - $pad_half, $x1)}] [expr {$y - $pad_h}] [expr {max($xc + $pad_half, $x2)}] \
        [expr {$y + $pad_h}]
    draw::poly_contact $xc $y
    draw::rect li [expr {$xc - $lih}] $y [expr {$xc + $lih}] $vdd_c

    # ---- buffer: gates from n to p, D's and E's columns, E's gates on a bar onto E's column ---------------
    foreach {net nth} {E 0 E 1 CKB 0} {
        lassign [strip::find $BUF g $net $nth] kind name xc x1 x2
        draw::net $net
        draw::rect poly $x1 $n_top $x2 $p_bot
    }
    foreach net {D E} {
        draw::net $net
        set cn [strip::find $BUF c $net]
        set cp [strip::find $BP c $net]
        set xc [lindex $cn 2]
        draw::rect li [expr {$xc - $lih}] [lindex $cn 5 end] [expr {$xc + $lih}] [lindex $cp 5 0]
    }
    draw::net D
    set xc [lindex [strip::find $BUF c D] 2]
    draw::mcon $xc [dict get $row_y D] x
    dict lappend xs D $xc
    # E's bar and wire lie on CK's row, which ends before the buffer. E has no met1.
    draw::net E
    set y [dict get $row_y CK]
    set e2 [strip::find $BUF g E 1]
    set xe [lindex $e2 2]
    draw::rect poly [lindex $e1 3] [expr {$y - [r poly_w] / 2.0}] [lindex $e2 4] [expr {$y + [r poly_w] / 2.0}]
    draw::rect poly [expr {min($xe - $pad_half, [lindex $e2 3])}] [expr {$y - $pad_h}] \
        [expr {max($xe + $pad_half, [lindex $e2 4])}] [expr {$y + $pad_h}]
    draw::poly_contact $xe $y
    draw::rect li $xe [expr {$y - $lih}] [expr {[lindex [strip::find $BUF c E] 2] + $lih}] [expr {$y + $lih}]

    # row wires, ports to their edges, each row's wires kept apart
    foreach row $rows {
        set spans {}
        foreach net $row {
            set lo [expr {[tcl::mathfunc::min {*}[dict get $xs $net]] - $mh}]
            set hi [expr {[tcl::mathfunc::max {*}[dict get $xs $net]] + $mh}]
            if {[dict exists $edges $net]} {
                if {[dict get $edges $net] eq "left"} { set lo 0 } else { set hi $width }
            }
            set y [dict get $row_y $net]
            draw::net $net
            draw::rect m1 $lo [expr {$y - $wh}] $hi [expr {$y + $wh}]
            lappend spans [list $lo $hi $net]
        }
        set spans [lsort -real -index 0 $spans]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            if {[lindex $spans $i 0] - [lindex $spans $i-1 1] < [r m1_s] - 1e-9} {
                error "bootsw::draw: [lindex $spans $i-1 2] and [lindex $spans $i 2] overlap on one row"
            }
        }
    }

    # ---- rails, taps, VDD well ---------------------------------------------------------------------------
    draw::net VSS
    domino_cell::rail_and_tap vss psd psc 0 $rail_c $width $tap_h $li_rail_h
    freeze::to_rail $BUF VSS $rail_c
    draw::net VDD
    vdd_rail $vdd_lo $vdd_c $width $tap_h $li_rail_h $vdd_well $width
    foreach strip [list $TP $XP $BP] { freeze::to_rail $strip VDD $vdd_c }
    draw::net ""
    draw::rect nwell $vdd_well [expr {$p_bot - $enc}] $width $height

    # ---- labels: ports on metal ---------------------------------------------------------------------------
    set lw [r m1_w]
    foreach net {VIN VOUT CK CKB} {
        set y [dict get $row_y $net]
        if {[dict get $edges $net] eq "left"} { set a 0 } else { set a [expr {$width - $lw}] }
        draw::text $net m1 $a [expr {$y - $wh}] [expr {$a + $lw}] [expr {$y + $wh}] 1
    }
    draw::text VDD m1 0 $vdd_lo $lw $height 1
    draw::text VSS m1 0 0 $lw [r rail_w] 1
    set fingers [dict create Msw [list $nsw $fsw] Mbot [list 1 $wbot]]
    return [dict create width $width height $height labels $draw::labels fingers $fingers]
}
