# ----------------------------------------------------------------------------
# freeze.tcl  freeze driver: sizes and STOP-to-FREEZE delay
# ----------------------------------------------------------------------------
namespace eval ::boxrip::freeze {
    # chains on FREEZE (P, N and the replica), leaves a chain beyond its cells (two dummies at each end)
    variable chains      3
    variable dummies     4

    # FREEZE's met2 track: width (um) and the run from the driver to the chains (um)
    variable track_w     0.14
    variable track_lead  60
}

# gates on FREEZE in one leaf's netlist, least-size devices: {n COUNT p COUNT}
proc ::boxrip::freeze::gates {netlist} {
    set out [dict create n 0 p 0]
    foreach text [split $netlist \n] {
        set line [regexp -all -inline {\S+} $text]
        if {[llength $line] < 6 || ![string match X* [lindex $line 0]] || [lindex $line 2] ne "FREEZE"} { continue }
        set type [expr {[string match *nfet* [lindex $line 5]] ? "n" : ([string match *pfet* [lindex $line 5]] ? "p" : "")}]
        if {$type eq ""} { ::boxrip::fail "the leaf's FREEZE device '[lindex $line 0]' is neither nfet nor pfet" }
        dict incr out $type
    }
    if {[dict get $out n] + [dict get $out p] == 0} { ::boxrip::fail "the leaf's netlist has no gate on FREEZE" }
    return $out
}

# FREEZE's load (F): GATES {n N p P} least-size gates and their met2 track of WIRE um
proc ::boxrip::freeze::load {tab gates wire} {
    variable track_w
    set m2 [dict get $tab wiring m2]
    set cwire [expr {$wire * ($track_w * [dict get $m2 area] + 2 * [dict get $m2 perim])}]
    return [expr {[dict get $gates n] * [::boxrip::devices::get $tab nmin cgg_on] +
                  [dict get $gates p] * [::boxrip::devices::get $tab pmin cgg_on] + $cwire}]
}

# FREEZE's gates and track in the three chains of leaves WIDTH um wide, and the lead to the driver
proc ::boxrip::freeze::net {netlist width} {
    variable chains
    variable dummies
    variable track_lead
    set leaves [expr {$chains * ([::boxrip::conversion::cells] + $dummies)}]
    set per [gates $netlist]
    return [list [dict create n [expr {$leaves * [dict get $per n]}] p [expr {$leaves * [dict get $per p]}]] \
                [expr {$leaves * $width + $track_lead}]]
}

# Freeze driver sizes (um): a NOR of STOP and CLK, then three inverters tapered by one fanout from the
# least inverter to the load CLOAD. Every pfet is twice its nfet; the NOR's series pfets three times.
proc ::boxrip::freeze::sizes {tab cload} {
    set wmin [::boxrip::devices::get $tab nmin w]
    set cin [expr {[::boxrip::devices::get $tab nmin cgg_on] + 2 * [::boxrip::devices::get $tab pmin cgg_on]}]
    set fanout [expr {pow($cload / $cin, 1.0 / 4)}]
    set out [dict create nor [dict create wn $wmin wp [expr {3 * $wmin}]]]
    for {set k 1} {$k <= 3} {incr k} {
        set wn [expr {round($wmin * pow($fanout, $k) / 0.01) * 0.01}]
        dict set out inv$k [dict create wn [format %.2f $wn] wp [format %.2f [expr {2 * $wn}]]]
    }
    return [dict create sizes $out fanout $fanout]
}

# The driver's sizes at tt for the leaf of SIZES, flattened as design/params/domino.tcl holds them
proc ::boxrip::freeze::params {root kitname sizes} {
    set width [dict get [::boxrip::geometry::leaf $root [::boxrip::params::leaf $sizes]] width]
    lassign [net [::boxrip::netlist::domino_cell $sizes] $width] gates wire
    set tab [::boxrip::devices::load $root $kitname tt]
    set out {}
    dict for {stage d} [dict get [sizes $tab [load $tab $gates $wire]] sizes] {
        dict for {k v} $d { lappend out ${stage}_$k $v }
    }
    return $out
}

# STOP-to-FREEZE estimate until the driver is drawn: each stage charges the next one's gates (the last,
# FREEZE's load) to VDD/2 with the mean on-current of its two devices
proc ::boxrip::freeze::delta {tab gates wire} {
    set vdd [dict get $tab vdd]
    set wmin [::boxrip::devices::get $tab nmin w]
    set cload [load $tab $gates $wire]
    set sizes [dict get [sizes $tab $cload] sizes]
    set cg_n [expr {[::boxrip::devices::get $tab nmin cgg_on] / $wmin}]
    set cg_p [expr {[::boxrip::devices::get $tab pmin cgg_on] / $wmin}]
    set in_n [expr {[::boxrip::devices::id $tab nmin $vdd [expr {$vdd / 2.0}]] / $wmin}]
    set in_p [expr {[::boxrip::devices::id $tab pmin $vdd [expr {$vdd / 2.0}]] / $wmin}]
    set stages {nor inv1 inv2 inv3}
    set delta 0.0
    for {set i 0} {$i < 4} {incr i} {
        set stage [dict get $sizes [lindex $stages $i]]
        set next [lindex $stages [expr {$i + 1}]]
        set c [expr {$next eq "" ? $cload : [dict get $sizes $next wn] * $cg_n + [dict get $sizes $next wp] * $cg_p}]
        # the NOR's pfets are in series, so each counts at half its width
        set wp [expr {$i == 0 ? [dict get $stage wp] / 2.0 : [dict get $stage wp]}]
        set ion [expr {([dict get $stage wn] * $in_n + $wp * $in_p) / 2.0}]
        set delta [expr {$delta + $c * $vdd / 2.0 / $ion}]
    }
    return [dict create delta $delta cload $cload sizes $sizes]
}

# the STOP-to-FREEZE estimate of each of CORNERS for the leaf of SIZES, as corner -> seconds
proc ::boxrip::freeze::estimate {root kitname corners sizes} {
    set width [dict get [::boxrip::geometry::leaf $root [::boxrip::params::leaf $sizes]] width]
    lassign [net [::boxrip::netlist::domino_cell $sizes] $width] gates wire
    set out [dict create]
    foreach corner $corners {
        set tab [::boxrip::devices::load $root $kitname $corner]
        dict set out $corner [dict get [delta $tab $gates $wire] delta]
    }
    return $out
}

# STOP to FREEZE at each of CORNERS as {deltas source}: the delays design/params/domino.tcl records (source
# recorded), else the estimate for its leaf (source estimate)
proc ::boxrip::freeze::recorded_or_estimate {root kitname corners} {
    set recorded [::boxrip::params::deltas $root $corners]
    if {[dict size $recorded]} { return [list $recorded recorded] }
    set sizes [::boxrip::params::read $root domino]
    return [list [estimate $root $kitname $corners $sizes] estimate]
}
