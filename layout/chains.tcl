# ----------------------------------------------------------------------------
# chains.tcl  Magic generator of the three chains and freeze driver
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] chain63.tcl]
source [file join [file dirname [info script]] freeze.tcl]

namespace eval chains {
    # rows from the bottom, with the instance and input names of each
    variable rows {
        P {instance XP input VINP taps TP}
        R {instance XR input VINR taps ""}
        N {instance XN input VINN taps TN}
    }

    # nets joined by a met2 column left of the chains, from the driver's side
    variable columns {FREEZE VDD VSS PHIB PHI PRE START}

    # The p-tap to n-well spacing is not one of the leaf's rules, so it is kept here.
    variable ptap_nwell_s 0.13   ;# diff/tap.11

    # spacings between a row's top and the next row's bottom, as {lower upper spacing}
    variable spacings [list \
        [list m1    m1    $::rules::m1_s] \
        [list m2    m2    $::rules::m2_s] \
        [list li    li    $::rules::li_s] \
        [list nsd   psd   $::rules::diff_s] \
        [list nwell psd   $ptap_nwell_s] \
        [list nwell ndiff $::rules::nwell_ndiff_s]]
}

proc chains::r {name} { return [set ::rules::$name] }

# least row pitch over SHAPES of one row, each {net layer x1 y1 x2 y2}, for SPACINGS
proc chains::row_pitch {shapes spacings} {
    set pitch 0.0
    foreach rule $spacings {
        lassign $rule lower upper s
        set top ""
        set bottom ""
        foreach shape $shapes {
            lassign $shape net layer x1 y1 x2 y2
            if {$layer eq $lower && ($top eq "" || $y2 > $top)} { set top $y2 }
            if {$layer eq $upper && ($bottom eq "" || $y1 < $bottom)} { set bottom $y1 }
        }
        if {$top ne "" && $bottom ne ""} { set pitch [expr {max($pitch, $top + $s - $bottom)}] }
    }
    return [draw::snap [expr {ceil($pitch / [r grid] - 1e-9) * [r grid]}]]
}

# half the size of a via1 as Magic draws it, and its end enclosure
proc chains::via_h {} { return [expr {[r via1] / 2.0 + [r via1_enc]}] }
proc chains::via_e {} { return [expr {[r via1] / 2.0 + [r via1_enc_end]}] }

# x of the columns, of the chains' left edge and of the turns from the tracks, for a driver WIDTH wide
# Returns {columns chain_x turn_x}, with columns as net -> x. The first column keeps met1 spacing from the
# driver for its vias' pads. The turns keep met2 spacing from the last column, and the chains start one
# via pad and one met1 spacing right of the turns.
proc chains::channel {width} {
    variable columns
    set pitch [expr {2 * [via_h] + [r m2_s]}]
    set x [expr {$width + [r m1_s] + [via_e]}]
    set xs {}
    foreach net $columns {
        dict set xs $net $x
        set x [expr {$x + $pitch}]
    }
    set last [dict get $xs [lindex $columns end]]
    set turn [expr {$last + [via_h] + [r m2_s] + [via_e]}]
    return [list $xs [draw::snap [expr {$turn + [via_e] + [r m1_s]}]] [draw::snap $turn]]
}

# via1 from a horizontal met1 wire to a vertical met2 wire at (x, y)
proc chains::turn {x y} {
    set h [via_h]
    set e [via_e]
    draw::cut via1 $x $y [expr {2 * $h}]
    draw::rect m1 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
    draw::rect m2 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
}

# a rectilinear wire of LAYER and width W through POINTS, {x y} each, square at the corners
proc chains::path {layer w points} {
    set h [expr {$w / 2.0}]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a xa ya
        lassign $b xb yb
        draw::rect $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] \
            [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
}

# centre of a label box's y, and the box moved by (dx, dy) as {layer x1 y1 x2 y2}
proc chains::mid {box} { return [expr {([lindex $box 2] + [lindex $box 4]) / 2.0}] }
proc chains::moved {box dx dy} {
    lassign $box layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc chains::draw {args} {
    variable rows
    variable columns
    variable spacings

    # The chain and the driver are drawn first, in this session, so that their sizes and ports are known.
    set chain [chain63::draw {*}$args]
    save chain63
    load freeze -silent
    set driver [freeze::draw {*}$args]
    save freeze
    load chains -silent
    draw::reset
    set cells $chain63::cells
    set ports [dict get $chain labels]
    set pins  [dict get $driver labels]
    set leaf  [dict get $chain leaf]

    # ---- placement -------------------------------------------------------------------------------
    # Rows are stacked without mirroring, the driver in the replica's row at the start end.
    set pitch [row_pitch [dict get $leaf shapes] $spacings]
    lassign [channel [dict get $driver width]] xs x0 x_turn
    set k 0
    foreach {row spec} $rows {
        dict set y $row [draw::snap [expr {$k * $pitch}]]
        draw::setbox $x0 [dict get $y $row] $x0 [dict get $y $row]
        getcell chain63
        identify [dict get $spec instance]
        incr k
    }
    set yR [dict get $y R]
    draw::setbox 0 $yR 0 $yR
    getcell freeze
    identify Xfrz

    # ---- driver pins in the channel's free band --------------------------------------------------
    # STOP and FREEZE leave the driver between the START and PHIB wires of the replica's row.
    set th [via_h]
    set e  [via_e]
    set y_io    [mid [dict get $ports START]]
    set y_phib  [mid [dict get $ports PHIB]]
    set y_stop  [mid [dict get $pins STOP]]
    set y_out   [mid [dict get $pins FREEZE]]
    set lane    [expr {$y_io + 2 * $th + [r m2_s]}]
    set band_lo [expr {$y_io + $th + [r m1_s] + $th}]
    set band_hi [expr {$y_phib - $th - [r m1_s] - $th}]
    foreach {name yp} [list STOP $y_stop FREEZE $y_out] {
        if {$yp < $band_lo - 1e-9 || $yp > $band_hi + 1e-9} {
            error "chains::draw: the driver's $name at y $yp um is outside the channel's free band\
                ($band_lo to $band_hi um)"
        }
    }
    if {$lane + $th + [r m2_s] > [lindex [dict get $ports VIN] 2] + 1e-9} {
        error "chains::draw: STOP's met2 lane at y $lane um does not clear the VIN track"
    }

    # ---- tracks to the turns, turns to the columns -----------------------------------------------
    set xl [expr {$x0 + [lindex [dict get $ports VDD] 1]}]
    foreach {row spec} $rows {
        set yr [dict get $y $row]
        foreach net {PHIB PHI PRE FREEZE} {
            set yt [expr {$yr + [mid [dict get $ports $net]]}]
            draw::net $net
            draw::rect m2 [expr {$x_turn - $e}] [expr {$yt - $th}] $xl [expr {$yt + $th}]
            draw::via1 $x_turn $yt x
            draw::rect m1 [dict get $xs $net] [expr {$yt - $th}] $x_turn [expr {$yt + $th}]
            turn [dict get $xs $net] $yt
            dict lappend joins $net $yt
        }

        # START from the junction of XD2 and X1
        set ys [expr {$yr + $y_io}]
        set xj [expr {$x0 + [lindex [dict get $ports START] 1]}]
        draw::net START
        draw::via1 $xj $ys x
        draw::rect m2 [expr {$x_turn - $e}] [expr {$ys - $th}] $xj [expr {$ys + $th}]
        draw::via1 $x_turn $ys x
        draw::rect m1 [dict get $xs START] [expr {$ys - $th}] $x_turn [expr {$ys + $th}]
        turn [dict get $xs START] $ys
        dict lappend joins START $ys

        # rails to their columns, and the replica's rails on to the driver
        foreach net {VDD VSS} {
            set box [dict get $ports $net]
            set left [expr {$row eq "R" ? [dict get $driver width] : [dict get $xs $net] - $e}]
            draw::net $net
            draw::rect m1 $left [expr {$yr + [lindex $box 2]}] [expr {$x0 + [lindex $box 1]}] \
                [expr {$yr + [lindex $box 4]}]
            turn [dict get $xs $net] [expr {$yr + [mid $box]}]
            dict lappend joins $net [expr {$yr + [mid $box]}]
        }
    }

    # ---- driver: FREEZE out to its column, STOP from the replica ---------------------------------
    set wd [dict get $driver width]
    set yf [expr {$yR + $y_out}]
    draw::net FREEZE
    draw::rect m1 $wd [expr {$yf - $th}] [dict get $xs FREEZE] [expr {$yf + $th}]
    turn [dict get $xs FREEZE] $yf
    dict lappend joins FREEZE $yf

    # STOP leaves the stop cell's OUT on met2, runs left in the lane above START's, and drops to met1
    # at the turns.
    set xm [expr {$x0 + [lindex [dict get $ports STOP] 3]}]
    set ym [expr {$yR + $y_io}]
    set yl [expr {$yR + $lane}]
    set yd [expr {$yR + $y_stop}]
    draw::net STOP
    turn $xm $ym
    path m2 [expr {2 * $th}] [list [list $xm $ym] [list $xm $yl] [list $x_turn $yl] [list $x_turn $yd]]
    turn $x_turn $yd
    draw::rect m1 $wd [expr {$yd - $th}] $x_turn [expr {$yd + $th}]

    # ---- columns ---------------------------------------------------------------------------------
    foreach net $columns {
        set ys [lsort -real [dict get $joins $net]]
        set xc [dict get $xs $net]
        draw::net $net
        draw::rect m2 [expr {$xc - $th}] [expr {[lindex $ys 0] - $e}] \
            [expr {$xc + $th}] [expr {[lindex $ys end] + $e}]
    }

    # ---- labels: ports on metal ------------------------------------------------------------------
    set yP [dict get $y P]
    draw::text START {*}[moved [lrange [dict get $ports START] 0 4] $x0 $yP] 1
    foreach {row spec} $rows {
        set yr [dict get $y $row]
        draw::text [dict get $spec input] {*}[moved [lrange [dict get $ports VIN] 0 4] $x0 $yr] 1
        set prefix [dict get $spec taps]
        if {$prefix eq ""} { continue }
        for {set k 1} {$k <= $cells} {incr k} {
            draw::text $prefix$k {*}[moved [lrange [dict get $ports T$k] 0 4] $x0 $yr] 1
        }
    }
    draw::text STOP {*}[moved [lrange [dict get $ports STOP] 0 4] $x0 $yR] 1
    draw::text CLK {*}[moved [lrange [dict get $pins CLK] 0 4] 0 $yR] 1
    draw::text FREEZE {*}[moved [lrange [dict get $pins FREEZE] 0 4] 0 $yR] 1
    foreach net {PHI PHIB PRE VDD VSS} {
        draw::text $net {*}[moved [lrange [dict get $ports $net] 0 4] $x0 $yP] 1
    }

    # FREEZE at the far end of each signal chain, where the benches time it
    lassign [dict get $ports FREEZE] layer - y1 - y2
    set xe [expr {$x0 + [dict get $chain width]}]
    foreach row {P N} {
        set yr [dict get $y $row]
        draw::text FREEZE $layer [expr {$xe - [r m2_w]}] [expr {$yr + $y1}] $xe [expr {$yr + $y2}] 1
    }
    set height [expr {[dict get $y N] + [dict get $chain height]}]
    return [dict create width [format %.3f $xe] height [format %.3f $height] labels $draw::labels]
}
