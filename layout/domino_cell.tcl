# ----------------------------------------------------------------------------
# domino_cell.tcl  Magic generator of the domino cell
# ----------------------------------------------------------------------------
namespace eval domino_cell {
    # device sizes (um), as design/params/domino.tcl names them
    variable sizes {wn wp wmin l lp}
}

proc domino_cell::r {name} { return [set ::rules::$name] }

# least centre distance from a gate to an li1 strap that runs past that gate's contact pad
proc domino_cell::strap_clear {} {
    return [expr {[r li_w] / 2.0 + [r li_s] + [r li_w] / 2.0}]
}

# length of a contacted region between two gates whose contacts lie on the strap's side
proc domino_cell::strap_len {l} {
    return [expr {2 * ([strap_clear] - $l / 2.0)}]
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

# one vertical poly from a gate's diffusion edge to a contact row
proc domino_cell::poly_down {gate ybot ytop} {
    lassign $gate kind net xc x1 x2
    draw::rect poly $x1 $ybot $x2 $ytop
}

proc domino_cell::draw {args} {
    variable sizes
    if {[llength $args] % 2} { error "domino_cell::draw: sizes come as name value pairs ($sizes)" }
    foreach {k v} $args {
        if {$k ni $sizes} { error "domino_cell::draw: unknown size '$k'; sizes are $sizes" }
        if {![string is double -strict $v] || $v <= 0} { error "domino_cell::draw: size $k = '$v' is not a positive number (um)" }
    }
    foreach k $sizes {
        if {![dict exists $args $k]} { error "domino_cell::draw: no size $k; sizes are $sizes (design/params/domino.tcl)" }
        set $k [dict get $args $k]
    }
    set snap draw::snap
    draw::reset
    set half_c [expr {[r licon] / 2.0}]
    set pad_h  [expr {$half_c + [r poly_enc_licon_end]}]   ;# half height of a gate contact pad
    set tap_h  [expr {[r licon] + 2 * [r diff_enc_licon_end]}]
    set end    [strip::end_len]
    set strap  [strap_len $l]

    # ---- x: strips, left to right ----------------------------------------------------------------
    set xL [expr {max([r diff_s] / 2.0, [r nwell_enc_pdiff])}]
    set pa_items [list {c G} {g G} {n ND} {g PHIB} [list c VDD $strap] {g FREEZE} {c FS}]   ;# Mdio, Mpr, Mfrz
    set pb_items [list {c FS} {g G} {c OUT}]                                               ;# Mp
    set pc_items [list {c VDD} {g OUT} {c TB}]                                             ;# Minvp
    set na_items [list {c VIN} {g IN} {c G}]                                               ;# Mn
    set nb_items [list {c G} {g PRE} [list c VSS $strap] {g PHI} {c OUT}]                  ;# Mpre, Mrst
    set nc_items [list {c VSS} {g OUT} {c TB}]                                             ;# Minvn

    # p strip positions
    set xPA $xL
    set xPB [expr {$xPA + [strip::length $pa_items $l] + [r diff_s]}]
    set xPC [expr {$xPB + [strip::length $pb_items $lp] + [r diff_s]}]

    # n strip positions
    # NB ends where PB ends to put both OUT contacts in one column.
    set xNB [expr {$xPB + [strip::length $pb_items $lp] - [strip::length $nb_items $l]}]
    set xNC $xPC
    set xNA [expr {$xNB - [r diff_s] - [strip::length $na_items $l]}]
    if {$xNA < $xL} { error "domino_cell::draw: n row does not fit (NA at $xNA um)" }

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

    # n row, G and OUT channel, p row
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

    # cell width, with the OUT descent one li1 strap clearance right of the TB column
    set tb_x  [lindex [strip::find $NC c TB] 2]
    set x_od  [expr {$tb_x + [strap_clear]}]
    set width [$snap [expr {$x_od + [r li_w] / 2.0 + [r li_s] / 2.0}]]

    # ---- gates onto their contact rows -----------------------------------------------------------
    set gIN   [strip::find $NA g IN]
    set gPRE  [strip::find $NB g PRE]
    set gPHI  [strip::find $NB g PHI]
    set gPHIB [strip::find $PA g PHIB]
    set gFRZ  [strip::find $PA g FREEZE]
    draw::net PRE
    poly_down $gPRE $y_pre $y_nb
    gate_to_track [lindex $gPRE 2] $y_pre
    draw::net PHI
    poly_down $gPHI $y_phi $y_nb
    gate_to_track [lindex $gPHI 2] $y_phi
    draw::net PHIB
    poly_down $gPHIB [expr {$p_top}] $y_phib
    gate_to_track [lindex $gPHIB 2] $y_phib
    draw::net FREEZE
    poly_down $gFRZ  [expr {$p_top}] $y_frz
    gate_to_track [lindex $gFRZ 2] $y_frz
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
    # Mp's gate contact pad abuts its gate on the FS side, clear of its OUT column.
    set pad_hx [expr {[r licon] / 2.0 + [r poly_enc_licon]}]
    set xmpc [expr {[lindex $gMP 3] - $pad_hx}]
    poly_down $gMP $y_bus [expr {$p_top - $wp}]
    draw::rect poly $xmpc [expr {$y_bus - [r poly_w] / 2.0}] [lindex $gMP 4] [expr {$y_bus + [r poly_w] / 2.0}]
    draw::poly_contact $xmpc $y_bus
    set lih [expr {[r li_w] / 2.0}]
    # The buses are as tall as a gate contact's li1 pad, so pads and links merge without notches.
    set bush [expr {[r licon] / 2.0 + [r li_enc_licon_end]}]
    set xg0 [expr {[lindex $cPAG 2] - $lih}]
    draw::rect li $xg0 [expr {$y_bus - $bush}] [expr {$xmpc + $lih}] [expr {$y_bus + $bush}]
    # G links to the p row and the n row
    draw::rect li $xg0 $y_bus [expr {$xg0 + [r li_w]}] [expr {$p_top - $wmin / 2.0}]
    foreach c [list $cNAG $cNBG] {
        set xc [lindex $c 2]
        draw::rect li [expr {$xc - $lih}] [lindex $c 5 end] [expr {$xc + $lih}] $y_bus
    }

    # ---- channel: OUT bus, inverter gate, OUT to the right edge ----------------------------------
    set cNBO [strip::find $NB c OUT]
    set cPBO [strip::find $PB c OUT]
    set gINVn [strip::find $NC g OUT]
    set xo [lindex $cNBO 2]
    draw::net OUT
    draw::rect li [expr {$xo - $lih}] [lindex $cNBO 5 end] [expr {$xo + $lih}] [lindex $cPBO 5 0]
    # The inverter's gate is one poly from the n device to the p device, its contact jogged under
    # the VSS/VDD column.
    set xinv [expr {[lindex $gINVn 3] - $pad_hx}]
    draw::rect poly [lindex $gINVn 3] [expr {$y_nb + $wmin}] [lindex $gINVn 4] [expr {$p_top - $wmin}]
    draw::rect poly $xinv [expr {$y_bus - [r poly_w] / 2.0}] [lindex $gINVn 4] [expr {$y_bus + [r poly_w] / 2.0}]
    draw::poly_contact $xinv $y_bus
    draw::rect li [expr {$xo - $lih}] [expr {$y_bus - $bush}] [expr {$x_od + $lih}] [expr {$y_bus + $bush}]
    # OUT descends on li1 right of the TB column and leaves on met1 in the IO row, at IN's height,
    # so that cells abut.
    draw::rect li [expr {$x_od - $lih}] [expr {$y_io - $lih}] [expr {$x_od + $lih}] [expr {$y_bus + $lih}]
    draw::mcon $x_od $y_io x
    set m1len [expr {max($width - $x_od, [m1_len_for_area [expr {2 * $m1h}]])}]
    draw::rect m1 [$snap [expr {$width - $m1len}]] [expr {$y_io - $m1h}] $width [expr {$y_io + $m1h}]

    # ---- TB: met1 strap between the two TB contacts ----------------------------------------------
    set cNCT [strip::find $NC c TB]
    set cPCT [strip::find $PC c TB]
    set ytb0 [lindex $cNCT 5 end]
    set ytb1 [lindex $cPCT 5 0]
    draw::net TB
    draw::mcon $tb_x $ytb0 y
    draw::mcon $tb_x $ytb1 y
    set m1w [expr {[r mcon] / 2.0 + [r m1_enc_mcon]}]
    draw::rect m1 [expr {$tb_x - $m1w}] $ytb0 [expr {$tb_x + $m1w}] $ytb1

    # ---- FS: li1 bridge between PA and PB --------------------------------------------------------
    set cPAF [strip::find $PA c FS]
    set cPBF [strip::find $PB c FS]
    set yfs [lindex $cPAF 5 0]
    draw::net FS
    draw::rect li [lindex $cPAF 2] [expr {$yfs - $lih}] [lindex $cPBF 2] [expr {$yfs + $lih}]

    # ---- VIN: mcon and via1 on Mn's source, met2 track -------------------------------------------
    set cVIN [strip::find $NA c VIN]
    set y_vin [lindex $cVIN 5 end]
    draw::net VIN
    draw::mcon [lindex $cVIN 2] $y_vin y
    draw::via1 [lindex $cVIN 2] $y_vin x

    # ---- rails, taps, straps ---------------------------------------------------------------------
    draw::net VSS
    rail_and_tap vss psd psc 0 $rail_c $width $tap_h $li_rail_h
    foreach c [list [strip::find $NB c VSS] [strip::find $NC c VSS]] {
        set xc [lindex $c 2]
        draw::rect li [expr {$xc - $lih}] $rail_c [expr {$xc + $lih}] [lindex $c 5 0]
    }
    draw::net VDD
    rail_and_tap vdd nsd nsc $vdd_lo $vdd_c $width $tap_h $li_rail_h
    foreach c [list [strip::find $PA c VDD] [strip::find $PC c VDD]] {
        set xc [lindex $c 2]
        draw::rect li [expr {$xc - $lih}] [lindex $c 5 end] [expr {$xc + $lih}] $vdd_c
    }
    # n-well from the p devices to past the n-tap
    set nw_lo [expr {$p_top - max($wp, $wmin) - [r nwell_enc_pdiff]}]
    set nw_hi [expr {$vdd_c + $tap_h / 2.0 + [r nwell_enc_ntap]}]
    draw::net ""
    draw::rect nwell 0 $nw_lo $width $nw_hi

    # ---- met2 tracks, running through ------------------------------------------------------------
    set th [expr {[track_h] / 2.0}]
    foreach {net y} [list VIN $y_vin PRE $y_pre PHI $y_phi PHIB $y_phib FREEZE $y_frz] {
        draw::net $net
        draw::rect m2 0 [expr {$y - $th}] $width [expr {$y + $th}]
    }

    # ---- labels: ports on metal, G on li1 for probes ---------------------------------------------
    set lw [r m1_w]
    draw::text IN m1 0 [expr {$y_io - $m1h}] $lw [expr {$y_io + $m1h}] 1
    draw::text OUT m1 [expr {$width - $lw}] [expr {$y_io - $m1h}] $width [expr {$y_io + $m1h}] 1
    draw::text TB m1 [expr {$tb_x - $m1w}] $ytb0 [expr {$tb_x + $m1w}] $ytb1 1
    foreach {net y} [list VIN $y_vin PRE $y_pre PHI $y_phi PHIB $y_phib FREEZE $y_frz] {
        draw::text $net m2 0 [expr {$y - $th}] $lw [expr {$y + $th}] 1
    }
    draw::text VSS m1 0 0 $lw [r rail_w] 1
    draw::text VDD m1 0 $vdd_lo $lw $vdd_hi 1
    draw::text G li [expr {$xg0}] [expr {$y_bus - $lih}] [expr {$xg0 + [r li_w]}] [expr {$y_bus + $lih}] 0
    return [dict create width $width height $nw_hi labels $draw::labels shapes $draw::shapes regions $regions]
}

# a supply rail of met1 over li1 over a tap strip, with tap contacts and mcons along it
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
