# ----------------------------------------------------------------------------
# domino_cell.tcl  Magic generator of the domino cell
# ----------------------------------------------------------------------------
namespace eval domino_cell {
    namespace import ::rules::r

    # device sizes (um), as design/params/domino.tcl names them
    variable sizes {wn wp wmin l lp}
}

# least centre distance from a gate to an li1 strap that runs past that gate's contact pad
proc domino_cell::strap_clear {} {
    return [expr {[r li_w] / 2.0 + [r li_s] + [r li_w] / 2.0}]
}

# length of a contacted region between two gates whose contacts lie on the strap's side
proc domino_cell::strap_len {l} {
    return [expr {2 * ([strap_clear] - $l / 2.0)}]
}

# length of a contacted region at a strip's end whose contact lies on the strap's side of the gate
proc domino_cell::strap_end_len {l} {
    return [expr {[strap_clear] - $l / 2.0 + [r diff_enc_licon_end] + [r licon] / 2.0}]
}

# length of a region without contact between two gates that leaves room for a gate contact pad beside either
proc domino_cell::pad_gap_len {l} {
    return [expr {[r poly_s] + [r licon] / 2.0 + [r poly_enc_licon] - $l / 2.0}]
}

# pitch of the gate-contact rows (met1 pad of an mcon, then met1 spacing)
proc domino_cell::row_pitch {} {
    return [expr {[r mcon] + 2 * [r m1_enc_mcon_end] + [r m1_s]}]
}

# height of a met2 track (a via1 as Magic draws it)
proc domino_cell::track_h {} {
    return [expr {[r via1] + 2 * [r via1_enc]}]
}

# least met1 length, on the grid, that meets met1's least area at height H
proc domino_cell::m1_len_for_area {h} {
    set g [r grid]
    return [expr {ceil([r m1_area] / $h / $g) * $g}]
}

# a gate onto a met2 track, its gate contact, mcon and via1 stacked at (x, y)
proc domino_cell::gate_to_track {x y} {
    draw::poly_contact $x $y
    draw::mcon $x $y x
    draw::via1 $x $y x
}

# one vertical poly as wide as a gate's length, from YBOT to YTOP
proc domino_cell::poly_down {gate ybot ytop} {
    lassign $gate kind net xc x1 x2
    draw::rect poly $x1 $ybot $x2 $ytop
}

proc domino_cell::draw {args} {
    variable sizes
    dict for {k v} [draw::sizes domino_cell::draw $sizes $args design/params/domino.tcl] { set $k $v }
    set snap draw::snap
    draw::reset
    set half_c    [expr {[r licon] / 2.0}]
    set pad_h     [expr {$half_c + [r poly_enc_licon_end]}]   ;# half height of a gate contact pad
    set li_pad    [expr {$half_c + [r li_enc_licon_end]}]     ;# half height of its li1 pad
    set tap_h     [expr {[r licon] + 2 * [r diff_enc_licon_end]}]
    set strap     [strap_len $l]
    set strap_end [strap_end_len $l]
    set pad_gap   [pad_gap_len $l]

    # ---- x: strips, left to right ----------------------------------------------------------------
    set xL [expr {max([r diff_s] / 2.0, [r nwell_enc_pdiff])}]
    set pa_items [list {c G} {g G} {n ND} {g PHIB} {c VDD}]                                ;# Mdio, Mpr
    set pb_items [list {c VDD} {g G} {c OUT}]                                              ;# Mp
    set na_items [list {c VIN} {g IN} {c G}]                                               ;# Mn
    set nb_items [list {c G} {g PRE} [list c VSS $strap] {g PHI} {c OUT}]                  ;# Mpre, Mrst

    # tap, left to right: H's buffer onto TB, then the clocked inverter, its clocked pair next to H
    # VSS's li1 runs down past OUT's gate contact and H's column up past FREEZEB's, so both regions are
    # strap lengths. The p strip has the same lengths, so that H's and OUT's gates share one poly each.
    set nc_items [list {c TB} {g H} [list c VSS $strap] {g OUT} [list n X1 $pad_gap] {g FREEZEB} \
                      [list c H $strap_end]]
    set pc_items [list {c TB} {g H} [list c VDD $strap] {g OUT} [list n X2 $pad_gap] {g FREEZE} \
                      [list c H $strap_end]]

    # NB and PB end in one column to put both OUT contacts on one li1 line, and the other strip of each
    # row sits against them.
    set n_len [expr {[strip::length $na_items $l] + [r diff_s] + [strip::length $nb_items $l]}]
    set p_len [expr {[strip::length $pa_items $l] + [r diff_s] + [strip::length $pb_items $lp]}]
    set x_out [expr {$xL + max($n_len, $p_len)}]
    set xNB [expr {$x_out - [strip::length $nb_items $l]}]
    set xNA [expr {$xNB - [r diff_s] - [strip::length $na_items $l]}]
    set xPB [expr {$x_out - [strip::length $pb_items $lp]}]
    set xPA [expr {$xPB - [r diff_s] - [strip::length $pa_items $l]}]

    # tap strips, and the cell's edge, which encloses them in n-well and keeps diffusion spacing to
    # the next cell's strips
    set xNC [expr {$x_out + [r diff_s]}]
    set xPC $xNC
    set tap_len [expr {max([strip::length $nc_items $l], [strip::length $pc_items $l])}]
    set width [$snap [expr {$xNC + $tap_len + max([r diff_s] - $xL, [r nwell_enc_pdiff])}]]

    # ---- y: rows, bottom to top ------------------------------------------------------------------
    set rail_c [expr {[r rail_w] / 2.0}]
    set li_rail_h [expr {[r licon] + 2 * [r li_enc_licon_end]}]

    # VSS rail over a p-tap, then the PHI, PRE and IO contact rows
    # The PHI row's met1 pad clears the rail, and its li1 pad clears the rail's li1.
    set y_phi [expr {max([r rail_w] + [r m1_s] + [track_h] / 2.0,
                         $rail_c + $li_rail_h / 2.0 + [r li_s] + $pad_h)}]
    set y_phi [$snap $y_phi]
    set y_pre [$snap [expr {$y_phi + [row_pitch]}]]
    set y_io  [$snap [expr {$y_pre + [row_pitch]}]]

    # n row, G channel, p row
    # A gate contact pad clears every gate's end cap by the poly spacing.
    set cap_clear [expr {[r poly_endcap] + [r poly_s] + $pad_h}]
    set y_nb  [$snap [expr {$y_io + $cap_clear}]]
    set n_top [expr {$y_nb + max($wn, $wmin)}]
    set y_bus [$snap [expr {$n_top + $cap_clear}]]
    set p_bot [$snap [expr {$y_bus + $cap_clear}]]
    set p_top [expr {$p_bot + max($wp, $wmin)}]

    # PHIB and FREEZE contact rows, then the VDD rail over an n-tap
    set y_phib [$snap [expr {$p_top + $cap_clear}]]
    set y_frz  [$snap [expr {$y_phib + [row_pitch]}]]
    set vdd_lo [$snap [expr {max($y_frz + [track_h] / 2.0 + [r m1_s],
                                 $y_frz + $pad_h + [r li_s] + $li_rail_h / 2.0 - [r rail_w] / 2.0)}]]
    set vdd_c  [expr {$vdd_lo + [r rail_w] / 2.0}]
    set vdd_hi [expr {$vdd_lo + [r rail_w]}]

    # ---- devices ---------------------------------------------------------------------------------
    set PA [strip::draw pdiff pdc $xPA [expr {$p_top - $wmin}] $wmin $l $pa_items]
    set PB [strip::draw pdiff pdc $xPB [expr {$p_top - $wp}] $wp $lp $pb_items]
    set PC [strip::draw pdiff pdc $xPC [expr {$p_top - $wmin}] $wmin $l $pc_items]
    set NA [strip::draw ndiff ndc $xNA $y_nb $wn $l $na_items]
    set NB [strip::draw ndiff ndc $xNB $y_nb $wmin $l $nb_items]
    set NC [strip::draw ndiff ndc $xNC $y_nb $wmin $l $nc_items]
    # source/drain regions for the sizer's junction capacitances and contact resistances,
    # each {net n|p length width licons strip}
    set regions {}
    foreach {name strip type w} [list PA $PA p $wmin PB $PB p $wp PC $PC p $wmin NA $NA n $wn NB $NB n $wmin NC $NC n $wmin] {
        foreach r $strip {
            lassign $r kind net xc x1 x2 ys
            if {$kind ne "g"} { lappend regions [list $net $type [expr {$x2 - $x1}] $w [llength $ys] $name] }
        }
    }

    # ---- gates onto their contact rows -----------------------------------------------------------
    set gIN   [strip::find $NA g IN]
    set gPRE  [strip::find $NB g PRE]
    set gPHI  [strip::find $NB g PHI]
    set gPHIB [strip::find $PA g PHIB]
    draw::net PRE
    poly_down $gPRE $y_pre $y_nb
    gate_to_track [lindex $gPRE 2] $y_pre
    draw::net PHI
    poly_down $gPHI $y_phi $y_nb
    gate_to_track [lindex $gPHI 2] $y_phi
    draw::net PHIB
    poly_down $gPHIB $p_top $y_phib
    gate_to_track [lindex $gPHIB 2] $y_phib
    # the tap's p gate on FREEZE
    set gC2p [strip::find $PC g FREEZE]
    draw::net FREEZE
    poly_down $gC2p $p_top $y_frz
    gate_to_track [lindex $gC2p 2] $y_frz
    # IN, on met1 from the left edge
    draw::net IN
    poly_down $gIN $y_io $y_nb
    set xin [lindex $gIN 2]
    draw::poly_contact $xin $y_io
    draw::mcon $xin $y_io x
    set m1h [expr {[r mcon] / 2.0 + [r m1_enc_mcon]}]
    draw::rect m1 0 [expr {$y_io - $m1h}] [expr {max($xin, [m1_len_for_area [expr {2 * $m1h}]])}] [expr {$y_io + $m1h}]

    # ---- channel: G bus --------------------------------------------------------------------------
    set gDIO [strip::find $PA g G]
    set gMP  [strip::find $PB g G]
    set cPAG [strip::find $PA c G]
    set cNAG [strip::find $NA c G]
    set cNBG [strip::find $NB c G]
    set xdio [lindex $gDIO 2]
    draw::net G
    poly_down $gDIO $y_bus [expr {$p_top - $wmin}]
    draw::poly_contact $xdio $y_bus
    # Mp's gate contact pad abuts its gate on the VDD side, clear of its OUT column.
    set pad_hx [expr {[r licon] / 2.0 + [r poly_enc_licon]}]
    set xmpc [expr {[lindex $gMP 3] - $pad_hx}]
    poly_down $gMP $y_bus [expr {$p_top - $wp}]
    draw::rect poly $xmpc [expr {$y_bus - [r poly_w] / 2.0}] [lindex $gMP 4] [expr {$y_bus + [r poly_w] / 2.0}]
    draw::poly_contact $xmpc $y_bus
    set lih [expr {[r li_w] / 2.0}]
    # The buses are as tall as a gate contact's li1 pad, so pads and links merge without notches.
    set xg0 [expr {min([lindex $cPAG 2], [lindex $cNAG 2], [lindex $cNBG 2]) - $lih}]
    draw::rect li $xg0 [expr {$y_bus - $li_pad}] [expr {$xmpc + $lih}] [expr {$y_bus + $li_pad}]
    # G links to the p row and the n row
    set xc [lindex $cPAG 2]
    draw::rect li [expr {$xc - $lih}] $y_bus [expr {$xc + $lih}] [lindex $cPAG 5 0]
    foreach c [list $cNAG $cNBG] {
        set xc [lindex $c 2]
        draw::rect li [expr {$xc - $lih}] [lindex $c 5 end] [expr {$xc + $lih}] $y_bus
    }

    # ---- OUT: down to the IO row, on met1 to the right edge --------------------------------------
    # OUT leaves on met1 in the IO row, at IN's height, so that cells abut. The tap's OUT gates take
    # it from the same met1.
    set cNBO [strip::find $NB c OUT]
    set cPBO [strip::find $PB c OUT]
    set xo [lindex $cNBO 2]
    draw::net OUT
    draw::rect li [expr {$xo - $lih}] [expr {$y_io - $lih}] [expr {$xo + $lih}] [lindex $cPBO 5 0]
    draw::mcon $xo $y_io x
    draw::rect m1 $xo [expr {$y_io - $m1h}] $width [expr {$y_io + $m1h}]
    set gOUT [strip::find $NC g OUT]
    poly_down $gOUT $y_io $y_nb
    draw::poly_contact [lindex $gOUT 2] $y_io
    draw::mcon [lindex $gOUT 2] $y_io x

    # ---- tap: gate columns across the channel ----------------------------------------------------
    # H's li1 row clears the tap's n strip and its contacts' li1. FREEZEB's gate contact and track sit as
    # high as the p strip, its contacts' li1 and FREEZE's gate end allow, away from VIN's track.
    set cVIN [strip::find $NA c VIN]
    set y_vin [lindex $cVIN 5 end]
    set nc_top [expr {$y_nb + $wmin}]
    set pc_bot [expr {$p_top - $wmin}]
    set nc_li  [expr {[lindex [strip::find $NC c TB] 5 end] + $li_pad}]
    set pc_li  [expr {[lindex [strip::find $PC c TB] 5 0] - $li_pad}]
    set y_h    [$snap [expr {max($nc_top + [r pc_diff_s] + $half_c, $nc_li + [r li_s] + $li_pad)}]]
    set y_frzb [$snap [expr {min($pc_bot - [r pc_pdiff_s] - $half_c, $pc_li - [r li_s] - $li_pad,
                                 $pc_bot - [r poly_endcap] - [r poly_s] - $pad_h)}]]
    set frzb_min [expr {max($y_h + [r li_w] / 2.0 + [r li_s] + $li_pad, $y_vin + [track_h] + [r m2_s])}]
    if {$y_frzb < $frzb_min - 1e-9} {
        error "domino_cell::draw: the tap's channel is too short for FREEZEB's row ($y_frzb < $frzb_min um)"
    }

    # n and p gates on one poly: H and OUT
    foreach net {H OUT} {
        draw::net $net
        poly_down [strip::find $NC g $net] $nc_top $pc_bot
    }

    # FREEZEB: Mc2n's gate up to its track
    set gC2n [strip::find $NC g FREEZEB]
    draw::net FREEZEB
    poly_down $gC2n $nc_top $y_frzb
    gate_to_track [lindex $gC2n 2] $y_frzb

    # H: both drains at the right end, the buffer's gates on H's row
    set cNCH [strip::find $NC c H]
    set cPCH [strip::find $PC c H]
    set xh  [lindex $cNCH 2]
    set xtg [lindex [strip::find $NC g H] 2]
    draw::net H
    draw::poly_contact $xtg $y_h
    draw::rect li [expr {$xh - $lih}] [lindex $cNCH 5 end] [expr {$xh + $lih}] [lindex $cPCH 5 0]
    draw::rect li [expr {$xtg - $lih}] [expr {$y_h - $lih}] [expr {$xh + $lih}] [expr {$y_h + $lih}]

    # ---- TB: met1 strap between the two TB contacts ----------------------------------------------
    # The strap is on met1 because li1 at TB's column would not clear H's gate contact.
    set cNCT [strip::find $NC c TB]
    set cPCT [strip::find $PC c TB]
    set tb_x [lindex $cNCT 2]
    set ytb0 [lindex $cNCT 5 end]
    set ytb1 [lindex $cPCT 5 0]
    draw::net TB
    draw::mcon $tb_x $ytb0 y
    draw::mcon $tb_x $ytb1 y
    set m1w [expr {[r mcon] / 2.0 + [r m1_enc_mcon]}]
    draw::rect m1 [expr {$tb_x - $m1w}] $ytb0 [expr {$tb_x + $m1w}] $ytb1

    # ---- VIN: mcon and via1 on Mn's source, met2 track -------------------------------------------
    draw::net VIN
    draw::mcon [lindex $cVIN 2] $y_vin y
    draw::via1 [lindex $cVIN 2] $y_vin x

    # ---- rails, taps, straps ---------------------------------------------------------------------
    draw::net VSS
    rail_and_tap vss psd psc 0 $rail_c $width $tap_h $li_rail_h
    foreach c [concat [contacts $NB VSS] [contacts $NC VSS]] {
        set xc [lindex $c 2]
        draw::rect li [expr {$xc - $lih}] $rail_c [expr {$xc + $lih}] [lindex $c 5 0]
    }
    draw::net VDD
    rail_and_tap vdd nsd nsc $vdd_lo $vdd_c $width $tap_h $li_rail_h
    foreach c [concat [contacts $PB VDD] [contacts $PC VDD]] {
        set xc [lindex $c 2]
        draw::rect li [expr {$xc - $lih}] [lindex $c 5 end] [expr {$xc + $lih}] $vdd_c
    }
    # Mpr's source joins Mp's on li1, clear of the PHIB contact above it.
    set cPAV [strip::find $PA c VDD]
    set yv [lindex $cPAV 5 end]
    draw::rect li [expr {[lindex $cPAV 2] - $lih}] [expr {$yv - $lih}] \
        [expr {[lindex [strip::find $PB c VDD] 2] + $lih}] [expr {$yv + $lih}]
    # n-well from the p devices to past the n-tap
    set nw_lo [expr {$p_top - max($wp, $wmin) - [r nwell_enc_pdiff]}]
    set nw_hi [expr {$vdd_c + $tap_h / 2.0 + [r nwell_enc_ntap]}]
    draw::net ""
    draw::rect nwell 0 $nw_lo $width $nw_hi

    # ---- met2 tracks, running through ------------------------------------------------------------
    set th [expr {[track_h] / 2.0}]
    foreach {net y} [list VIN $y_vin PRE $y_pre PHI $y_phi PHIB $y_phib FREEZE $y_frz FREEZEB $y_frzb] {
        draw::net $net
        draw::rect m2 0 [expr {$y - $th}] $width [expr {$y + $th}]
    }

    # ---- labels: ports on metal, G on li1 for probes ---------------------------------------------
    set lw [r m1_w]
    draw::text IN m1 0 [expr {$y_io - $m1h}] $lw [expr {$y_io + $m1h}] 1
    draw::text OUT m1 [expr {$width - $lw}] [expr {$y_io - $m1h}] $width [expr {$y_io + $m1h}] 1
    draw::text TB m1 [expr {$tb_x - $m1w}] $ytb0 [expr {$tb_x + $m1w}] $ytb1 1
    foreach {net y} [list VIN $y_vin PRE $y_pre PHI $y_phi PHIB $y_phib FREEZE $y_frz FREEZEB $y_frzb] {
        draw::text $net m2 0 [expr {$y - $th}] $lw [expr {$y + $th}] 1
    }
    draw::text VSS m1 0 0 $lw [r rail_w] 1
    draw::text VDD m1 0 $vdd_lo $lw $vdd_hi 1
    draw::text G li [expr {$xg0}] [expr {$y_bus - $lih}] [expr {$xg0 + [r li_w]}] [expr {$y_bus + $lih}] 0
    return [dict create width $width height $nw_hi labels $draw::labels shapes $draw::shapes regions $regions]
}

# every contacted item of a strip's RESULT on NET
proc domino_cell::contacts {result net} {
    set out {}
    foreach r $result {
        if {[lindex $r 0] eq "c" && [lindex $r 1] eq $net} { lappend out $r }
    }
    return $out
}

# a supply rail of met1 over li1 over a tap strip, with tap contacts and mcons along it
# The leaf drawn in this session and saved, so that a parent knows its size, shapes and port boxes
proc domino_cell::leaf {args} {
    load domino_cell -silent
    set leaf [draw {*}$args]
    save domino_cell
    return $leaf
}

# leaves placed in the edited cell at PLACES, pairs of instance name and x; an empty name keeps Magic's own
proc domino_cell::place {places} {
    foreach {name x} $places {
        draw::setbox $x 0 $x 0
        getcell domino_cell
        if {$name ne ""} { identify $name }
    }
    draw::reset
}

proc domino_cell::rail_and_tap {which dtype ctype y0 yc width tap_h li_h} {
    draw::rect m1 0 $y0 $width [expr {$y0 + [r rail_w]}]
    set inset [r nwell_enc_ntap]
    draw::rect $dtype $inset [expr {$yc - $tap_h / 2.0}] [expr {$width - $inset}] [expr {$yc + $tap_h / 2.0}]
    draw::rect li 0 [expr {$yc - $li_h / 2.0}] $width [expr {$yc + $li_h / 2.0}]
    # contacts at the licon pitch, kept one tap enclosure inside each cell edge
    set pitch [expr {[r licon] + [r licon_s] + [r licon]}]
    set x [expr {$inset + [r tap_enc_licon] + [r licon] / 2.0}]
    while {$x + [r licon] / 2.0 + [r tap_enc_licon] + $inset <= $width} {
        draw::cut $ctype $x $yc [r licon]
        draw::cut mcon $x $yc [r mcon]
        set x [expr {$x + $pitch}]
    }
}
