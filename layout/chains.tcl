# ----------------------------------------------------------------------------
# chains.tcl  Magic generator of the three chains and freeze driver
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] chain63.tcl]
source [file join [file dirname [info script]] replica.tcl]
source [file join [file dirname [info script]] freeze.tcl]

namespace eval chains {
    namespace import ::rules::r

    # rows from the bottom, with the instance, cell, input and tap names of each and whether it is mirrored
    # N is mirrored, so that P and N both turn their VDD side to the middle row, which holds the replica
    # and the driver. Each signal chain then has the same neighbour on the same side, and none on the other.
    variable rows {
        P {instance XP cell chain63 input VINP taps TP mirrored 0}
        R {instance XR cell replica input VINR taps ""  mirrored 0}
        N {instance XN cell chain63 input VINN taps TN mirrored 1}
    }

    # nets joined by a met2 column left of the chains, from the driver's side
    variable columns {FREEZE FREEZEB VDD VSS PHIB PHI PRE START}

    # driver outputs that reach the axis between P and N on a met2 jog beside the driver, from its side
    variable jogs {FREEZEB FREEZE}

    # the leaf's met2 tracks that run to the columns
    variable tracks {PHIB PHI PRE FREEZE FREEZEB}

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

# Bottom of each row, row -> y, for rows PITCH apart, cells HEIGHT tall whose VDD rail's top is at VDD_TOP
# N, mirrored, faces the middle row's VDD rail across the gap that P's VDD rail keeps to its VSS rail.
proc chains::bases {pitch height vdd_top} {
    return [dict create P 0.0 R $pitch N [draw::snap [expr {2 * $pitch - $height + $vdd_top}]]]
}

# the axis between P and N, which the mirrored N makes their line of symmetry, for BASES and HEIGHT
proc chains::axis {bases height} {
    return [expr {([dict get $bases P] + [dict get $bases N] + $height) / 2.0}]
}

# a row's y for a cell's own Y
proc chains::at {base height mirrored y} {
    return [expr {$mirrored ? $base + $height - $y : $base + $y}]
}

# a cell's label box placed in a row at (X, BASE), as {layer x1 y1 x2 y2}
proc chains::placed {box x base height mirrored} {
    lassign $box layer x1 y1 x2 y2
    set a [at $base $height $mirrored $y1]
    set b [at $base $height $mirrored $y2]
    return [list $layer [expr {$x1 + $x}] [expr {min($a, $b)}] [expr {$x2 + $x}] [expr {max($a, $b)}]]
}

# half the width and half the length of a via1 pad as Magic draws it, the length with the end enclosure
proc chains::via_half_width {}  { return [expr {[r via1] / 2.0 + [r via1_enc]}] }
proc chains::via_half_length {} { return [expr {[r via1] / 2.0 + [r via1_enc_end]}] }

# x of the columns, of the chains' left edge, of the turns from the tracks and of the jogs, for a driver
# WIDTH wide
# Returns {columns chain_x turn_x jogs}, with columns and jogs as net -> x. The first jog keeps met1 spacing
# from the driver for its vias' pads, and the columns follow the jogs at one pitch. The turns keep met2
# spacing from the last column, and the chains start one via pad and one met1 spacing right of the turns.
proc chains::channel {width} {
    variable columns
    variable jogs
    set pitch [expr {2 * [via_half_width] + [r m2_s]}]
    set x [expr {$width + [r m1_s] + [via_half_length]}]
    set jog_x {}
    foreach net $jogs {
        dict set jog_x $net $x
        set x [expr {$x + $pitch}]
    }
    set column_x {}
    foreach net $columns {
        dict set column_x $net $x
        set x [expr {$x + $pitch}]
    }
    set last [dict get $column_x [lindex $columns end]]
    set turn [expr {$last + [via_half_width] + [r m2_s] + [via_half_length]}]
    return [list $column_x [draw::snap [expr {$turn + [via_half_length] + [r m1_s]}]] [draw::snap $turn] $jog_x]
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

# centre of a label box's y
proc chains::mid {box} { return [expr {([lindex $box 2] + [lindex $box 4]) / 2.0}] }

# Met1 wires of the channel, each {net x1 y1 x2 y2}, of different nets that overlap in x must keep met1
# spacing in y; the first pair that does not is an error naming both.
proc chains::check_legs {legs} {
    foreach a $legs {
        lassign $a net_a ax1 ay1 ax2 ay2
        foreach b $legs {
            lassign $b net_b bx1 by1 bx2 by2
            if {$net_a eq $net_b || $ax1 >= $bx2 || $bx1 >= $ax2} { continue }
            if {$by1 < $ay2 + [r m1_s] - 1e-9 && $ay1 < $by2 + [r m1_s] - 1e-9} {
                error "chains::draw: the channel's met1 wires of $net_a (y $ay1 to $ay2 um) and $net_b\
                    (y $by1 to $by2 um) are closer than the met1 spacing"
            }
        }
    }
}

# a met1 leg from X1 to X2 at Y, a via pad wide, drawn and returned as {net x1 y1 x2 y2}
proc chains::leg {net x1 x2 y} {
    set h [via_half_width]
    draw::net $net
    draw::rect m1 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    return [list $net $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]]
}

proc chains::draw {args} {
    variable rows
    variable columns
    variable tracks
    variable spacings

    # The leaf, both chains and the driver are drawn first, in this session, so that their sizes and
    # ports are known.
    set leaf [domino_cell::leaf {*}$args]
    set cell(chain63) [chain63::tiled $leaf]
    save chain63
    set cell(replica) [replica::tiled $leaf]
    save replica
    load freeze -silent
    set driver [freeze::draw {*}$args]
    save freeze
    load chains -silent
    draw::reset
    set cells   $chain63::cells
    set pins    [dict get $driver labels]
    set height  [dict get $leaf height]
    set ports   [dict get $leaf labels]
    foreach pin {STOP CLK FREEZE FREEZEB} {
        if {![dict exists $pins $pin]} { error "chains::draw: the freeze driver has no $pin pin" }
    }

    # ---- placement -------------------------------------------------------------------------------
    # The driver sits in the replica's row at the start end, left of the columns.
    set pitch [row_pitch [dict get $leaf shapes] $spacings]
    set base  [bases $pitch $height [lindex [dict get $ports VDD] 4]]
    set driver_width [dict get $driver width]
    lassign [channel $driver_width] column_x chain_x turn_x jog_x
    foreach {row spec} $rows {
        set y [dict get $base $row]
        draw::setbox $chain_x $y $chain_x $y
        getcell [dict get $spec cell] {*}[expr {[dict get $spec mirrored] ? "v" : ""}]
        identify [dict get $spec instance]
    }
    set replica_y [dict get $base R]
    draw::setbox 0 $replica_y 0 $replica_y
    getcell freeze
    identify Xfrz

    set half_width  [via_half_width]
    set half_length [via_half_length]
    set legs {}
    set turns {}

    # ---- tracks to the turns, turns to the columns -----------------------------------------------
    foreach {row spec} $rows {
        set y0 [dict get $base $row]
        set mirrored [dict get $spec mirrored]
        set labels [dict get $cell([dict get $spec cell]) labels]
        foreach net $tracks {
            set box [placed [dict get $labels $net] $chain_x $y0 $height $mirrored]
            set track_y [mid $box]
            draw::net $net
            draw::rect m2 [expr {$turn_x - $half_length}] [expr {$track_y - $half_width}] \
                [lindex $box 1] [expr {$track_y + $half_width}]
            draw::via1 $turn_x $track_y x
            lappend legs [leg $net [expr {[dict get $column_x $net] - $half_length}] \
                              [expr {$turn_x + $half_length}] $track_y]
            turn [dict get $column_x $net] $track_y
            dict lappend joins $net $track_y
            lappend turns $net $track_y
        }

        # START from the junction of XD2 and X1
        set box [placed [dict get $labels START] $chain_x $y0 $height $mirrored]
        set junction_y [mid $box]
        set junction_x [lindex $box 1]
        draw::net START
        draw::via1 $junction_x $junction_y x
        draw::rect m2 [expr {$turn_x - $half_length}] [expr {$junction_y - $half_width}] \
            $junction_x [expr {$junction_y + $half_width}]
        draw::via1 $turn_x $junction_y x
        lappend legs [leg START [expr {[dict get $column_x START] - $half_length}] \
                          [expr {$turn_x + $half_length}] $junction_y]
        turn [dict get $column_x START] $junction_y
        dict lappend joins START $junction_y
        lappend turns START $junction_y

        # rails to their columns, and the replica's rails on to the driver
        foreach net {VDD VSS} {
            set box [placed [dict get $labels $net] $chain_x $y0 $height $mirrored]
            set left [expr {$row eq "R" ? $driver_width : [dict get $column_x $net] - $half_length}]
            draw::net $net
            draw::rect m1 $left [lindex $box 2] [lindex $box 1] [lindex $box 4]
            lappend legs [list $net $left [lindex $box 2] [lindex $box 1] [lindex $box 4]]
            turn [dict get $column_x $net] [mid $box]
            dict lappend joins $net [mid $box]
        }
    }

    # ---- driver: FREEZE and FREEZEB to their columns at the axis, STOP from the replica -----------
    # Both outputs join their columns at the axis between P and N, so that each reaches P's and N's
    # tracks over one length. Each leaves its pin on met1 and rises or falls to the axis on its own met2
    # jog. FREEZEB crosses FREEZE's column at the axis on met1, beneath FREEZE, which reaches its column
    # on met2.
    set axis [axis $base $height]
    foreach net {FREEZEB FREEZE} layer {m1 m2} {
        set pin_y [expr {$replica_y + [mid [dict get $pins $net]]}]
        set x [dict get $jog_x $net]
        set column [dict get $column_x $net]
        lappend legs [leg $net $driver_width [expr {$x + $half_length}] $pin_y]
        turn $x $pin_y
        draw::net $net
        path m2 [expr {2 * $half_width}] [list [list $x $pin_y] [list $x $axis]]
        if {$layer eq "m1"} {
            turn $x $axis
            lappend legs [leg $net [expr {$x - $half_length}] [expr {$column + $half_length}] $axis]
            turn $column $axis
        } else {
            draw::rect m2 $x [expr {$axis - $half_width}] $column [expr {$axis + $half_width}]
        }
        dict lappend joins $net $axis
    }

    # STOP leaves the stop cell's OUT on met2 just inside that cell, runs left in a lane between START's
    # track and VIN's, and drops to met1 at the turns.
    set start_y    [mid [dict get $ports IN]]
    set lane       [expr {$start_y + 2 * $half_width + [r m2_s]}]
    set vin_bottom [lindex [dict get $ports VIN] 2]
    if {$lane + $half_width + [r m2_s] > $vin_bottom + 1e-9} {
        error "chains::draw: STOP's met2 lane at y $lane um does not clear the VIN track"
    }
    set stop_box   [dict get $cell(replica) labels STOP]
    set stop_out_x [expr {$chain_x + [lindex $stop_box 3] - $half_length}]
    set stop_out_y [expr {$replica_y + $start_y}]
    set lane_y     [expr {$replica_y + $lane}]
    set drop_y     [expr {$replica_y + [mid [dict get $pins STOP]]}]
    # The drop at the turns passes no other turn between the lane and the driver's STOP.
    foreach {net y} $turns {
        if {$y > min($lane_y, $drop_y) - 2 * $half_width - [r m2_s] + 1e-9 &&
            $y < max($lane_y, $drop_y) + 2 * $half_width + [r m2_s] - 1e-9} {
            error "chains::draw: STOP's drop from y $lane_y to $drop_y um meets $net's turn at y $y um"
        }
    }
    draw::net STOP
    turn $stop_out_x $stop_out_y
    path m2 [expr {2 * $half_width}] [list [list $stop_out_x $stop_out_y] [list $stop_out_x $lane_y] \
        [list $turn_x $lane_y] [list $turn_x $drop_y]]
    turn $turn_x $drop_y
    lappend legs [leg STOP $driver_width $turn_x $drop_y]
    check_legs $legs

    # ---- columns ---------------------------------------------------------------------------------
    foreach net $columns {
        set joined [lsort -real [dict get $joins $net]]
        set x [dict get $column_x $net]
        draw::net $net
        draw::rect m2 [expr {$x - $half_width}] [expr {[lindex $joined 0] - $half_length}] \
            [expr {$x + $half_width}] [expr {[lindex $joined end] + $half_length}]
    }

    # ---- labels: ports on metal ------------------------------------------------------------------
    # The shared inputs are labelled on their columns at the axis between P and N, as far from either.
    foreach net {START PHI PHIB PRE VDD VSS} {
        set x [dict get $column_x $net]
        draw::text $net m2 [expr {$x - $half_width}] [expr {$axis - $half_width}] \
            [expr {$x + $half_width}] [expr {$axis + $half_width}] 1
    }
    foreach {row spec} $rows {
        set y0 [dict get $base $row]
        set mirrored [dict get $spec mirrored]
        set labels [dict get $cell([dict get $spec cell]) labels]
        draw::text [dict get $spec input] {*}[placed [dict get $labels VIN] $chain_x $y0 $height $mirrored] 1
        set prefix [dict get $spec taps]
        if {$prefix eq ""} { continue }
        for {set k 1} {$k <= $cells} {incr k} {
            draw::text $prefix$k {*}[placed [dict get $labels T$k] $chain_x $y0 $height $mirrored] 1
        }
    }
    draw::text STOP {*}[placed $stop_box $chain_x $replica_y $height 0] 1
    draw::text CLK {*}[placed [dict get $pins CLK] 0 $replica_y $height 0] 1

    # FREEZE and FREEZEB at the far end of each signal chain, where the benches time them
    set labels [dict get $cell(chain63) labels]
    set end_x [expr {$chain_x + [dict get $cell(chain63) width]}]
    foreach row {P N} {
        set mirrored [dict get $rows $row mirrored]
        foreach net {FREEZE FREEZEB} {
            lassign [placed [dict get $labels $net] 0 [dict get $base $row] $height $mirrored] layer - y1 - y2
            draw::text $net $layer [expr {$end_x - [r m2_w]}] $y1 $end_x $y2 1
        }
    }
    set top [expr {[dict get $base N] + $height}]
    return [dict create width [format %.3f $end_x] height [format %.3f $top] labels $draw::labels]
}
