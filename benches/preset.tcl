# ----------------------------------------------------------------------------
# preset.tcl  preset bench with the project's step control
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool boxrip load.tcl]

namespace eval ::preset {
    # figures that benches/preset.spice prints, each once
    variable names {
        t_fired_v05_ps t_idle3_v05_ps t_fired_v08_ps t_idle3_v08_ps dt_v05_pct dt_v08_pct dt_pct
        t_fired_nopre_v05_ps t_idle3_nopre_v05_ps t_fired_nopre_v08_ps t_idle3_nopre_v08_ps
        dt_nopre_v05_pct dt_nopre_v08_pct dt_nopre_pct
    }
}

# simulate and print every figure as name = value
proc ::preset::run {root} {
    variable names
    set text [::boxrip::ngspice::leaf_bench $root preset]
    set figures [::boxrip::ngspice::figures $text $names]
    foreach name $names { puts "$name = [dict get $figures $name]" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::preset::run $root} err]} {
        puts stderr "preset bench: $err"
        exit 1
    }
}
