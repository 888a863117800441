# ----------------------------------------------------------------------------
# wiring.test  wiring capacitance of net G against extraction
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::wiringtest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # largest deviation of the estimate from the extraction
    variable tolerance 0.25
}
source [file join $::wiringtest::root tool boxrip load.tcl]

# the capacitance (F) on every piece of NET in an extracted netlist (pieces are NET__...)
proc ::wiringtest::extracted {path net} {
    set fh [open $path]
    set total 0.0
    set n 0
    foreach line [split [read $fh] \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} { continue }
        if {![string is double -strict $v]} { close $fh; error "$path: capacitor value '$v' is not a number" }
        set ba [string tolower [regsub {__.*$} $a {}]]
        set bb [string tolower [regsub {__.*$} $b {}]]
        if {$ba eq $net || $bb eq $net} { set total [expr {$total + $v}]; incr n }
    }
    close $fh
    if {$n == 0} { error "$path holds no capacitor on net $net" }
    return $total
}

# The leaf is extracted into its own run folder, build/tests/wiring, so that no other extraction meets it.
proc ::wiringtest::extract {} {
    variable root
    set gds [file join $root build gds domino_cell.gds]
    if {![file exists $gds]} { error "no $gds: type make layout" }
    set dir [file join $root build tests wiring]
    file delete -force $dir
    file mkdir $dir
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract --out [file join $dir signoff] --to $dir signoff/adc6.toml domino_cell 2>@1} out]
    cd $here
    if {$failed} { error "signoff extract failed: $out" }
    set netlist [file join $dir domino_cell.spice]
    if {![file exists $netlist]} { error "signoff extract wrote no $netlist" }
    return $netlist
}

test wiring-1 {net G: the estimate lies within 25 % of the extracted wiring capacitance} -body {
    set sizes [::boxrip::params::read $::wiringtest::root domino]
    set tab [::boxrip::devices::load $::wiringtest::root sky130 tt]
    set geo [::boxrip::geometry::leaf $::wiringtest::root $sizes]
    set est [::boxrip::domino::wiring $tab [dict get $geo shapes] G]
    set ext [::wiringtest::extracted [::wiringtest::extract] g]
    set dev [expr {abs($est - $ext) / $ext}]
    list [expr {$dev <= $::wiringtest::tolerance}] [format "estimate %.3f fF, extracted %.3f fF" [expr {$est * 1e15}] [expr {$ext * 1e15}]]
} -match glob -result {1 *}

# 1 where signoff/pending lists KEY
proc ::wiringtest::listed {key} {
    variable root
    set fh [open [file join $root signoff pending]]
    set text [read $fh]
    close $fh
    return [regexp -line "^[string map {: \\:} $key]\\s" $text]
}

# OUT crosses the tap latch, whose coupling the estimate does not hold; the miss is listed in signoff/pending
# and this test keeps the row true: it fails once the estimate comes within 25 % and the row still stands.
test wiring-3 {net OUT: the estimate lies within 25 % of the extraction, or the miss is listed} -body {
    set sizes [::boxrip::params::read $::wiringtest::root domino]
    set tab [::boxrip::devices::load $::wiringtest::root sky130 tt]
    set geo [::boxrip::geometry::leaf $::wiringtest::root $sizes]
    set est [::boxrip::domino::wiring $tab [dict get $geo shapes] OUT]
    set ext [::wiringtest::extracted [::wiringtest::extract] out]
    set dev [expr {abs($est - $ext) / $ext}]
    set within [expr {$dev <= $::wiringtest::tolerance}]
    list [expr {$within != [::wiringtest::listed miss:wiring_out]}] \
        [format "estimate %.3f fF, extracted %.3f fF, %.1f %%" [expr {$est * 1e15}] [expr {$ext * 1e15}] [expr {100 * ($est - $ext) / $ext}]]
} -match glob -result {1 *}

test wiring-2 {an extracted netlist without the net is an error, not a zero} -setup {
    set fh [file tempfile f nonet.spice]
    puts $fh "* none\nC1 a b 1e-15\n"
    close $fh
} -body {
    ::wiringtest::extracted $f g
} -cleanup {
    file delete $f
} -returnCodes error -match glob -result {*holds no capacitor on net g}

cleanupTests
namespace delete ::wiringtest
