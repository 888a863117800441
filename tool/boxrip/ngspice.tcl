# ----------------------------------------------------------------------------
# ngspice.tcl  one ngspice batch run
# ----------------------------------------------------------------------------
namespace eval ::boxrip::ngspice {}

# Runs DECK as DIR/NAME.sp and returns the text of DIR/NAME.log. A run that finishes but leaves a figure
# out is not caught here. It fails later, where the figure is read.
proc ::boxrip::ngspice::run {dir name deck} {
    file mkdir $dir
    set dir [file normalize $dir]
    set fh [open [file join $dir $name.sp] w]
    puts $fh $deck
    close $fh
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    catch {exec ngspice -b $name.sp << {} > $log 2>@1}
    cd $here
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {[regexp -line {^.*(could not find a valid modelname|Error on line|[Ii]ncomplete or empty netlist|Simulation interrupted).*$} $text line]} {
        ::boxrip::fail "ngspice stopped in $dir: [string trim $line] (see $log)"
    }
    return $text
}
