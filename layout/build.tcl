# ----------------------------------------------------------------------------
# build.tcl  draws one cell in Magic and writes its GDS
# ----------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set cell [lindex $argv end]
if {![file exists [file join $here $cell.tcl]]} {
    puts stderr "build.tcl: no generator layout/$cell.tcl; type make layout"
    exit 1
}

# drawing library
foreach f {rules.tcl draw.tcl strip.tcl} { source [file join $here $f] }
set draw::paint 1

# sizes from design/params/domino.tcl, or from design/params/boot.tcl for the sampling switch's cells (its
# set replica for bootsw_r)
set top [file dirname $here]
foreach f {errors params boot} { source [file join $top tool boxrip $f.tcl] }
if {[catch {
    if {$cell in {bootsw sampler}} {
        set sizes [::boxrip::boot::read_params $top]
    } elseif {$cell eq "bootsw_r"} {
        set sizes [::boxrip::boot::read_replica $top]
    } else {
        set sizes [::boxrip::params::read $top domino]
    }
} err]} {
    puts stderr "build.tcl: $err"
    exit 1
}

# the cell's generator
source [file join $here $cell.tcl]

# Magic works in build/mag/CELL so that cells are saved under their own names, not paths, as the GDS keeps them.
# The folder is emptied first because Magic's load reads a saved cell back, and a shape that the generator no
# longer draws would stay in it. One folder per cell also keeps parallel builds off each other's locked files.
set work [file join $top build mag $cell]
file delete -force $work
file mkdir $work [file join $top build gds]
cd $work
drc off
units internal
snap internal

# draw
load $cell -silent
puts "drawing $cell"
if {[catch {set info [${cell}::draw {*}$sizes]} err]} {
    puts stderr "build.tcl: $cell: $err\n$::errorInfo"
    exit 1
}
select top cell
puts "$cell: [dict get $info width] x [dict get $info height] um"

# DRC, the first four boxes of each rule
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
puts "magic drc: $n errors"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
    foreach b [lrange $boxes 0 3] {
        set um {}
        foreach v $b { lappend um [format %.3f [expr {$v * $::rules::grid}]] }
        puts "    at $um"
    }
}

# mag and GDS
save $cell
gds write [file join $top build gds $cell.gds]
quit -noprompt
