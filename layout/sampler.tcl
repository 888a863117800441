# ----------------------------------------------------------------------------
# sampler.tcl  Magic generator of the input sampler
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] domino_cell.tcl]
source [file join [file dirname [info script]] bootsw.tcl]

namespace eval sampler {
    namespace import ::rules::r
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # capacitors left to right: name, held node, side (um)
    variable caps {
        Csp  INP   31.5
        Cra  INRA  22.3
        Crb  INRB  22.3
        Csn  INN   31.5
    }

    # switches under the capacitors: name, input, held node, cell
    # The replica's halves of Cs_r take bootsw_r, whose Msw is scaled to their capacitance.
    variable switches {
        XSp   VINP  INP   bootsw
        XSra  VINP  INRA  bootsw_r
        XSrb  VINN  INRB  bootsw_r
        XSn   VINN  INN   bootsw
    }

    # Ms shorts INRA to INRB: two strips of two 5 um fingers each, one strip starting on each net, so that
    # both nets carry the same junctions.
    variable short_finger 5.0

    # One dummy a leaf of the replica chain, its M cells and end_dummies, stands for the chain's own Mn
    # sources on INRB.
    variable end_dummies  4
    variable dummy_row    11

    # INRB's met2 comb between VSS lines. Its lines and their length are set so that INRB's extracted
    # wiring exceeds INRA's by the 16.8 fF of the replica's VIN wiring (16.78 fF with c parasitics).
    variable comb_lines   4
    variable comb_len     10.45
}

# ---- shapes -------------------------------------------------------------------------------------

# via1, via2 and via3 stacked at (x, y) from met1 or met2 (FROM) to met2, met3 or met4 (TO), with pads
proc sampler::stack {x y from to} {
    set levels {m1 m2 m3 m4}
    set i [lsearch $levels $from]
    set j [lsearch $levels $to]
    if {$i < 0 || $j <= $i} { error "sampler::stack: no via stack from $from to $to" }
    for {set k $i} {$k < $j} {incr k} {
        switch -- [lindex $levels $k] {
            m1 { draw::via1 $x $y x }
            m2 {
                set h [expr {[r via2] / 2.0}]
                draw::cut via2 $x $y [r via2]
                set e [expr {$h + [r via2_enc_end]}]
                draw::rect m2 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
                set e3 [expr {max($h + [r m3_enc_via2], sqrt([r m3_area]) / 2.0)}]
                draw::rect m3 [expr {$x - $e3}] [expr {$y - $e3}] [expr {$x + $e3}] [expr {$y + $e3}]
            }
            m3 {
                set h [expr {[r via3] / 2.0}]
                draw::cut via3 $x $y [r via3]
                set e [expr {max($h + [r via3_enc_end], sqrt([r m3_area]) / 2.0)}]
                draw::rect m3 [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
                set e4 [expr {max($h + [r m4_enc_via3], sqrt([r m4_area]) / 2.0)}]
                draw::rect m4 [expr {$x - $e4}] [expr {$y - $e4}] [expr {$x + $e4}] [expr {$y + $e4}]
            }
        }
    }
}

# a wire of LAYER and width W from (x1, y1) to (x2, y2), horizontal or vertical, ends grown by W / 2
proc sampler::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    draw::rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# one MIM capacitor of side S with its lower left capm corner at (x, y): capm, its via3 field and met4 plate
# The bottom plate is the met3 sheet that the caller draws under every capacitor.
proc sampler::mim {x y s} {
    draw::rect mimcap $x $y [expr {$x + $s}] [expr {$y + $s}]
    set e [r capm_enc_via3]
    draw::rect mimcc [expr {$x + $e}] [expr {$y + $e}] [expr {$x + $s - $e}] [expr {$y + $s - $e}]
    set m [expr {$e - [r m4_enc_via3]}]
    draw::rect m4 [expr {$x + $m}] [expr {$y + $m}] [expr {$x + $s - $m}] [expr {$y + $s - $m}]
}

# the closed p-tap ring whose tap runs along the rectangle X1 Y1 X2 Y2 (tap centre lines), with licon and
# mcon at the licon pitch along every side, li1 and a met1 ring over it
proc sampler::ring {x1 y1 x2 y2} {
    set t [expr {[r ring_tap] / 2.0}]
    set l [expr {[r ring_li] / 2.0}]
    set m [expr {[r ring_m1] / 2.0}]
    # The tap runs past the corners along x, so that the corner contacts have the tap's end enclosure.
    set over [expr {[r tap_enc_licon] + [r licon] / 2.0 - $t}]
    foreach {layer h} [list psd $t li $l m1 $m] {
        set e [expr {$layer eq "psd" ? $h + $over : $h}]
        draw::rect $layer [expr {$x1 - $e}] [expr {$y1 - $h}] [expr {$x2 + $e}] [expr {$y1 + $h}]
        draw::rect $layer [expr {$x1 - $e}] [expr {$y2 - $h}] [expr {$x2 + $e}] [expr {$y2 + $h}]
        draw::rect $layer [expr {$x1 - $h}] [expr {$y1 + $h}] [expr {$x1 + $h}] [expr {$y2 - $h}]
        draw::rect $layer [expr {$x2 - $h}] [expr {$y1 + $h}] [expr {$x2 + $h}] [expr {$y2 - $h}]
    }
    # contacts from corner to corner on each side, spread evenly at no more than the ring pitch
    set pitch [r ring_pitch]
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set len [expr {hypot($bx - $ax, $by - $ay)}]
        set n [expr {int(ceil($len / $pitch - 1e-9))}]
        for {set k 0} {$k <= $n} {incr k} {
            set cx [draw::snap [expr {$ax + ($bx - $ax) * $k / double($n)}]]
            set cy [draw::snap [expr {$ay + ($by - $ay) * $k / double($n)}]]
            draw::cut psc $cx $cy [r licon]
            draw::cut mcon $cx $cy [r mcon]
        }
    }
}

# a supply rail of met1 over li1 over a tap of DTYPE with contacts CTYPE, from X1 to X2 with its bottom at Y
proc sampler::rail {dtype ctype x1 x2 y} {
    set yc [expr {$y + [r rail_w] / 2.0}]
    set tap_h [expr {[r licon] + 2 * [r diff_enc_licon_end]}]
    set li_h [expr {[r licon] + 2 * [r li_enc_licon_end]}]
    draw::rect m1 $x1 $y $x2 [expr {$y + [r rail_w]}]
    set inset [r nwell_enc_ntap]
    draw::rect $dtype [expr {$x1 + $inset}] [expr {$yc - $tap_h / 2.0}] [expr {$x2 - $inset}] [expr {$yc + $tap_h / 2.0}]
    draw::rect li $x1 [expr {$yc - $li_h / 2.0}] $x2 [expr {$yc + $li_h / 2.0}]
    set pitch [expr {2 * [r licon] + [r licon_s]}]
    set x [expr {$x1 + $inset + [r tap_enc_licon] + [r licon] / 2.0}]
    while {$x + [r licon] / 2.0 + [r tap_enc_licon] + $inset <= $x2} {
        draw::cut $ctype $x $yc [r licon]
        draw::cut mcon $x $yc [r mcon]
        set x [expr {$x + $pitch}]
    }
}

# ---- the switch cell ----------------------------------------------------------------------------

# switch cell CELL drawn and saved in this session from the boot sizes BOOT; returns its width, height and
# port boxes in its own frame
proc sampler::switch_cell {cell boot} {
    load $cell -silent
    set info [bootsw::draw {*}$boot]
    save $cell
    set ports {}
    foreach net {VIN VOUT CK CKB VDD VSS} {
        if {![dict exists $info labels $net]} { error "sampler: $cell has no port $net" }
        dict set ports $net [lrange [dict get $info labels $net] 0 4]
    }
    return [dict create name $cell width [dict get $info width] height [dict get $info height] ports $ports]
}

# a port box of the switch as {layer x1 y1 x2 y2}, refused unless it touches the edge SIDE (left or right)
proc sampler::edge_port {sw net side} {
    set box [dict get $sw ports $net]
    lassign $box layer x1 y1 x2 y2
    set tol [expr {[r grid] / 2.0}]
    set at [expr {$side eq "left" ? abs($x1) < $tol : abs($x2 - [dict get $sw width]) < $tol}]
    if {!$at} { error "sampler: [dict get $sw name]'s $net port does not reach its $side edge ($box)" }
    return $box
}

# ---- the cell -----------------------------------------------------------------------------------

proc sampler::draw {args} {
    variable caps
    variable switches
    variable short_finger
    variable end_dummies
    variable dummy_row
    variable comb_lines
    variable comb_len
    # The dummies take the leaf's Mn size and the replica's length from design/params/domino.tcl; the
    # switches take the boot sizes, bootsw_r those of the replica's set.
    variable root
    set leaf [::boxrip::params::read $root domino]
    set wn [dict get $leaf wn]
    set l  [dict get $leaf l]
    set dummies [expr {[dict get [::boxrip::params::read $root domino code] m] + $end_dummies}]
    set snap draw::snap

    set cells [dict create bootsw [switch_cell bootsw $args] bootsw_r [switch_cell bootsw_r [::boxrip::boot::read_replica $root]]]
    set swH 0.0
    dict for {cell info} $cells { set swH [expr {max($swH, [dict get $info height])}] }
    foreach {name in out cell} $switches { dict set sw $name [dict get $cells $cell] }
    load sampler -silent
    draw::reset

    set lih [expr {[r li_w] / 2.0}]
    set m1h [expr {[r mcon] / 2.0 + [r m1_enc_mcon]}]
    set m2w [domino_cell::track_h]
    set m3w [r m3_w]
    set m4w [r lead_w]

    # ---- x: capacitors, switches under them ------------------------------------------------------
    # Each switch sits under its capacitor, its input column in the channel to its left and its held
    # node's column to its right.
    set x_ring [r ring_m1]
    set x [expr {$x_ring + [r ring_m1] / 2.0 + [r ring_cap_s]}]
    set capx {}
    foreach {name net s} $caps {
        dict set capx $name $x
        set x [expr {$x + $s + [r cap_s]}]
    }
    set x_ring2 [expr {$x - [r cap_s] + [r ring_cap_s] + [r ring_m1] / 2.0}]
    set width [$snap [expr {$x_ring2 + [r ring_m1]}]]
    set swx {}
    foreach {name in out cell} $switches {cname cnet s} $caps {
        dict set swx $name [$snap [expr {[dict get $capx $cname] + ($s - [dict get $sw $name width]) / 2.0}]]
    }
    set col [r column_off]
    set reach [expr {$col + 2 * [r column_pitch] + [r m3_w]}]
    foreach {name x} $swx {
        set swW [dict get $sw $name width]
        if {$x - $reach < $x_ring + [r ring_m1] || $x + $swW + $reach > $x_ring2 - [r ring_m1]} {
            error "sampler: switch $name ([format %.2f $swW] um wide) and its columns do not fit inside the ring"
        }
    }

    # ---- y: dummies and comb, short switch, buses, switches, leads, ring -------------------------
    set dummy_pitch [r dummy_row_pitch]
    set rows [expr {int(ceil($dummies / double($dummy_row)))}]
    set comb_h [expr {$comb_lines * 2 * ($m2w + [r m2_s])}]
    set y_short [$snap [expr {max($rows * $dummy_pitch, $comb_h) + [r block_s]}]]
    set short_h [expr {$short_finger + 2 * [r short_margin]}]
    set y_bus [$snap [expr {$y_short + $short_h + [r block_s] + 2 * [r bus_pitch]}]]
    set bus_y [dict create VINP $y_bus VINN $y_bus SAMP [expr {$y_bus - [r bus_pitch]}] \
                   SAMPB [expr {$y_bus - 2 * [r bus_pitch]}]]
    set y_row [$snap [expr {$y_bus + [r block_s]}]]
    set y_lead [$snap [expr {$y_row + $swH + [r block_s]}]]
    set y_sheet [$snap [expr {$y_lead + [r capm_m3_s] + [r block_s]}]]
    set y_cap [expr {$y_sheet + [r ring_m1] / 2.0 + [r ring_cap_s]}]
    set s_max 0.0
    foreach {name net s} $caps { set s_max [expr {max($s_max, $s)}] }
    set y_ring2 [$snap [expr {$y_cap + $s_max + [r ring_cap_s] + [r ring_m1] / 2.0}]]
    set height [$snap [expr {$y_ring2 + [r ring_m1] / 2.0}]]

    # ---- guard ring and the capacitors' bottom plate ---------------------------------------------
    draw::net VSS
    # The ring also holds the switches, whose C_b are MIM capacitors as well.
    set y_ring [$snap [expr {$y_row - [r block_s] / 2.0}]]
    ring $x_ring $y_ring $x_ring2 $y_ring2
    draw::rect m3 $x_ring [expr {$y_sheet - [r ring_m1] / 2.0}] $x_ring2 [expr {$y_ring2 + [r ring_m1] / 2.0}]
    # bottom plate onto the ring's met1 on the left and right sides
    set n [expr {int(floor(($y_ring2 - $y_sheet) / [r plate_via_pitch]))}]
    for {set k 1} {$k < $n} {incr k} {
        set y [expr {$y_sheet + $k * ($y_ring2 - $y_sheet) / double($n)}]
        foreach xv [list $x_ring $x_ring2] {
            draw::via1 $xv $y x
            stack $xv $y m2 m3
        }
    }

    # ---- capacitors and their leads to the held nodes --------------------------------------------
    set y_cap0 [$snap $y_cap]
    foreach {name net s} $caps {name2 in out cell} $switches {
        draw::net $net
        set xc [dict get $capx $name]
        mim $xc $y_cap0 $s
        # met4 lead from the plate's bottom edge down to the held node's column
        set xo [$snap [expr {[dict get $swx $name2] - $col}]]
        wire m4 $m4w $xo $y_lead $xo [expr {$y_cap0 + [r capm_enc_via3]}]
        if {$xo > $xc + $s - [r capm_enc_via3] - $m4w / 2.0} { error "sampler: $name's lead misses its plate" }
        stack $xo $y_lead m3 m4
    }

    # ---- switches ---------------------------------------------------------------------------------
    foreach {name in out cell} $switches {
        draw::setbox [dict get $swx $name] $y_row [dict get $swx $name] $y_row
        getcell $cell child 0 0
        identify $name
    }
    draw::reset
    draw::net ""

    # Supply rails bridged from switch to switch; a switch's rails run across its whole width. Msw's
    # finger sets a switch's n row, so the VDD rails of bootsw and bootsw_r lie a grid step or two apart,
    # and each bridge takes the band that both rails cover.
    set names [dict keys $swx]
    foreach net {VDD VSS} {
        draw::net $net
        for {set k 1} {$k < [llength $names]} {incr k} {
            set a [lindex $names [expr {$k - 1}]]
            set b [lindex $names $k]
            lassign [edge_port [dict get $sw $a] $net left] layer a1 a2 a3 a4
            lassign [edge_port [dict get $sw $b] $net left] - b1 b2 b3 b4
            set y1 [expr {max($a2, $b2)}]
            set y2 [expr {min($a4, $b4)}]
            if {$y2 - $y1 < [r m1_w] - 1e-9} {
                error "sampler: the $net rails of $a and $b share no band of met1 width ($a2 to $a4 against $b2 to $b4 um)"
            }
            set xa [expr {[dict get $swx $a] + [dict get $sw $a width]}]
            set xb [dict get $swx $b]
            draw::rect $layer $xa [expr {$y_row + $y1}] $xb [expr {$y_row + $y2}]
            if {$k == 1} { dict set bridge $net [list $layer $xa $y1] }
        }
    }

    # Every other port leaves its edge on a stub of its own layer to a met3 column, the nearest column
    # first, and the column runs up to a lead or down to a bus.
    set buses {}
    foreach {name in out cell} $switches {
        set x0 [dict get $swx $name]
        set swW [dict get $sw $name width]
        set next {left 0 right 0}
        foreach {port net} [list VOUT $out VIN $in CK SAMP CKB SAMPB] {
            lassign [dict get $sw $name ports $port] layer x1 y1 x2 y2
            set side [expr {abs($x1) < [r grid] / 2.0 ? "left" : "right"}]
            edge_port [dict get $sw $name] $port $side
            set k [dict get $next $side]
            dict incr next $side
            set off [expr {$col + $k * [r column_pitch]}]
            set y [expr {$y_row + ($y1 + $y2) / 2.0}]
            draw::net $net
            if {$side eq "left"} {
                set xc [$snap [expr {$x0 - $off}]]
                draw::rect $layer [expr {$xc - [r mcon] / 2.0}] [expr {$y_row + $y1}] $x0 [expr {$y_row + $y2}]
            } else {
                set xc [$snap [expr {$x0 + $swW + $off}]]
                draw::rect $layer [expr {$x0 + $swW}] [expr {$y_row + $y1}] [expr {$xc + [r mcon] / 2.0}] [expr {$y_row + $y2}]
            }
            stack $xc $y $layer m3
            dict set column $name $port $xc
            dict set column $name ${port}_y $y
            if {$port eq "VOUT"} {
                wire m3 $m3w $xc $y $xc $y_lead
                continue
            }
            set yb [dict get $bus_y $net]
            wire m3 $m3w $xc $yb $xc $y
            stack $xc $yb m2 m3
            dict lappend buses $net $xc
        }
    }

    # buses on met2 under the switches
    dict for {net xs} $buses {
        set yb [dict get $bus_y $net]
        draw::net $net
        wire m2 $m2w [tcl::mathfunc::min {*}$xs] $yb [tcl::mathfunc::max {*}$xs] $yb
        # the label halfway to the next column, off the via
        set xa [expr {[tcl::mathfunc::min {*}$xs] + [r column_pitch] / 2.0}]
        draw::text $net m2 [expr {$xa - $m2w / 2.0}] [expr {$yb - $m2w / 2.0}] \
            [expr {$xa + $m2w / 2.0}] [expr {$yb + $m2w / 2.0}] 1
    }

    # ---- short switch Ms ----------------------------------------------------------------------------
    # Two strips side by side, A B A and B A B, midway between the INRA and INRB columns.
    set x_a [dict get $column XSra VOUT]
    set x_b [dict get $column XSrb VOUT]
    set items_a [list {c INRA} {g SHRT} {c INRB} {g SHRT} {c INRA}]
    set items_b [list {c INRB} {g SHRT} {c INRA} {g SHRT} {c INRB}]
    set len [strip::length $items_a $l]
    set xs [$snap [expr {($x_a + $x_b) / 2.0 - $len - [r diff_s] / 2.0}]]
    set ys [expr {$y_short + [r short_margin]}]
    set top [expr {$ys + $short_finger}]
    set SA [strip::draw ndiff ndc $xs $ys $short_finger $l $items_a]
    set SB [strip::draw ndiff ndc [expr {$xs + $len + [r diff_s]}] $ys $short_finger $l $items_b]
    set x_lo $xs
    set x_hi [expr {$xs + 2 * $len + [r diff_s]}]
    # gates up to a poly bar, INRA's contacts up to a met1 line above it, INRB's down to one below
    set y_bar [$snap [expr {$top + [r poly_endcap] + [r poly_s]}]]
    set y_up  [$snap [expr {$y_bar + [r short_line_s]}]]
    set y_dn  [$snap [expr {$ys - [r short_line_s]}]]
    set hc [expr {[r mcon] / 2.0}]
    foreach strip [list $SA $SB] {
        foreach item $strip {
            lassign $item kind net xc x1 x2 ys_c
            switch -- $kind$net {
                cINRA {
                    draw::net INRA
                    draw::rect li [expr {$xc - $lih}] [lindex $ys_c 0] [expr {$xc + $lih}] [expr {$y_up + $hc}]
                    draw::mcon $xc $y_up x
                }
                cINRB {
                    draw::net INRB
                    draw::rect li [expr {$xc - $lih}] [expr {$y_dn - $hc}] [expr {$xc + $lih}] [lindex $ys_c end]
                    draw::mcon $xc $y_dn x
                }
                gSHRT {
                    draw::net SHRT
                    draw::rect poly $x1 $top $x2 [expr {$y_bar + [r poly_w] / 2.0}]
                }
            }
        }
    }
    draw::net INRA
    wire m1 [expr {2 * [r m1_enc_mcon] + [r mcon]}] $x_a $y_up $x_hi $y_up
    stack $x_a $y_up m1 m3
    wire m3 $m3w $x_a $y_up $x_a [dict get $column XSra VOUT_y]
    draw::net INRB
    wire m1 [expr {2 * [r m1_enc_mcon] + [r mcon]}] $x_lo $y_dn $x_b $y_dn
    stack $x_b $y_dn m1 m3
    wire m3 $m3w $x_b $y_dn $x_b [dict get $column XSrb VOUT_y]
    # SHRT: one contact at the bar's left end, onto met1
    set x_pc [expr {$xs - [r short_margin]}]
    set g_last [strip::find $SB g SHRT 1]
    draw::net SHRT
    draw::rect poly $x_pc [expr {$y_bar - [r poly_w] / 2.0}] [lindex $g_last 4] [expr {$y_bar + [r poly_w] / 2.0}]
    draw::poly_contact $x_pc $y_bar
    draw::mcon $x_pc $y_bar x
    set m1_len [domino_cell::m1_len_for_area [expr {2 * $m1h}]]
    draw::rect m1 [expr {$x_pc - $m1_len}] [expr {$y_bar - $m1h}] $x_pc [expr {$y_bar + $m1h}]
    draw::text SHRT m1 [expr {$x_pc - $m1h}] [expr {$y_bar - $m1h}] [expr {$x_pc + $m1h}] [expr {$y_bar + $m1h}] 1

    # ---- dummies on INRB: off nfets, one leaf's Mn source each ------------------------------------
    # Each is the leaf's Mn strip with its gate and drain on VSS: the source region has the leaf's length,
    # width and contacts, and INRB's met2 track runs over the top contacts as VIN's does in the leaf.
    set items [list {c INRB} {g VSS} {c VSS}]
    set dlen [strip::length $items $l]
    set dpitch [expr {$dlen + [r diff_s]}]
    set x_sp [$snap [expr {$x_b + $col}]]
    set x_d0 [$snap [expr {$x_b - $dummy_row * $dpitch}]]
    set tracks {}
    for {set row 0} {$row < $rows} {incr row} {
        set yr [expr {$row * $dummy_pitch}]
        set y0 [$snap [expr {$yr + [r rail_w] + [r dummy_lift]}]]
        set ytrack ""
        for {set k 0} {$k < $dummy_row} {incr k} {
            if {$row * $dummy_row + $k >= $dummies} { break }
            set xd [expr {$x_d0 + $k * $dpitch + [r diff_s] / 2.0}]
            set D [strip::draw ndiff ndc $xd $y0 $wn $l $items]
            set g [strip::find $D g VSS]
            set cv [strip::find $D c VSS]
            set cs [strip::find $D c INRB]
            # gate and drain down to the rail
            draw::net VSS
            set y_pc [expr {$y0 - [r pc_diff_s] - [r licon] / 2.0}]
            draw::rect poly [lindex $g 3] $y_pc [lindex $g 4] $y0
            draw::poly_contact [lindex $g 2] $y_pc
            draw::rect li [expr {[lindex $g 2] - $lih}] [expr {$yr + [r rail_w] / 2.0}] \
                [expr {[lindex $cv 2] + $lih}] [expr {$y_pc + [r licon] / 2.0 + [r li_enc_licon_end]}]
            draw::rect li [expr {[lindex $cv 2] - $lih}] [expr {$yr + [r rail_w] / 2.0}] \
                [expr {[lindex $cv 2] + $lih}] [lindex $cv 5 0]
            # source up to the track
            draw::net INRB
            set ytrack [lindex $cs 5 end]
            draw::mcon [lindex $cs 2] $ytrack y
            draw::via1 [lindex $cs 2] $ytrack x
        }
        draw::net INRB
        draw::rect m2 $x_d0 [expr {$ytrack - $m2w / 2.0}] $x_sp [expr {$ytrack + $m2w / 2.0}]
        lappend tracks $ytrack
    }
    # tracks onto the INRB column, which comes down from the short switch
    draw::net INRB
    wire m3 $m3w $x_b [lindex $tracks 0] $x_b $y_dn
    foreach yt $tracks { stack $x_b $yt m2 m3 }

    # ---- INRB's comb: met2 lines between VSS lines, from a spine on the tracks' ends ----------------
    set cpitch [expr {2 * ($m2w + [r m2_s])}]
    set x_c1 [expr {$x_sp + $comb_len}]
    set x_vs [expr {$x_c1 + [r m2_s] + $m2w / 2.0}]
    set y_c0 [expr {$m2w / 2.0}]
    set y_cn [expr {$y_c0 + ($comb_lines - 1) * $cpitch}]
    draw::net INRB
    wire m2 $m2w $x_sp [expr {min($y_c0, [lindex $tracks 0])}] $x_sp [expr {max($y_cn, [lindex $tracks end])}]
    for {set k 0} {$k < $comb_lines} {incr k} {
        set yk [expr {$y_c0 + $k * $cpitch}]
        draw::net INRB
        draw::rect m2 $x_sp [expr {$yk - $m2w / 2.0}] $x_c1 [expr {$yk + $m2w / 2.0}]
        draw::net VSS
        set yv [expr {$yk + $cpitch / 2.0}]
        draw::rect m2 [expr {$x_sp + $m2w / 2.0 + [r m2_s]}] [expr {$yv - $m2w / 2.0}] $x_vs [expr {$yv + $m2w / 2.0}]
    }
    draw::net VSS
    wire m2 $m2w $x_vs [expr {$y_c0 + $cpitch / 2.0}] $x_vs [expr {$y_cn + $cpitch / 2.0}]

    # ---- VSS: a met2 strap on the left joins every rail and the ring --------------------------------
    # The dummies' rails run on to the comb's VSS spine, the short switch's tap rail to past its strips.
    draw::net VSS
    set x_vss $x_ring
    set x_rail [expr {$x_ring - [r ring_m1] / 2.0}]
    wire m2 $m2w $x_vss 0 $x_vss $y_ring
    for {set row 0} {$row < $rows} {incr row} {
        set yr [expr {$row * $dummy_pitch}]
        rail psd psc $x_rail [expr {$x_vs + $m2w}] $yr
        set yc [expr {$yr + [r rail_w] / 2.0}]
        draw::via1 $x_vss $yc x
        if {$yc > $y_c0 + $cpitch / 2.0 && $yc < $y_cn + $cpitch / 2.0} { draw::via1 $x_vs $yc y }
    }
    set y_tap [expr {$y_short - [r rail_w] / 2.0}]
    rail psd psc $x_rail [expr {$x_hi + [r short_margin]}] $y_tap
    draw::via1 $x_vss $y_short x
    lassign [edge_port [dict get $sw XSp] VSS left] layer x1 y1 x2 y2
    draw::rect $layer $x_rail [expr {$y_row + $y1}] [dict get $swx XSp] [expr {$y_row + $y2}]
    draw::via1 $x_vss [expr {$y_row + ($y1 + $y2) / 2.0}] x
    draw::via1 $x_vss $y_ring x
    draw::text VSS m1 [expr {$x_ring - [r ring_m1] / 2.0}] [expr {$y_ring - [r ring_m1] / 2.0}] \
        [expr {$x_ring + [r ring_m1] / 2.0}] [expr {$y_ring + [r ring_m1] / 2.0}] 1

    # ---- labels: ports on metal ----------------------------------------------------------------------
    foreach {name in out cell} $switches {
        set xo [dict get $column $name VOUT]
        set yo [dict get $column $name VOUT_y]
        draw::text $out m3 [expr {$xo - $m3w / 2.0}] [expr {$yo - $m3w / 2.0}] [expr {$xo + $m3w / 2.0}] \
            [expr {$yo + $m3w / 2.0}] 1
    }
    # VDD on the first bridge, right of XSp
    lassign [dict get $bridge VDD] layer xa y1
    draw::text VDD $layer $xa [expr {$y_row + $y1}] [expr {$xa + [r m1_w]}] [expr {$y_row + $y1 + [r m1_w]}] 1
    return [dict create width $width height $height labels $draw::labels]
}
