# build.tcl: run by Magic (make layout): draws CELL from its generator, writes build/mag and build/gds.
# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl CELL
set here [file dirname [file normalize [info script]]]
set cell [lindex $argv end]
if {![file exists [file join $here $cell.tcl]]} {
    puts stderr "build.tcl: no generator layout/$cell.tcl; type make layout"
    exit 1
}
foreach f {rules.tcl draw.tcl strip.tcl} { source [file join $here $f] }
set draw::paint 1
# the sizes: design/params/domino.tcl, the one place for them (boxrip size domino writes it)
set top [file dirname $here]
foreach f {errors params} { source [file join $top tool boxrip $f.tcl] }
if {[catch {set sizes [::boxrip::params::read $top domino]} err]} {
    puts stderr "build.tcl: $err"
    exit 1
}
source [file join $here $cell.tcl]
# work inside build/mag: cells are saved there under their own names (not paths), as the GDS keeps them
file mkdir [file join $top build mag] [file join $top build gds]
cd [file join $top build mag]
drc off
units internal
snap internal
load $cell -silent
puts "drawing $cell"
if {[catch {set info [${cell}::draw {*}$sizes]} err]} {
    puts stderr "build.tcl: $cell: $err\n$::errorInfo"
    exit 1
}
select top cell
puts "$cell: [dict get $info width] x [dict get $info height] um"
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
save $cell
gds write [file join $top build gds $cell.gds]
quit -noprompt
