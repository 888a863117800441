# ----------------------------------------------------------------------------
# chain63.tcl  domino chain tiling and the 63-cell chain
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] domino_cell.tcl]

namespace eval chain {
    namespace import ::rules::r

    # dummies before cell 1 and after the last signal cell, inputs of XD1 and XD3 tied to VSS
    variable before {XD1 XD2}
    variable after  {XD3 XD4}
}

namespace eval chain63 {
    variable cells  63
    variable root   [file dirname [file dirname [file normalize [info script]]]]
}

# ---- tiling of a chain -----------------------------------------------------------------------------

# least gap between the last signal cell and XD3, the met1 spacing from that cell's OUT plus XD3's tie
proc chain::gap {} {
    return [draw::snap [expr {[r m1_s] + [r m1_w]}]]
}

# instance names of a chain of CELLS signal cells in order, left to right
proc chain::names {cells} {
    variable before
    variable after
    set names $before
    for {set k 1} {$k <= $cells} {incr k} { lappend names X$k }
    return [concat $names $after]
}

# x of every leaf of a chain of CELLS signal cells, name -> x, for a leaf of width PITCH
# XD1's tie to VSS takes one met1 width left of it, and the gap opens before XD3.
proc chain::places {cells pitch} {
    variable after
    set x [r m1_w]
    set places {}
    foreach name [names $cells] {
        if {$name eq [lindex $after 0]} { set x [expr {$x + [gap]}] }
        dict set places $name [draw::snap $x]
        set x [expr {$x + $pitch}]
    }
    return $places
}

# a leaf's label box moved to the leaf at X, as {layer x1 y1 x2 y2}
proc chain::moved {box x} {
    lassign $box layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2]
}

# A chain of CELLS signal cells and the dummies, tiled in the edited cell from the saved leaf LEAF (as
# domino_cell::leaf returns it). The ports are START, STOP at the OUT of the stop cell M, the taps
# PREFIX1 ... PREFIXn unless PREFIX is empty, and the leaf's shared nets. Returns {width height labels
# leaf places}.
proc chain::tile {cells m prefix leaf} {
    variable after
    if {![string is integer -strict $m] || $m < 1 || $m > $cells} {
        error "chain: the stop cell M '$m' is not a cell from 1 to $cells"
    }
    set pitch [dict get $leaf width]
    set ports [dict get $leaf labels]
    draw::reset

    # ---- leaves ----------------------------------------------------------------------------------
    # No leaf is mirrored, so that every cell of the chain has the same wiring.
    set places [places $cells $pitch]
    domino_cell::place $places

    # ---- gap before XD3 --------------------------------------------------------------------------
    # Shapes that run through the leaf continue across the gap, and so do the tap strips, which stop
    # one tap inset short of each leaf edge.
    set last [expr {[dict get $places X$cells] + $pitch}]
    set next [dict get $places [lindex $after 0]]
    set tol [expr {[r grid] / 2.0}]
    foreach shape [dict get $leaf shapes] {
        lassign $shape net layer x1 y1 x2 y2
        draw::net $net
        if {abs($x1) < $tol && abs($x2 - $pitch) < $tol} {
            draw::rect $layer $last $y1 $next $y2
        } elseif {$layer in {psd nsd}} {
            draw::rect $layer [expr {$last - ($pitch - $x2)}] $y1 [expr {$next + $x1}] $y2
        }
    }

    # ---- inputs of XD1 and XD3 tied to VSS -------------------------------------------------------
    # A met1 strap left of each leaf's edge runs from the VSS rail up to the IN metal.
    set in_top [lindex [dict get $ports IN] 4]
    set vss_bottom [lindex [dict get $ports VSS] 2]
    draw::net VSS
    foreach name [list XD1 [lindex $after 0]] {
        set x [dict get $places $name]
        draw::rect m1 [expr {$x - [r m1_w]}] $vss_bottom $x $in_top
    }

    # ---- labels: ports on metal ------------------------------------------------------------------
    draw::text START {*}[moved [lrange [dict get $ports IN] 0 4] [dict get $places X1]] 1
    if {$prefix ne ""} {
        for {set k 1} {$k <= $cells} {incr k} {
            draw::text $prefix$k {*}[moved [lrange [dict get $ports TB] 0 4] [dict get $places X$k]] 1
        }
    }
    draw::text STOP {*}[moved [lrange [dict get $ports OUT] 0 4] [dict get $places X$m]] 1
    dict for {net box} $ports {
        if {[lindex $box 5] && $net ni {IN OUT TB}} {
            draw::text $net {*}[moved [lrange $box 0 4] [dict get $places XD1]] 1
        }
    }
    set width [format %.3f [expr {[dict get $places [lindex $after end]] + $pitch}]]
    return [dict create width $width height [dict get $leaf height] labels $draw::labels leaf $leaf \
                places $places]
}

# ---- chain63 ---------------------------------------------------------------------------------------

# the stop cell M, refused unless a signal cell with a successor
proc chain63::stop_cell {m} {
    variable cells
    if {![string is integer -strict $m] || $m < 1 || $m >= $cells} {
        error "chain63: the stop cell M '$m' is not a cell from 1 to [expr {$cells - 1}]"
    }
    return $m
}

# chain63 in its own cell from the saved leaf LEAF
proc chain63::tiled {leaf} {
    variable cells
    variable root
    set m [stop_cell [dict get [::boxrip::params::read $root domino code] m]]
    load chain63 -silent
    return [chain::tile $cells $m T $leaf]
}

proc chain63::draw {args} {
    # The leaf is drawn first, in this session, so that its size, shapes and port boxes are known.
    return [tiled [domino_cell::leaf {*}$args]]
}
