# ----------------------------------------------------------------------------
# char.test  readers behind boxrip char and the sizer
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::chartest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $::chartest::root tool boxrip load.tcl]

# a scratch repository folder holding FILES (path -> text)
proc ::chartest::scratch {files} {
    set ch [file tempfile name]
    close $ch
    file delete $name
    set dir $name.d
    foreach {path text} $files {
        file mkdir [file dirname [file join $dir $path]]
        set out [open [file join $dir $path] w]
        puts -nonewline $out $text
        close $out
    }
    return $dir
}

test corners-1 {the locked specification's corners, in file order, with res and cap} -body {
    set c [::boxrip::corners::read $::chartest::root]
    list [dict keys $c] [dict get $c ss_1v62_85c vdd] [dict get $c ss_1v62_85c temp] [dict get $c tt res]
} -result {{tt ss ff ss_1v62_85c} 1.62 85 nom}

test corners-2 {a line in a corner table that is not key = value fails, naming the line} -setup {
    set d [::chartest::scratch [list signoff/adc6.limits.toml "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"]]
} -body {
    ::boxrip::corners::read $d
} -cleanup { file delete -force $d } -returnCodes error -result {signoff/adc6.limits.toml line 3: cannot read 'process tt' in a [[corner]] table}

test corners-3 {a corner without vdd fails} -setup {
    set d [::chartest::scratch [list signoff/adc6.limits.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n"]]
} -body {
    ::boxrip::corners::read $d
} -cleanup { file delete -force $d } -returnCodes error -result {signoff/adc6.limits.toml: a [[corner]] has no vdd}

test corners-4 {a missing specification fails} -setup {
    set d [::chartest::scratch {}]
} -body {
    ::boxrip::corners::read $d
} -cleanup { file delete -force $d } -returnCodes error -result {cannot read the corners: signoff/adc6.limits.toml is missing (the locked specification)}

test currents-1 {a sweep with too few values fails} -setup {
    set d [::chartest::scratch [list id.txt " 0 1e-6\n 0.05 2e-6\n"]]
} -body {
    ::boxrip::char::read_currents [file join $d id.txt] 3
} -cleanup { file delete -force $d } -returnCodes error -match glob -result {*id.txt: 2 values where the sweep gives 3}

test currents-2 {a garbled line fails} -setup {
    set d [::chartest::scratch [list id.txt " 0 1e-6\n 0.05 nan?\n"]]
} -body {
    ::boxrip::char::read_currents [file join $d id.txt] 2
} -cleanup { file delete -force $d } -returnCodes error -match glob -result {*cannot read the line '0.05 nan?'}

test echoed-1 {echoed figures are read by kind, device and index} -body {
    ::boxrip::char::echoed "vth n 0 0.76\nvth n 1 0.78\ncgg_on p15 1.0E-15\nnoise\nload inv 2 8.6e-16\n"
} -result {vth {n {0 0.76 1 0.78}} cgg_on {p15 1.0E-15} load {inv {2 8.6e-16}}}

test echoed-2 {an echoed figure that is not a number fails} -body {
    ::boxrip::char::echoed "cgg_on n x1\n"
} -returnCodes error -result {ngspice printed 'cgg_on n x1': not a number}

test wiring-rules-1 {the kit's wiring capacitances come from Magic's rules, per um2 and per um} -body {
    set w [::boxrip::char::wiring [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    list [format %.2f [expr {[dict get $w li area] * 1e18}]] [format %.2f [expr {[dict get $w m1 perim] * 1e18}]]
} -result {36.99 40.57}

test contacts-1 {one licon on n and p diffusion, from Magic's rules (ohm)} -body {
    ::boxrip::char::contacts [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
} -result {ndc 185.0 pdc 585.0}

test tables-1 {every committed device table loads, with its corner's supply} -body {
    lmap c {tt ss ff ss_1v62_85c} { dict get [::boxrip::devices::load $::chartest::root sky130 $c] vdd }
} -result {1.8 1.8 1.8 1.62}

test tables-2 {a garbled device table fails and says what to type} -setup {
    set d [::chartest::scratch [list models/sky130/tt.tcl "set table \{corner tt vdd 1.8\}\n"]]
} -body {
    ::boxrip::devices::load $d sky130 tt
} -cleanup { file delete -force $d } -returnCodes error -match glob -result {*models/sky130/tt.tcl has no temp; type boxrip char}

test tables-3 {a missing device table fails and says what to type} -setup {
    set d [::chartest::scratch {}]
} -body {
    ::boxrip::devices::load $d sky130 tt
} -cleanup { file delete -force $d } -returnCodes error -result {no device table for corner tt (models/sky130/tt.tcl); type boxrip char}

test tables-4 {a current look-up interpolates between grid points} -body {
    set tab [dict create grid {vg {0 1} vd {0 1}} dev [dict create x [dict create vsb 0 id {{{0 2} {4 6}}}]]]
    ::boxrip::devices::id $tab x 0.5 0.5
} -result 3.0

test params-1 {sizes without a positive width fail} -setup {
    set d [::chartest::scratch [list design/params/domino.tcl "set domino \{wn 0 wp 0.83 wmin 0.42 l 0.15 lp 0.15\}\n"]]
} -body {
    ::boxrip::params::read $d domino
} -cleanup { file delete -force $d } -returnCodes error -result {design/params/domino.tcl has no positive wn; type boxrip size domino}

test netlist-1 {the committed netlist equals a fresh render of design/params/domino.tcl} -body {
    set fh [open [file join $::chartest::root design domino_cell.spice]]
    set committed [read $fh]
    close $fh
    expr {[string trimright $committed \n] eq [::boxrip::netlist::domino_cell [::boxrip::params::read $::chartest::root domino]]}
} -result 1

test netlist-2 {the committed chain63 equals a fresh render with the stop cell of design/params/domino.tcl} -body {
    set fh [open [file join $::chartest::root design chain63.spice]]
    set committed [read $fh]
    close $fh
    set m [dict get [::boxrip::params::read $::chartest::root domino code] m]
    expr {[string trimright $committed \n] eq [::boxrip::netlist::chain 63 $m]}
} -result 1

test netlist-4 {the committed replica, freeze driver and chains equal fresh renders} -body {
    set out {}
    foreach cell {replica freeze chains} {
        set fh [open [file join $::chartest::root design $cell.spice]]
        set committed [read $fh]
        close $fh
        set fresh [exec [info nameofexecutable] [file join $::chartest::root tool boxrip netlist.tcl] $cell]
        lappend out [expr {[string trimright $committed \n] eq [string trimright $fresh \n]}]
    }
    set out
} -result {1 1 1}

test netlist-3 {a stop cell outside the chain fails} -body {
    ::boxrip::netlist::chain 63 63
} -returnCodes error -result {the stop cell M '63' is not a cell from 1 to 62}

test netlist-5 {the leaf: 12 devices, the clocked pair's drains on H, its gates on FREEZE and FREEZEB, TB buffered from H} -body {
    set lines [lsearch -all -inline -regexp [split [::boxrip::netlist::domino_cell [::boxrip::params::read $::chartest::root domino]] \n] {^XM}]
    set by [dict create]
    foreach line $lines { dict set by [lindex $line 0] [lrange $line 1 3] }
    list [llength $lines] [dict get $by XMc2n] [dict get $by XMc2p] [dict get $by XMtn] [dict get $by XMtp] \
        [llength [lsearch -all -regexp $lines {^XM\S+\s+\S+\s+OUT\s}]]
} -result {12 {H FREEZEB X1} {H FREEZE X2} {TB H VSS} {TB H VDD} 2}

test netlist-6 {the replica: M signal cells and two dummies at each end, STOP the last signal cell's OUT, no input tied to STOP} -body {
    set lines [lsearch -all -inline -regexp [split [::boxrip::netlist::replica 18] \n] {^X}]
    list [llength $lines] [lrange [lindex $lines end-2] 0 2] [lrange [lindex $lines end-1] 0 1] \
        [llength [lsearch -all -regexp $lines {^\S+\s+STOP\s}]]
} -result {22 {X18 o17 STOP} {XD3 VSS} 0}

test netlist-7 {a replica without a whole stop cell fails} -body {
    ::boxrip::netlist::replica 0
} -returnCodes error -result {the stop cell M '0' is not a whole number from 1}

test params-3 {a freeze driver without its FREEZEB stage fails} -setup {
    set d [::chartest::scratch [list design/params/domino.tcl "set freeze \{nor_wn 0.42 nor_wp 1.26 inv1_wn 2.08 inv1_wp 4.16 inv2_wn 1.73 inv2_wp 3.46 inv3_wn 6.00 inv3_wp 30.01 tg_wn 0.87 tg_wp 4.33 inv4_wp 12.00 cross_wn 3.00 cross_wp 6.00\}\n"]]
} -body {
    ::boxrip::params::read $d domino freeze
} -cleanup { file delete -force $d } -returnCodes error -result {design/params/domino.tcl has no positive inv4_wn in freeze; type boxrip size domino}

test params-2 {a code set without M fails} -setup {
    set d [::chartest::scratch [list design/params/domino.tcl "set domino \{wn 0.83 wp 0.83 wmin 0.42 l 0.15 lp 0.15\}\nset code \{vcm 0.4\}\n"]]
} -body {
    ::boxrip::params::read $d domino code
} -cleanup { file delete -force $d } -returnCodes error -result {design/params/domino.tcl has no positive m in code; type boxrip size domino}

cleanupTests
namespace delete ::chartest
