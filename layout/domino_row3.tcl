# ----------------------------------------------------------------------------
# domino_row3.tcl  three domino cells abutted in a row
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] domino_cell.tcl]

namespace eval domino_row3 {
    variable count 3
}

proc domino_row3::draw {args} {
    variable count
    # The leaf is drawn first, in this session, so that its size and port boxes are known.
    set leaf [domino_cell::leaf {*}$args]
    set pitch [dict get $leaf width]
    set ports [dict get $leaf labels]

    # Cell k's OUT meets cell k+1's IN at the shared edge. No cell is mirrored, because the chain
    # places every cell in one orientation.
    load domino_row3 -silent
    set places {}
    for {set k 0} {$k < $count} {incr k} { lappend places "" [expr {$k * $pitch}] }
    domino_cell::place $places

    # top-cell labels: IN of the first cell, OUT of the last, every cell's TB, the other nets once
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
