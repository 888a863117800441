# ----------------------------------------------------------------------------
# domino.tcl  delay equations of the domino cell
# ----------------------------------------------------------------------------
namespace eval ::boxrip::domino {
    # integration time step (s)
    variable dt            1e-12

    # A cell that has not tripped within one evaluation window never trips, as the bench measures in one
    # window too. Such a prediction is reported as this many windows, past any delay the bench can measure.
    variable never_windows 2

    # Mn's constant-current threshold (A per square) at Vds 0.1 V
    variable i_trip        1e-7
}

# ---- the closed forms ------------------------------------------------------

# levels {VG VIN} after charge DQ moves from G (CG) to the input node (CIN)
proc ::boxrip::domino::share {vg vin dq cg cin} {
    return [list [expr {$vg - $dq / $cg}] [expr {$vin + $dq / $cin}]]
}

# G's final level (CG VPRE + CIN VIN) / (CG + CIN) once the charge is fully shared
proc ::boxrip::domino::share_vf {cg vpre cin vin} {
    set dq [expr {$cg * $cin / ($cg + $cin) * ($vpre - $vin)}]
    return [lindex [share $vpre $vin $dq $cg $cin] 0]
}

# sharing time constant through Mn's on-resistance RON
proc ::boxrip::domino::tau {ron cg cin} {
    return [expr {$ron * $cg * $cin / ($cg + $cin)}]
}

# time for G to fall from V0 to VX while heading for VF, or never where VX lies at or beyond VF
proc ::boxrip::domino::cross_time {v0 vf vx tau} {
    if {($v0 - $vf) * ($vx - $vf) <= 0 || abs($vx - $vf) >= abs($v0 - $vf)} {
        if {$vx == $v0} { return 0.0 }
        return never
    }
    return [expr {$tau * log(($v0 - $vf) / ($vx - $vf))}]
}

# Rise of the input node after K firings. Each firing moves CG (VPRE - Vin) CIN / (CG + CIN) onto the
# input, so Vin rises along the chain.
proc ::boxrip::domino::kickback {k cg vpre cin vin} {
    set v $vin
    for {set i 0} {$i < $k} {incr i} {
        set v [lindex [share $vpre $v [expr {$cg * $cin / ($cg + $cin) * ($vpre - $v)}] $cg $cin] 1]
    }
    return [expr {$v - $vin}]
}

# ripple count in the window TEVAL, the largest k whose first k DELAYS fit
proc ::boxrip::domino::count_window {delays teval} {
    set sum 0.0
    set k 0
    foreach d $delays {
        if {$d eq "never"} { break }
        set sum [expr {$sum + $d}]
        if {$sum > $teval} { break }
        incr k
    }
    return $k
}

# replica-stopped count M TREF / TIN, the replica stopping at its cell M
proc ::boxrip::domino::count_replica {m tref tin} {
    if {$tin eq "never" || $tin <= 0} { return 0.0 }
    if {$tref eq "never"} { ::boxrip::fail "the replica never trips: no count" }
    return [expr {$m * $tref / $tin}]
}

# Mn's Vgs where Id = i_trip W/L at Vds 0.1 V and source-body VSB
proc ::boxrip::domino::vtn {tab vsb} {
    variable i_trip
    set d [dict get $tab dev n]
    set target [expr {$i_trip * [dict get $d w] / [dict get $d l]}]
    set lo 0.0
    set hi [lindex [dict get $tab grid vg] end]
    if {[::boxrip::devices::id $tab n $hi 0.1 $vsb] < $target} { return $hi }
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[::boxrip::devices::id $tab n $mid 0.1 $vsb] < $target} { set lo $mid } else { set hi $mid }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# next cell's trip point, where its Mn conducts
proc ::boxrip::domino::trip {tab vin} {
    return [expr {$vin + [vtn $tab $vin]}]
}

# upper bound of the input range, the Vin whose trip point reaches VDD
proc ::boxrip::domino::pass_limit {tab} {
    set vdd [dict get $tab vdd]
    set lo 0.0
    set hi $vdd
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[trip $tab $mid] < $vdd} { set lo $mid } else { set hi $mid }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# ---- capacitances ----------------------------------------------------------

# junction capacitance of NET's regions {net n|p length width}
proc ::boxrip::domino::junctions {tab regions net pdev} {
    set c 0.0
    foreach r $regions {
        lassign $r rnet type len w
        if {$rnet ne $net} { continue }
        set dev [expr {$type eq "n" ? "n" : $pdev}]
        set c [expr {$c + [::boxrip::devices::junction $tab $dev [expr {$len * $w}] [expr {2 * ($len + $w)}]]}]
    }
    return $c
}

# wiring capacitance of NET from the layout generator's rectangles
proc ::boxrip::domino::wiring {tab shapes net} {
    set by [dict create]
    foreach s $shapes {
        lassign $s snet layer x1 y1 x2 y2
        if {$snet eq $net && [dict exists $tab wiring $layer]} {
            dict lappend by $layer [list $x1 $y1 $x2 $y2]
        }
    }
    set c 0.0
    foreach {layer rects} $by {
        lassign [::boxrip::geometry::union $rects] a p
        set c [expr {$c + $a * [dict get $tab wiring $layer area] + $p * [dict get $tab wiring $layer perim]}]
    }
    return $c
}

# per-segment capacitance of charges QS drawn at the quarters of a ramp of SWING volts
proc ::boxrip::domino::segments {qs swing} {
    set out {}
    set prev 0.0
    foreach q $qs {
        lappend out [expr {($q - $prev) / ($swing / 4.0)}]
        set prev $q
    }
    return $out
}

# sum of several loads' segment capacitances
proc ::boxrip::domino::add_segments {args} {
    set out {0.0 0.0 0.0 0.0}
    foreach segs $args {
        set sum {}
        foreach a $out b $segs { lappend sum [expr {$a + $b}] }
        set out $sum
    }
    return $out
}

# next cell's Mn gate as OUT's load at input VIN, per segment
proc ::boxrip::domino::mn_segments {tab vin} {
    set vdd [dict get $tab vdd]
    lassign [::boxrip::devices::locate [dict get $tab dev n vsb] $vin] k f
    set a [segments [dict get $tab loads mn$k] $vdd]
    set b [segments [dict get $tab loads mn[expr {$k + 1}]] $vdd]
    set out {}
    foreach x $a y $b { lappend out [expr {$x * (1 - $f) + $y * $f}] }
    return $out
}

# Node capacitances of a cell in a chain of CELLS on a sampling capacitor CS (F). G is Mp's gate, OUT its
# drain, and the held input carries CS and every cell's Mn source. Device loads come in four segments of
# the node's swing, and junctions and wiring are linear. OUT's segments leave out the next cell's Mn gate,
# which depends on Vin (mn_segments).
proc ::boxrip::domino::caps {tab geo pdev cells cs} {
    set shapes [dict get $geo shapes]
    set regions [dict get $geo regions]
    set l [dict get $tab loads]
    set vdd [dict get $tab vdd]
    set gswing [expr {$vdd - 0.3}]

    # Mn's gate-drain coupling is its drain load (overlap and fringe) averaged over G's swing.
    set cm_n [expr {[lindex [dict get $l gmn] end] / $gswing}]
    set cm_p [::boxrip::devices::get $tab $pdev cgdo]

    # G, OUT and the held input
    set cg_lin [expr {[junctions $tab $regions G $pdev] + [junctions $tab $regions ND $pdev] + [wiring $tab $shapes G]}]
    set cg_seg [add_segments [segments [dict get $l gmp] $gswing] [segments [dict get $l gdio] $gswing] \
                    [segments [dict get $l gpre] $gswing] [segments [dict get $l gmn] $gswing]]
    set cout_lin [expr {[junctions $tab $regions OUT $pdev] + [wiring $tab $shapes OUT] + [wiring $tab $shapes IN]}]
    set cout_seg [add_segments [segments [dict get $l inv] $vdd] [segments [dict get $l rst] $vdd] \
                      [segments [dict get $l mpd] $vdd]]
    set cin_cell [expr {[junctions $tab $regions VIN $pdev] + [wiring $tab $shapes VIN]}]
    set cin [expr {$cs + $cells * $cin_cell}]
    return [dict create cg_lin $cg_lin cg_seg $cg_seg gswing $gswing cout_lin $cout_lin cout_seg $cout_seg \
                cin $cin cm_n $cm_n cm_p $cm_p cin_cell $cin_cell]
}

# G's capacitance at V, in segments from GSWING down to 0
proc ::boxrip::domino::cg_at {m v} {
    set q [expr {int(floor((1.0 - $v / [dict get $m gswing]) * 4))}]
    set q [expr {max(0, min(3, $q))}]
    return [expr {[dict get $m cg_lin] + [lindex [dict get $m cg_seg] $q]}]
}

# OUT's capacitance at V, with the next cell's Mn gate segments MNSEG
proc ::boxrip::domino::cout_at {m mnseg v} {
    set q [expr {int(floor($v / [dict get $m vdd] * 4))}]
    set q [expr {max(0, min(3, $q))}]
    return [expr {[dict get $m cout_lin] + [lindex [dict get $m cout_seg] $q] + [lindex $mnseg $q]}]
}

# G's capacitance averaged over its swing
proc ::boxrip::domino::cg_mean {m} {
    set sum 0.0
    foreach c [dict get $m cg_seg] { set sum [expr {$sum + $c}] }
    return [expr {[dict get $m cg_lin] + $sum / 4.0}]
}

# ---- Mp's path ---------------------------------------------------------------

# contact resistance (ohm) of NET's region in strip STRIP, its licons in parallel
proc ::boxrip::domino::contact_r {tab regions strip net} {
    foreach r $regions {
        lassign $r rnet type len w cuts rstrip
        if {$rnet eq $net && $rstrip eq $strip} {
            if {$cuts < 1} { ::boxrip::fail "the layout's $strip region on $net has no contact" }
            return [expr {[dict get $tab contacts [expr {$type eq "n" ? "ndc" : "pdc"}]] / $cuts}]
        }
    }
    ::boxrip::fail "the layout has no $strip region on $net"
}

# contact resistances of Mp's source on VDD and drain on OUT (strip PB)
proc ::boxrip::domino::stack_r {tab regions} {
    return [dict create vdd [contact_r $tab $regions PB VDD] out [contact_r $tab $regions PB OUT]]
}

# Current (A) from VDD through Mp to OUT at gate VG and output VO, with the contact resistances R in series.
# Each pass moves the terminals by I R. Mp's body is at VDD, so its Vsb is VDD minus its source.
proc ::boxrip::domino::stack_current {tab pdev vdd vg vo {r {vdd 0 out 0}}} {
    if {$vo >= $vdd} { return 0.0 }
    set i 0.0
    for {set pass 0} {$pass < 6} {incr pass} {
        set ps [expr {$vdd - $i * [dict get $r vdd]}]
        set vd [expr {$vo + $i * [dict get $r out]}]
        set i [expr {max(0.0, [::boxrip::devices::id $tab $pdev [expr {$ps - $vg}] [expr {$ps - $vd}] [expr {$vdd - $ps}]])}]
    }
    return $i
}

# stack current on a grid of (VG, VO), so that the integration interpolates it
proc ::boxrip::domino::stack_table {tab pdev vdd r} {
    set step 0.05
    set n [expr {int(ceil($vdd / $step))}]
    set grid {}
    for {set i 0} {$i <= $n} {incr i} { lappend grid [expr {min($vdd, $i * $step)}] }
    set rows {}
    foreach vo $grid {
        set row {}
        foreach vg $grid { lappend row [stack_current $tab $pdev $vdd $vg $vo $r] }
        lappend rows $row
    }
    return [dict create grid [dict create vg $grid vd $grid] rows $rows]
}

proc ::boxrip::domino::stack_id {st vg vo} {
    return [::boxrip::devices::slice_id [dict get $st rows] [dict get $st grid] $vg $vo]
}

# ---- Mn --------------------------------------------------------------------

# current (A) through Mn from G to VIN, gate at U: positive when G is above VIN
proc ::boxrip::domino::mn_current {tab u vg vin} {
    if {$vg >= $vin} {
        return [::boxrip::devices::id $tab n [expr {$u - $vin}] [expr {$vg - $vin}] $vin]
    }
    return [expr {-[::boxrip::devices::id $tab n [expr {$u - $vg}] [expr {$vin - $vg}] $vg]}]
}

# ---- the preset level ------------------------------------------------------

# G at the start of evaluation. PRE leaves G at 0, then the reset pfet and the diode charge it for the
# rest of reset (TPRESET). The reset pfet is taken as on, so the diode's source sits at VDD.
proc ::boxrip::domino::preset {tab m tpreset} {
    variable dt
    set vdd [dict get $tab vdd]
    set v 0.0
    set step [expr {10 * $dt}]
    set n [expr {int($tpreset / $step)}]
    for {set i 0} {$i < $n} {incr i} {
        set vsg [expr {$vdd - $v}]
        set v [expr {$v + [::boxrip::devices::id $tab pmin $vsg $vsg] * $step / [cg_at $m $v]}]
    }
    return $v
}

# charge pushed onto G when evaluation starts: PHIB's edge through the reset pfet's overlap and the diode
proc ::boxrip::domino::inject {tab pdev vreset} {
    set vdd [dict get $tab vdd]
    return [expr {[::boxrip::devices::get $tab pmin cgdo] * $vdd}]
}

# ---- the delay -------------------------------------------------------------

# model of one corner, with device currents from its table and capacitances from the table, the layout
# generator's geometry and the kit's wiring capacitances
proc ::boxrip::domino::model {tab geo sizes cells cs tpreset} {
    set pdev [::boxrip::char::p_name [dict get $sizes lp]]
    if {![dict exists $tab dev $pdev]} {
        ::boxrip::fail "the device table of corner [dict get $tab corner] has no Mp at L [dict get $sizes lp] um; type boxrip char"
    }
    set c [caps $tab $geo $pdev $cells $cs]
    set vdd [dict get $tab vdd]
    dict set c vdd $vdd
    dict set c pdev $pdev
    set vreset [preset $tab $c $tpreset]
    dict set c vreset $vreset
    dict set c vpre [expr {$vreset + [inject $tab $pdev $vreset] / [cg_at $c $vreset]}]
    dict set c cg [cg_mean $c]
    dict set c stack [stack_table $tab $pdev $vdd [stack_r $tab [dict get $geo regions]]]
    return $c
}

# Delay of cell K of a chain of K cells on the held input VIN, from OUT of cell K-1 rising through VDD/2 to
# OUT of cell K rising through VDD/2. A PHIB edge of TRISE starts the first cell. Mn shares G's charge with
# the input, and Mp charges OUT once G falls below VDD - |Vtp|. The node equations of every cell are
# integrated together, so kickback onto VIN and the shape of each cell's input are the chain's own.
# A cell that has not tripped within the evaluation window TEVAL makes the answer "never".
proc ::boxrip::domino::delay {tab m vin k teval {trise 1e-10}} {
    variable dt
    set vdd [dict get $m vdd]
    set half [expr {$vdd / 2.0}]
    set mnseg [mn_segments $tab $vin]
    set cin [dict get $m cin]
    set cm_n [dict get $m cm_n]
    set cm_p [dict get $m cm_p]
    set st [dict get $m stack]
    set vpre [dict get $m vpre]
    set tmax $teval
    for {set i 1} {$i <= $k} {incr i} {
        set g($i) $vpre
        set o($i) 0.0
        set do($i) 0.0
        set cross($i) {}
    }
    set v $vin
    set uprev 0.0
    set t 0.0
    while {$cross($k) eq "" && $t < $tmax} {
        set t [expr {$t + $dt}]
        set u0 [expr {min($vdd, $vdd * $t / $trise)}]
        for {set i 1} {$i <= $k} {incr i} {
            set u [expr {$i == 1 ? $u0 : $o([expr {$i - 1}])}]
            set du [expr {$i == 1 ? $u0 - $uprev : $do([expr {$i - 1}])}]
            # an idle cell whose input has not moved stays as it is
            if {$u < 0.05 && $du == 0.0} { set do($i) 0.0; continue }
            set cg [cg_at $m $g($i)]
            set in [mn_current $tab $u $g($i) $v]
            lassign [share $g($i) $v [expr {$in * $dt}] $cg $cin] gn v
            # Mn's and Mp's gate-drain overlaps couple the input's and the output's steps onto G
            set gn [expr {$gn + ($cm_n * $du + $cm_p * $do($i)) / $cg}]
            set ip [stack_id $st $gn $o($i)]
            set cout [cout_at $m $mnseg $o($i)]
            set on [expr {min($vdd, $o($i) + ($ip * $dt + $cm_p * ($gn - $g($i))) / $cout)}]
            set do($i) [expr {$on - $o($i)}]
            if {$cross($i) eq "" && $o($i) < $half && $on >= $half} {
                set cross($i) [expr {$t - $dt + $dt * ($half - $o($i)) / ($on - $o($i))}]
            }
            set g($i) $gn
            set o($i) $on
        }
        set uprev $u0
    }
    if {$cross($k) eq "" || $cross([expr {$k - 1}]) eq ""} { return never }
    return [expr {$cross($k) - $cross([expr {$k - 1}])}]
}
