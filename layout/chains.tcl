# ----------------------------------------------------------------------------
# chains.tcl  Magic generator of the three chains and freeze driver
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] chain63.tcl]
source [file join [file dirname [info script]] freeze.tcl]

namespace eval chains {
    namespace import ::rules::r

    # rows from the bottom, with the instance and input names of each
    variable rows {
        P {instance XP input VINP taps TP}
        R {instance XR input VINR taps ""}
        N {instance XN input VINN taps TN}
    }

    # nets joined by a met2 column left of the chains, from the driver's side
    variable columns {FREEZE VDD VSS PHIB PHI PRE START}

    # spacings between a row's top and the next row's bottom, as {lower upper spacing}
    variable spacings [list \
        [list m1    m1    $::rules::m1_s] \
        [list m2    m2    $::rules::m2_s] \
        [list li    li    $::rules::li_s] \
        [list nsd   psd   $::rules::diff_s] \
        [list nwell psd   $::rules::ptap_nwell_s] \
        [list nwell ndiff $::rules::nwell_ndiff_s]]
}

# least row pitch over SHAPES of one row, each {net layer x1 y1 x2 y2}, for SPACINGS
proc chains::row_pitch {shapes spacings} {
    set pitch 0.0
    foreach rule $spacings {
        lassign $rule lower upper spacing
        set top ""
        set bottom ""
        foreach shape $shapes {
            lassign $shape net layer x1 y1 x2 y2
            if {$layer eq $lower && ($top eq "" || $y2 > $top)} { set top $y2 }
            if {$layer eq $upper && ($bottom eq "" || $y1 < $bottom)} { set bottom $y1 }
        }
        if {$top ne "" && $bottom ne ""} { set pitch [expr {max($pitch, $top + $spacing - $bottom)}] }
    }
    return [draw::snap [expr {ceil($pitch / [r grid] - 1e-9) * [r grid]}]]
}

# half the width and half the length of a via1 pad as Magic draws it, the length with the end enclosure
proc chains::via_half_width {}  { return [expr {[r via1] / 2.0 + [r via1_enc]}] }
proc chains::via_half_length {} { return [expr {[r via1] / 2.0 + [r via1_enc_end]}] }

# x of the columns, of the chains' left edge and of the turns from the tracks, for a driver WIDTH wide
# Returns {columns chain_x turn_x}, with columns as net -> x. The first column keeps met1 spacing from the
# driver for its vias' pads. The turns keep met2 spacing from the last column, and the chains start one
# via pad and one met1 spacing right of the turns.
proc chains::channel {width} {
    variable columns
    set pitch [expr {2 * [via_half_width] + [r m2_s]}]
    set x [expr {$width + [r m1_s] + [via_half_length]}]
    set column_x {}
    foreach net $columns {
        dict set column_x $net $x
        set x [expr {$x + $pitch}]
    }
    set last [dict get $column_x [lindex $columns end]]
    set turn [expr {$last + [via_half_width] + [r m2_s] + [via_half_length]}]
    return [list $column_x [draw::snap [expr {$turn + [via_half_length] + [r m1_s]}]] [draw::snap $turn]]
}

# via1 from a horizontal met1 wire to a vertical met2 wire at (x, y)
proc chains::turn {x y} {
    set half_width  [via_half_width]
    set half_length [via_half_length]
    draw::cut via1 $x $y [expr {2 * $half_width}]
    draw::rect m1 [expr {$x - $half_length}] [expr {$y - $half_width}] \
        [expr {$x + $half_length}] [expr {$y + $half_width}]
    draw::rect m2 [expr {$x - $half_width}] [expr {$y - $half_length}] \
        [expr {$x + $half_width}] [expr {$y + $half_length}]
}

# a rectilinear wire of LAYER and WIDTH through POINTS, {x y} each, square at the corners
proc chains::path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a xa ya
        lassign $b xb yb
        draw::rect $layer [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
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
    lassign [channel [dict get $driver width]] column_x chain_x turn_x
    set k 0
    foreach {row spec} $rows {
        dict set row_y $row [draw::snap [expr {$k * $pitch}]]
        draw::setbox $chain_x [dict get $row_y $row] $chain_x [dict get $row_y $row]
        getcell chain63
        identify [dict get $spec instance]
        incr k
    }
    set replica_y [dict get $row_y R]
    draw::setbox 0 $replica_y 0 $replica_y
    getcell freeze
    identify Xfrz

    # ---- driver pins in the channel's free band --------------------------------------------------
    # STOP and FREEZE leave the driver between the START and PHIB wires of the replica's row.
    set half_width  [via_half_width]
    set half_length [via_half_length]
    set start_y     [mid [dict get $ports START]]
    set phib_y      [mid [dict get $ports PHIB]]
    set stop_y      [mid [dict get $pins STOP]]
    set freeze_y    [mid [dict get $pins FREEZE]]
    set lane        [expr {$start_y + 2 * $half_width + [r m2_s]}]
    set band_low    [expr {$start_y + $half_width + [r m1_s] + $half_width}]
    set band_high   [expr {$phib_y - $half_width - [r m1_s] - $half_width}]
    foreach {name pin_y} [list STOP $stop_y FREEZE $freeze_y] {
        if {$pin_y < $band_low - 1e-9 || $pin_y > $band_high + 1e-9} {
            error "chains::draw: the driver's $name at y $pin_y um is outside the channel's free band\
                ($band_low to $band_high um)"
        }
    }
    if {$lane + $half_width + [r m2_s] > [lindex [dict get $ports VIN] 2] + 1e-9} {
        error "chains::draw: STOP's met2 lane at y $lane um does not clear the VIN track"
    }

    # ---- tracks to the turns, turns to the columns -----------------------------------------------
    set track_x [expr {$chain_x + [lindex [dict get $ports VDD] 1]}]
    foreach {row spec} $rows {
        set base [dict get $row_y $row]
        foreach net {PHIB PHI PRE FREEZE} {
            set track_y [expr {$base + [mid [dict get $ports $net]]}]
            draw::net $net
            draw::rect m2 [expr {$turn_x - $half_length}] [expr {$track_y - $half_width}] \
                $track_x [expr {$track_y + $half_width}]
            draw::via1 $turn_x $track_y x
            draw::rect m1 [dict get $column_x $net] [expr {$track_y - $half_width}] \
                $turn_x [expr {$track_y + $half_width}]
            turn [dict get $column_x $net] $track_y
            dict lappend joins $net $track_y
        }

        # START from the junction of XD2 and X1
        set junction_y [expr {$base + $start_y}]
        set junction_x [expr {$chain_x + [lindex [dict get $ports START] 1]}]
        draw::net START
        draw::via1 $junction_x $junction_y x
        draw::rect m2 [expr {$turn_x - $half_length}] [expr {$junction_y - $half_width}] \
            $junction_x [expr {$junction_y + $half_width}]
        draw::via1 $turn_x $junction_y x
        draw::rect m1 [dict get $column_x START] [expr {$junction_y - $half_width}] \
            $turn_x [expr {$junction_y + $half_width}]
        turn [dict get $column_x START] $junction_y
        dict lappend joins START $junction_y

        # rails to their columns, and the replica's rails on to the driver
        foreach net {VDD VSS} {
            set box [dict get $ports $net]
            set left [expr {$row eq "R" ? [dict get $driver width] : [dict get $column_x $net] - $half_length}]
            draw::net $net
            draw::rect m1 $left [expr {$base + [lindex $box 2]}] [expr {$chain_x + [lindex $box 1]}] \
                [expr {$base + [lindex $box 4]}]
            turn [dict get $column_x $net] [expr {$base + [mid $box]}]
            dict lappend joins $net [expr {$base + [mid $box]}]
        }
    }

    # ---- driver: FREEZE out to its column, STOP from the replica ---------------------------------
    set driver_width [dict get $driver width]
    set out_y [expr {$replica_y + $freeze_y}]
    draw::net FREEZE
    draw::rect m1 $driver_width [expr {$out_y - $half_width}] [dict get $column_x FREEZE] \
        [expr {$out_y + $half_width}]
    turn [dict get $column_x FREEZE] $out_y
    dict lappend joins FREEZE $out_y

    # STOP leaves the stop cell's OUT on met2, runs left in the lane above START's, and drops to met1
    # at the turns.
    set stop_out_x [expr {$chain_x + [lindex [dict get $ports STOP] 3]}]
    set stop_out_y [expr {$replica_y + $start_y}]
    set lane_y     [expr {$replica_y + $lane}]
    set drop_y     [expr {$replica_y + $stop_y}]
    draw::net STOP
    turn $stop_out_x $stop_out_y
    path m2 [expr {2 * $half_width}] [list [list $stop_out_x $stop_out_y] [list $stop_out_x $lane_y] \
        [list $turn_x $lane_y] [list $turn_x $drop_y]]
    turn $turn_x $drop_y
    draw::rect m1 $driver_width [expr {$drop_y - $half_width}] $turn_x [expr {$drop_y + $half_width}]

    # ---- columns ---------------------------------------------------------------------------------
    foreach net $columns {
        set joined [lsort -real [dict get $joins $net]]
        set x [dict get $column_x $net]
        draw::net $net
        draw::rect m2 [expr {$x - $half_width}] [expr {[lindex $joined 0] - $half_length}] \
            [expr {$x + $half_width}] [expr {[lindex $joined end] + $half_length}]
    }

    # ---- labels: ports on metal ------------------------------------------------------------------
    set bottom_y [dict get $row_y P]
    draw::text START {*}[moved [lrange [dict get $ports START] 0 4] $chain_x $bottom_y] 1
    foreach {row spec} $rows {
        set base [dict get $row_y $row]
        draw::text [dict get $spec input] {*}[moved [lrange [dict get $ports VIN] 0 4] $chain_x $base] 1
        set prefix [dict get $spec taps]
        if {$prefix eq ""} { continue }
        for {set k 1} {$k <= $cells} {incr k} {
            draw::text $prefix$k {*}[moved [lrange [dict get $ports T$k] 0 4] $chain_x $base] 1
        }
    }
    draw::text STOP {*}[moved [lrange [dict get $ports STOP] 0 4] $chain_x $replica_y] 1
    draw::text CLK {*}[moved [lrange [dict get $pins CLK] 0 4] 0 $replica_y] 1
    draw::text FREEZE {*}[moved [lrange [dict get $pins FREEZE] 0 4] 0 $replica_y] 1
    foreach net {PHI PHIB PRE VDD VSS} {
        draw::text $net {*}[moved [lrange [dict get $ports $net] 0 4] $chain_x $bottom_y] 1
    }

    # FREEZE at the far end of each signal chain, where the benches time it
    lassign [dict get $ports FREEZE] layer - y1 - y2
    set end_x [expr {$chain_x + [dict get $chain width]}]
    foreach row {P N} {
        set base [dict get $row_y $row]
        draw::text FREEZE $layer [expr {$end_x - [r m2_w]}] [expr {$base + $y1}] $end_x [expr {$base + $y2}] 1
    }
    set height [expr {[dict get $row_y N] + [dict get $chain height]}]
    return [dict create width [format %.3f $end_x] height [format %.3f $height] labels $draw::labels]
}
