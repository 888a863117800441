# domino_row3.tcl: three domino_cell abutted in the one orientation the chain uses (no mirror), as the
# tiling test that chain63 will build on (schematic: design/domino_row3.spice). Cell k's OUT meets cell
# k+1's IN at the shared edge; rails, the n-well and the met2 tracks run through.
source [file join [file dirname [info script]] domino_cell.tcl]

namespace eval domino_row3 {
    variable count 3
}

proc domino_row3::draw {args} {
    variable count
    # the leaf first, in this session, so that its size and port boxes are known; ARGS are its sizes
    load domino_cell -silent
    set leaf [domino_cell::draw {*}$args]
    save domino_cell
    set pitch [dict get $leaf width]
    set ports [dict get $leaf labels]
    load domino_row3 -silent
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$k * $pitch}]
        draw::setbox $x 0 $x 0
        getcell domino_cell
    }
    draw::reset
    # top-cell labels: the chain's IN on the first cell, OUT on the last, the taps of every cell,
    # and the through-running nets once
    set last [expr {($count - 1) * $pitch}]
    foreach {name spec} $ports {
        lassign $spec layer x1 y1 x2 y2 isport
        if {!$isport} { continue }
        switch -- $name {
            OUT { draw::text OUT $layer [expr {$x1 + $last}] $y1 [expr {$x2 + $last}] $y2 1 }
            TB {
                for {set k 0} {$k < $count} {incr k} {
                    set dx [expr {$k * $pitch}]
                    draw::text TB[expr {$k + 1}] $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2 1
                }
            }
            default { draw::text $name $layer $x1 $y1 $x2 $y2 1 }
        }
    }
    return [dict create width [expr {$count * $pitch}] height [dict get $leaf height] labels $draw::labels]
}
