# ----------------------------------------------------------------------------
# oxide.test  gate-oxide pairs and their largest voltage
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::oxidetest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable case [file join $root tests cases oxide probe.spice]
    variable nodes {g s d b g2 s2 d2 b2 0}
}
source [file join $::oxidetest::root benches sampler.tcl]

proc ::oxidetest::text {} {
    variable case
    set fh [open $case]
    set text [read $fh]
    close $fh
    return $text
}

# the probe's devices and pairs
proc ::oxidetest::fets {} {
    variable nodes
    return [::boxrip::boot::fets [text] probe xp $nodes]
}

# {errorcode message} of SCRIPT, or ok
proc ::oxidetest::refused {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return ok
}

# ---- the netlist ------------------------------------------------------------------

test fets-1 {every MOSFET of the subcircuit as {device kind d g s b}, ports as the bench's nodes, a continued line joined} -body {
    ::oxidetest::fets
} -result {{XMn n d g s b} {XMp p d2 g2 s2 b2} {XMr n d g s b} {XMt n 0 g 0 0}}

test fets-2 {an inner net is named through the instance, in lower case} -body {
    ::boxrip::boot::fets ".subckt probe A VSS\nXM1 A Inner VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends" probe xs {a 0}
} -result {{XM1 n a xs.inner 0 0}}

test fets-3 {a netlist without the subcircuit fails} -body {
    ::oxidetest::refused { ::boxrip::boot::fets [::oxidetest::text] sampler xs $::oxidetest::nodes }
} -result {{BOXRIP FAIL} {boot: the netlist holds no .subckt sampler}}

test fets-4 {a device line with a terminal missing fails} -body {
    ::oxidetest::refused { ::boxrip::boot::fets ".subckt probe A VSS\nXM1 A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends" probe xs {a 0} }
} -result {{BOXRIP FAIL} {boot: cannot read the device line 'XM1 A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15'}}

test fets-5 {a subcircuit with no MOSFET, and one whose ports differ from the bench's, fail} -body {
    list [::oxidetest::refused { ::boxrip::boot::fets ".subckt probe A VSS\nC1 A VSS 1f\n.ends" probe xs {a 0} }] \
        [::oxidetest::refused { ::boxrip::boot::fets ".subckt probe A VSS\n.ends" probe xs {a b 0} }]
} -result {{{BOXRIP FAIL} {boot: probe holds no MOSFET}} {{BOXRIP FAIL} {boot: probe has 2 ports in the netlist, not 3}}}

test fets-6 {an instance of another subcircuit of the netlist is opened in place, as ngspice names its nets} -body {
    ::boxrip::boot::fets ".subckt inner A B VSS\nXM1 A Mid B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n.subckt probe P Q VSS\nXI1 P Q VSS inner\nXM2 P Q VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends" probe xs {p q 0}
} -result {{XI1.XM1 n p xs.xi1.mid q 0} {XM2 n p q 0 0}}

test fets-7 {an instance of a subcircuit that is neither in the netlist nor the kit's fails, and so does a device outside every subcircuit} -body {
    list [::oxidetest::refused { ::boxrip::boot::fets ".subckt probe P VSS\nXI1 P VSS absent\n.ends" probe xs {p 0} }] \
        [::oxidetest::refused { ::boxrip::boot::fets "XM1 P P VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.subckt probe P VSS\n.ends" probe xs {p 0} }]
} -result {{{BOXRIP FAIL} {boot: 'XI1 P VSS absent' places absent, which is neither in the netlist nor the kit's}} {{BOXRIP FAIL} {boot: device line before .subckt probe: 'XM1 P P VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15'}}}

test pairs-1 {gate to source, gate to drain, gate to bulk where the bulk is apart; repeats and one-net pairs left out} -body {
    ::boxrip::boot::oxide_pairs [::oxidetest::fets]
} -result {{ox1 pair XMn g s} {ox2 pair XMn g d} {ox3 n XMn g b} {ox4 pair XMp g2 s2} {ox5 pair XMp g2 d2} {ox6 p XMp g2 b2} {ox7 pair XMt g 0}}

# ---- the simulation against the hand figures ------------------------------------------

# The probe's nodes driven by sources. XMn: G at 1.0 V, D at 2.0 V, S at 0.8 V for the first ns and 0 V
# after it, B at -0.9 V (the gate above it) for the first ns and 1.5 V after it (the gate 0.5 V below it,
# accumulation). XMp mirrored: G2 at 1.0 V, D2 at 0 V, S2 at 1.2 V then 2.0 V, B2 at 2.9 V (the gate below
# the well) then 0.5 V (the gate 0.5 V above it). By hand: gate to source 1.0 V, gate to drain 1.0 V, gate to
# bulk 0.5 V for either kind, counted in accumulation only (1.9 V if counted throughout).
proc ::oxidetest::deck {pairs} {
    set lines [list "* oxide probe" \
        "Vg  g  0 1.0" "Vd  d  0 2.0" "Vs  s  0 pwl(0 0.8 1n 0.8 1.001n 0)" "Vb  b  0 pwl(0 -0.9 1n -0.9 1.001n 1.5)" \
        "Vg2 g2 0 1.0" "Vd2 d2 0 0" "Vs2 s2 0 pwl(0 1.2 1n 1.2 1.001n 2.0)" "Vb2 b2 0 pwl(0 2.9 1n 2.9 1.001n 0.5)" \
        ".control" {*}[::boxrip::ngspice::control] "tran 1p 2n" {*}[::boxrip::boot::oxide_lines $pairs] ".endc" ".end"]
    return [join $lines \n]
}

test hand-1 {each pair's largest voltage equals the hand figure within 1 mV, gate to bulk in accumulation only} -body {
    set pairs [::boxrip::boot::oxide_pairs [::oxidetest::fets]]
    set dir [file join $::oxidetest::root build oxide test]
    set log [::boxrip::ngspice::run $dir probe [::oxidetest::deck $pairs]]
    set figures [::boxrip::ngspice::figures $log [lmap p $pairs {lindex $p 0}]]
    set hand {ox1 1.0 ox2 1.0 ox3 0.5 ox4 1.0 ox5 1.0 ox6 0.5 ox7 1.0}
    set off {}
    dict for {name v} $hand { if {abs([dict get $figures $name] - $v) > 1e-3} { lappend off $name [dict get $figures $name] } }
    list $off [::sampbench::oxide_report $figures $pairs]
} -result {{} {{oxide_v = 1.0000} {largest gate oxide: XMn gate g to s}}}

# ---- the largest ---------------------------------------------------------------------

# pairs of the probe, and FIGURES as the run prints them
proc ::oxidetest::report {figures} {
    return [::sampbench::oxide_report $figures [::boxrip::boot::oxide_pairs [::oxidetest::fets]]]
}

test largest-1 {the larger of two unequal pairs, in both orders} -body {
    list [::oxidetest::report {ox1 1.2 ox2 1.9 ox3 0 ox4 0 ox5 0 ox6 0 ox7 0}] \
        [::oxidetest::report {ox1 1.9 ox2 1.2 ox3 0 ox4 0 ox5 0 ox6 0 ox7 0}]
} -result {{{oxide_v = 1.9000} {largest gate oxide: XMn gate g to d}} {{oxide_v = 1.9000} {largest gate oxide: XMn gate g to s}}}

test largest-2 {just past VDD + 10 %: 1.9801 V prints as 1.9801, 1.9799 V as 1.9799} -body {
    list [lindex [::oxidetest::report {ox1 1.9801 ox2 1 ox3 0 ox4 0 ox5 0 ox6 0 ox7 0}] 0] \
        [lindex [::oxidetest::report {ox1 1.9799 ox2 1 ox3 0 ox4 0 ox5 0 ox6 0 ox7 0}] 0]
} -result {{oxide_v = 1.9801} {oxide_v = 1.9799}}

test largest-3 {a pair without a figure fails, and so does a figure that is not a number} -body {
    list [::oxidetest::refused { ::oxidetest::report {ox1 1.2 ox2 1.9} }] \
        [::oxidetest::refused { ::oxidetest::report {ox1 1.2 ox2 nan ox3 0 ox4 0 ox5 0 ox6 0 ox7 0} }]
} -result {{{BOXRIP FAIL} {boot: no figure ox3 for the oxide pair XMn g b}} {{BOXRIP FAIL} {boot: ox2 is 'nan', not a number}}}

test netlist-1 {a netlist file that cannot be read fails} -body {
    ::oxidetest::refused { ::sampbench::oxide_pairs [file join $::oxidetest::root tests cases oxide absent.spice] }
} -match glob -result {{BOXRIP FAIL} {sampler bench: cannot read the netlist '*absent.spice'}}

cleanupTests
namespace delete ::oxidetest
