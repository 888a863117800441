# ----------------------------------------------------------------------------
# freeze.tcl  freeze driver: sizes and STOP-to-FREEZE delay
# ----------------------------------------------------------------------------
namespace eval ::boxrip::freeze {
    # signal chains beside the replica, and the leaves a chain holds beyond its cells (two dummies at each end)
    variable signal_chains 2
    variable dummies       4

    # the tap's nets, each on its own met2 track: width (um), a via1 pad's height as the leaf draws its
    # tracks, and the run from the driver to the chains (um)
    variable nets       {FREEZE FREEZEB}
    variable track_w    0.26
    variable track_lead 60

    # Stage widths as shares of the tapered inverter at each stage (pfet twice its nfet), tuned on the drawn
    # driver, extracted, with the schematic chains and their tracks at tt, ss, ff and ss_1v62_85c. The
    # drawn driver's junctions moved the skew 4 to 8 ps from its schematic's, most at ss_1v62_85c.
    # The final stages are mirrored, each widest in the device of its net's freezing edge (inv3's pfet,
    # inv4's nfet), and stronger than the taper: at 1.25 and 0.5 the corners' skews lay 8 ps apart, here 1 ps.
    variable final_strong  1.75
    variable final_weak    0.7
    # inv4's nfet centres the skew, set on the extracted chains: at 0.8 FREEZE rose up to 14 ps before
    # FREEZEB fell at ss_1v62_85c, at 1.0 up to 10.2 ps after it at ff.
    variable freezeb_drive 0.95
    # the transmission gate's nfet and pfet as shares of inv2's; a pfet-heavy gate narrowed ff's lead
    variable tg_n          0.5
    variable tg_p          1.25
    # Cross-coupled inverters on FREEZE and FREEZEB, a share of the final stage, pull the later edge toward
    # the earlier one: they narrowed the skew's spread over the leaves' fired counts, most after CLK.
    variable cross         0.35
}

# ---- the leaf's gates and the load ---------------------------------------------------------------------

# Gates on each of the tap's nets in one leaf's netlist, least-size devices: {FREEZE {n N p P} FREEZEB {n N p P}}.
# A device line that names a net but is cut short, or whose model is neither nfet nor pfet, fails, and so
# does a leaf without a gate on either net.
proc ::boxrip::freeze::gates {netlist} {
    variable nets
    set out [dict create]
    foreach net $nets { dict set out $net [dict create n 0 p 0] }
    set lines {}
    foreach text [split $netlist \n] {
        if {[regexp {^\s*\+(.*)$} $text -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $text
        }
    }
    foreach text $lines {
        if {![regexp -nocase {^\s*[xm]} $text]} { continue }
        set line [regexp -all -inline {\S+} $text]
        set named [lmap net $nets {expr {$net in $line ? $net : [continue]}}]
        if {![llength $named]} { continue }
        if {[llength $line] < 6} {
            ::boxrip::fail "the leaf's device line '[string trim $text]' is cut short: it needs a name, four nodes and a model"
        }
        set net [lindex $line 2]
        if {$net ni $nets} { continue }
        set model [lindex $line 5]
        set type [expr {[string match *nfet* $model] ? "n" : ([string match *pfet* $model] ? "p" : "")}]
        if {$type eq ""} { ::boxrip::fail "the leaf's $net device '[lindex $line 0]' is neither nfet nor pfet" }
        dict set out $net $type [expr {[dict get $out $net $type] + 1}]
    }
    foreach net $nets {
        if {[dict get $out $net n] + [dict get $out $net p] == 0} { ::boxrip::fail "the leaf's netlist has no gate on $net" }
    }
    return $out
}

# one net's load (F): GATES {n N p P} least-size gates and their met2 track of WIRE um
proc ::boxrip::freeze::load {tab gates wire} {
    variable track_w
    set m2 [dict get $tab wiring m2]
    set cwire [expr {$wire * ($track_w * [dict get $m2 area] + 2 * [dict get $m2 perim])}]
    return [expr {[dict get $gates n] * [::boxrip::devices::get $tab nmin cgg_on] +
                  [dict get $gates p] * [::boxrip::devices::get $tab pmin cgg_on] + $cwire}]
}

# leaves on the nets: both signal chains and the replica of stop cell M, each with its dummies
proc ::boxrip::freeze::leaves {m} {
    variable signal_chains
    variable dummies
    return [expr {$signal_chains * ([::boxrip::conversion::cells] + $dummies) + $m + $dummies}]
}

# Each net's gates in the chains of leaves WIDTH um wide and a replica of stop cell M, and the length of each
# net's track with the lead to the driver, as {{FREEZE {n N p P} FREEZEB {n N p P}} um}
proc ::boxrip::freeze::net {netlist width m} {
    variable track_lead
    if {![string is integer -strict $m] || $m < 1} { ::boxrip::fail "the stop cell M '$m' is not a whole number from 1" }
    set leaves [leaves $m]
    set out [dict create]
    dict for {net per} [gates $netlist] {
        dict set out $net [dict create n [expr {$leaves * [dict get $per n]}] p [expr {$leaves * [dict get $per p]}]]
    }
    return [list $out [expr {$leaves * $width + $track_lead}]]
}

# each net's load as net -> F, for GATES and WIRE as net returns them
proc ::boxrip::freeze::loads {tab gates wire} {
    return [dict map {net g} $gates {load $tab $g $wire}]
}

# The replica's stop cell M that design/params/domino.tcl records, else the largest the code search tries,
# because the driver is sized before the code search picks M.
proc ::boxrip::freeze::stop_cell {root} {
    if {[::boxrip::params::holds $root domino code]} { return [dict get [::boxrip::params::read $root domino code] m] }
    return [lindex $::boxrip::size::m_choices end]
}

# ---- sizes ---------------------------------------------------------------------------------------------

# Freeze driver sizes (um) for LOADS (net -> F): a NOR of STOP and CLK (series pfets three times its nfets),
# inv1 onto F1, then FREEZE's branch inv2 and inv3 and FREEZEB's branch a transmission gate and inv4, and the
# cross-coupled pair. The taper grows by one fanout a stage from the least inverter to the larger load, inv1
# driving inv2 and, through the gate, inv4; the shares above then set each stage from its tapered inverter.
proc ::boxrip::freeze::sizes {tab loads} {
    variable final_strong
    variable final_weak
    variable freezeb_drive
    variable tg_n
    variable tg_p
    variable cross
    set wmin [::boxrip::devices::get $tab nmin w]
    set cg_n [expr {[::boxrip::devices::get $tab nmin cgg_on] / $wmin}]
    set cg_p [expr {[::boxrip::devices::get $tab pmin cgg_on] / $wmin}]
    # input capacitance of a tapered inverter a um of nfet wide
    set cg [expr {$cg_n + 2 * $cg_p}]
    set cload [tcl::mathfunc::max {*}[dict values $loads]]
    # fanout f of f^4 = (CLOAD / Cmin) (1 + f): inv1's load holds inv2 and inv4, f times larger
    set h [expr {$cload / ($wmin * $cg)}]
    set fanout 3.0
    for {set i 0} {$i < 50} {incr i} { set fanout [expr {pow($h * (1 + $fanout), 0.25)}] }
    set w3 [expr {$cload / $fanout / $cg}]
    set w2 [expr {$w3 / $fanout}]
    set w1 [expr {($w2 + $w3) / $fanout}]
    # widths on a 10 nm step, none below the least device
    set um [list {w least} { format %.2f [expr {max(round($w * 100) / 100.0, $least)}] }]
    set out [dict create nor [dict create wn $wmin wp [expr {3 * $wmin}]]]
    foreach {stage n p} [list \
            inv1  $w1                            [expr {2 * $w1}] \
            inv2  $w2                            [expr {2 * $w2}] \
            inv3  [expr {$final_weak * $w3}]     [expr {2 * $final_strong * $w3}] \
            tg    [expr {$tg_n * $w2}]           [expr {2 * $tg_p * $w2}] \
            inv4  [expr {$freezeb_drive * $w3}]  [expr {2 * $final_weak * $w3}] \
            cross [expr {$cross * $w3}]          [expr {2 * $cross * $w3}]] {
        dict set out $stage [dict create wn [apply $um $n $wmin] wp [apply $um $p $wmin]]
    }
    return [dict create sizes $out fanout $fanout]
}

# The driver's sizes at tt for the leaf of SIZES, flattened as design/params/domino.tcl holds them
proc ::boxrip::freeze::params {root kitname sizes} {
    set width [dict get [::boxrip::geometry::leaf $root [::boxrip::params::leaf $sizes]] width]
    lassign [net [::boxrip::netlist::domino_cell $sizes] $width [stop_cell $root]] gates wire
    set tab [::boxrip::devices::load $root $kitname tt]
    set out {}
    dict for {stage d} [dict get [sizes $tab [loads $tab $gates $wire]] sizes] {
        dict for {k v} $d { lappend out ${stage}_$k $v }
    }
    return $out
}

# ---- STOP-to-FREEZE estimate ---------------------------------------------------------------------------

# input capacitance (F) of STAGE of SIZES
proc ::boxrip::freeze::input {tab sizes stage} {
    set wmin [::boxrip::devices::get $tab nmin w]
    return [expr {([dict get $sizes $stage wn] * [::boxrip::devices::get $tab nmin cgg_on] +
                   [dict get $sizes $stage wp] * [::boxrip::devices::get $tab pmin cgg_on]) / $wmin}]
}

# on-current (A) of STAGE's device of TYPE (n or p) of SIZES, at VDD on its gate and VDD/2 on its drain
proc ::boxrip::freeze::drive {tab sizes stage type} {
    set vdd [dict get $tab vdd]
    set dev [expr {$type eq "n" ? "nmin" : "pmin"}]
    set w [::boxrip::devices::get $tab $dev w]
    return [expr {[dict get $sizes $stage w$type] * [::boxrip::devices::id $tab $dev $vdd [expr {$vdd / 2.0}]] / $w}]
}

# STOP-to-FREEZE estimate until the driver is drawn: each stage charges the next one's gates (the last, its
# net's load) to VDD/2 with the on-current of the device that makes the edge, the transmission gate with
# both of its devices. The freeze is the later of FREEZE's rise and FREEZEB's fall.
proc ::boxrip::freeze::delta {tab gates wire} {
    set vdd [dict get $tab vdd]
    set loads [loads $tab $gates $wire]
    set s [dict get [sizes $tab $loads] sizes]
    # STOP rising: NB falls through one NOR nfet and F1 rises, then each branch
    set common [expr {[input $tab $s inv1] / [drive $tab $s nor n] +
                      ([input $tab $s inv2] + [input $tab $s inv4]) / [drive $tab $s inv1 p]}]
    set freeze [expr {$common + [input $tab $s inv3] / [drive $tab $s inv2 n] +
                      [dict get $loads FREEZE] / [drive $tab $s inv3 p]}]
    set freezeb [expr {$common + [input $tab $s inv4] / ([drive $tab $s tg n] + [drive $tab $s tg p]) +
                       [dict get $loads FREEZEB] / [drive $tab $s inv4 n]}]
    return [dict create delta [expr {max($freeze, $freezeb) * $vdd / 2.0}] loads $loads sizes $s]
}

# the STOP-to-FREEZE estimate of each of CORNERS for the leaf of SIZES, as corner -> seconds
proc ::boxrip::freeze::estimate {root kitname corners sizes} {
    set width [dict get [::boxrip::geometry::leaf $root [::boxrip::params::leaf $sizes]] width]
    lassign [net [::boxrip::netlist::domino_cell $sizes] $width [stop_cell $root]] gates wire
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
