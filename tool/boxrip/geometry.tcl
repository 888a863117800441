# ----------------------------------------------------------------------------
# geometry.tcl  area and perimeter of rectangle unions
# ----------------------------------------------------------------------------
namespace eval ::boxrip::geometry {}

# {area perimeter} (um2, um) of RECTS, each {x1 y1 x2 y2}. Overlaps count once, and an edge shared by two
# rectangles is inside.
proc ::boxrip::geometry::union {rects} {
    if {[llength $rects] == 0} { return [list 0.0 0.0] }
    set xs {}
    set ys {}
    foreach r $rects {
        if {[llength $r] != 4} { ::boxrip::fail "geometry: '$r' is not a rectangle {x1 y1 x2 y2}" }
        lassign $r x1 y1 x2 y2
        foreach v $r {
            if {![string is double -strict $v]} { ::boxrip::fail "geometry: '$r' holds '$v', not a number" }
        }
        if {$x2 <= $x1 || $y2 <= $y1} { ::boxrip::fail "geometry: '$r' is empty" }
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    # covered cells of the compressed grid
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            set in 0
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} { set in 1; break }
            }
            set cov($i,$j) $in
        }
    }
    set area 0.0
    set perim 0.0
    for {set i 0} {$i < $nx} {incr i} {
        set w [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        for {set j 0} {$j < $ny} {incr j} {
            set h [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
            if {!$cov($i,$j)} { continue }
            set area [expr {$area + $w * $h}]
            # an edge counts where the neighbour across it is not covered
            if {$i == 0 || !$cov([expr {$i - 1}],$j)} { set perim [expr {$perim + $h}] }
            if {$i == $nx - 1 || !$cov([expr {$i + 1}],$j)} { set perim [expr {$perim + $h}] }
            if {$j == 0 || !$cov($i,[expr {$j - 1}])} { set perim [expr {$perim + $w}] }
            if {$j == $ny - 1 || !$cov($i,[expr {$j + 1}])} { set perim [expr {$perim + $w}] }
        }
    }
    return [list $area $perim]
}

# The layout generator's geometry of the leaf of SIZES. layout/domino_cell.tcl runs without Magic here and
# only records its shapes.
proc ::boxrip::geometry::leaf {root sizes} {
    if {![namespace exists ::domino_cell]} {
        foreach f {rules draw strip domino_cell} { uplevel #0 [list source [file join $root layout $f.tcl]] }
    }
    set ::draw::paint 0
    return [::domino_cell::draw {*}$sizes]
}
