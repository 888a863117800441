# ----------------------------------------------------------------------------
# ripple.tcl  full-scale ripple of the chains and the replica
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool boxrip load.tcl]

namespace eval ::ripple {
    # evaluation of a measured conversion, with CLK held low past its half period (s)
    variable t_measured 40e-9
    # lowest held input of a chain, the end of the range (V)
    variable v_end      0.05
    # side of each signal chain's square MIM Cs (um)
    variable cs 31.5
    # conversions: what START does (fire or idle), the inputs (fs: full scale, VINN at the range's end;
    # neg: VINP there; mid: both at Vcm; low: both at the end, so every cell fires), and whether it is measured
    variable conversions {
        idle fs   0
        idle fs   0
        fire fs   after_idle
        fire low  0
        fire low  0
        fire fs   after_full
        fire neg  neg
        fire mid  mid
    }
    variable measured {after_idle after_full neg mid}
    # The taps are read this long after the freeze (s): a held H reaches TB through the tap's buffer, so a
    # cell whose H fell just before FREEZEB's fall shows on TB only after it.
    variable t_settle 1e-9
}

proc ::ripple::env_of {name} { ::boxrip::ngspice::signoff_env $name ripple }

# The bench's conversions at common mode VCM as a plan, one {START VINP VINN TAG EVALUATION} a conversion:
# START fire or idle, TAG the name of its figures or 0 where it is not measured, EVALUATION in s
proc ::ripple::plan {vcm} {
    variable conversions
    variable t_measured
    variable v_end
    set inputs [dict create fs [list [expr {2 * $vcm - $v_end}] $v_end] neg [list $v_end [expr {2 * $vcm - $v_end}]] \
        mid [list $vcm $vcm] low [list $v_end $v_end]]
    set out {}
    foreach {start in tag} $conversions {
        lappend out [list $start {*}[dict get $inputs $in] $tag [expr {$tag eq "0" ? [::boxrip::conversion::half_period] : $t_measured}]]
    }
    return $out
}

# N conversions at mid-scale, the last measured (tag last), each a full evaluation half period, but the last's
# evaluation ending CUT s after CLK falls where CUT is not empty: the plan of the cost runs
proc ::ripple::cost_plan {vcm n {cut ""}} {
    set half [::boxrip::conversion::half_period]
    set out {}
    for {set i 1} {$i < $n} {incr i} { lappend out [list fire $vcm $vcm 0 $half] }
    lappend out [list fire $vcm $vcm last [expr {$cut eq "" ? $half : $cut}]]
    return $out
}

# the node of the OUT of cell K of chain CHAIN (p, n or r) in the extracted chains cell, whose stop cell is M
proc ::ripple::out_node {chain k m} {
    if {$k == $m} { return [dict get {p xch.stopp n xch.stopn r stop} $chain] }
    return xch.x${chain}_o$k
}

# The deck of PLAN: chains as extracted, held inputs on MIM capacitors, the replica's halves shorted after
# sampling. Each measured conversion prints STOP and the freeze (FREEZEB's fall) from CLK falling, FREEZE's
# rise against FREEZEB's fall (skew_TAG_ps), the replica's input at the start edge, the taps high t_settle
# after the freeze (np_TAG, nn_TAG, and each tap as fired_TAG_pK, fired_TAG_nK), and the full-scale cell's arrival
# where VINN is the lowest input of the plan. With stop cell M given, it also
# prints the start edge (start_TAG) and the first rise of every cell's OUT after it (out_TAG_CHAINK), as
# absolute times, empty where none came; the replica's cells run to M. With GAP given, the start edge comes
# GAP s after CLK falls, not the conversion's own gap.
proc ::ripple::deck {header netlist vdd plan {m ""} {gap ""}} {
    variable cs
    variable t_settle
    namespace upvar ::boxrip::arrival t_edge edge t_open t_open
    set t_sample [::boxrip::conversion::half_period]
    if {$gap eq ""} { set gap $::boxrip::conversion::eval_gap }
    set t_short [::boxrip::arrival::short_time]
    set cells [::boxrip::conversion::cells]
    lassign $::boxrip::conversion::pre pa pb
    set half [expr {$vdd / 2.0}]
    set lowest [tcl::mathfunc::min {*}[lmap c $plan {lindex $c 2}]]
    set starts {}
    set t 0.0
    set vp {}
    set vn {}
    set start_spans {}
    set clk_spans {}
    set pre_spans {}
    set samp_spans {}
    set short_spans {}
    foreach conversion $plan {
        lassign $conversion start vinp vinn tag eval
        lappend starts $t
        lappend vp $vinp
        lappend vn $vinn
        lappend clk_spans [list 0 $t_sample]
        lappend start_spans [expr {$start eq "fire" ? [list [expr {$t_sample + $gap}] [expr {$t_sample + $eval}]] : {}}]
        lappend pre_spans [list $pa $pb]
        lappend samp_spans [list 0 [expr {$t_sample - $t_open}]]
        lappend short_spans [list $t_short [expr {$t_sample + $eval - 2 * $edge}]]
        set t [expr {$t + $t_sample + $eval}]
    }
    set at ::boxrip::arrival::pwl_at
    set lines [list "* ripple: chains, replica and freeze driver" ".include $header" ".include $netlist" "" \
        "* clocks: CLK high through reset and sampling; START fires the chains after the short has settled" \
        "Vdd   vsupply 0 $vdd" \
        "Vclk  clk   0 [$at $starts $clk_spans $edge $vdd 0]" \
        "Vphib phib  0 [$at $starts $clk_spans $edge 0 $vdd]" \
        "Vst   start 0 [$at $starts $start_spans $edge $vdd 0]" \
        "Vpre  pre   0 [$at $starts $pre_spans $edge $vdd 0]" \
        "Vsamp samp  0 [$at $starts $samp_spans $edge $vdd 0]" \
        "Vshrt shrt  0 [$at $starts $short_spans $edge $vdd 0]" \
        ""]
    lappend lines {*}[::boxrip::arrival::sampler $vdd [::boxrip::arrival::pwl_values $starts $vp $edge] \
        [::boxrip::arrival::pwl_values $starts $vn $edge] $cs]
    lappend lines "* chains"
    # The supply node is not named vdd: with a node vdd on this instance line of 140 nodes and the header's
    # parameter vdd, ngspice left the chains' VDD unconnected (no supply current at the operating point).
    set tp {}
    set tn {}
    for {set k 1} {$k <= $cells} {incr k} { lappend tp tp$k; lappend tn tn$k }
    lappend lines "Xch start inp inn inra [join $tp] [join $tn] stop clk freeze freezeb clk phib pre vsupply 0 chains" ""
    set saved {v(start) v(stop) v(freeze) v(freezeb) v(inra)}
    foreach k [concat $tp $tn] { lappend saved v($k) }
    if {$m ne ""} {
        foreach ch {p n r} {
            for {set k 1} {$k <= ($ch eq "r" ? $m : $cells)} {incr k} { lappend saved v([out_node $ch $k $m]) }
        }
    }
    lappend lines ".control" {*}[::boxrip::ngspice::control] "save [join $saved]" [::boxrip::ngspice::tran 50e-12 $t]
    foreach conversion $plan t0 $starts {
        lassign $conversion start vinp vinn tag eval
        if {$tag eq "0"} { continue }
        set clk_fall [format %.6g [expr {$t0 + $t_sample}]]
        set td [format %.6g [expr {$t0 + $t_sample - 2 * $edge}]]
        lappend lines "meas tran stop_$tag when v(stop)=$half rise=1 td=$td" \
            "meas tran frz_$tag when v(freezeb)=$half fall=1 td=$td" \
            "meas tran frzr_$tag when v(freeze)=$half rise=1 td=$td" \
            "let stop_${tag}_ns = (stop_$tag - $clk_fall) * 1e9" \
            "let freeze_${tag}_ns = (frz_$tag - $clk_fall) * 1e9" \
            "let delta_${tag}_ps = (frz_$tag - stop_$tag) * 1e12" \
            "let skew_${tag}_ps = (frzr_$tag - frz_$tag) * 1e12" \
            "let tset_$tag = frz_$tag + $t_settle" \
            "meas tran vrep_$tag find v(inra) when v(start)=$half rise=1 td=$td" \
            "echo \"stop_${tag}_ns = \$&stop_${tag}_ns\"" \
            "echo \"freeze_${tag}_ns = \$&freeze_${tag}_ns\"" \
            "echo \"delta_${tag}_ps = \$&delta_${tag}_ps\"" \
            "echo \"skew_${tag}_ps = \$&skew_${tag}_ps\"" \
            "echo \"vrep_${tag} = \$&vrep_${tag}\""
        if {$vinn == $lowest} {
            lappend lines "meas tran fs_$tag when v(tn$cells)=$half rise=1 td=$td" \
                "let fs_${tag}_ns = (fs_$tag - $clk_fall) * 1e9" "echo \"fs_${tag}_ns = \$&fs_${tag}_ns\""
        }
        foreach ch {p n} {
            set sum {}
            for {set k 1} {$k <= $cells} {incr k} {
                lappend lines "meas tran ${ch}${k}_$tag find v(t${ch}$k) at=\$&tset_$tag" \
                    "let fired_${tag}_${ch}$k = ${ch}${k}_$tag gt $half" "echo \"fired_${tag}_${ch}$k = \$&fired_${tag}_${ch}$k\""
                lappend sum "fired_${tag}_${ch}$k"
            }
            lappend lines "let n${ch}_$tag = [join $sum +]" "echo \"n${ch}_$tag = \$&n${ch}_$tag\""
        }
        if {$m ne ""} {
            lappend lines "meas tran start_$tag when v(start)=$half rise=1 td=$td" "echo \"start_$tag = \$&start_$tag\"" \
                "echo \"freeze_at_$tag = \$&frz_$tag\""
            foreach ch {p n r} {
                for {set k 1} {$k <= ($ch eq "r" ? $m : $cells)} {incr k} {
                    lappend lines "meas tran out_${tag}_$ch$k when v([out_node $ch $k $m])=$half rise=1 td=$td" \
                        "echo \"out_${tag}_$ch$k = \$&out_${tag}_$ch$k\""
                }
            }
        }
    }
    lappend lines "rusage all" ".endc" ".end"
    return [join $lines \n]
}

# The figures of the run: every measured conversion's STOP, freeze, skew, full-scale arrival and counts,
# t_fs_ns, the later of the freeze and the full-scale cell, because the taps are captured at the freeze, and
# skew_ps, the largest skew of FREEZE's rise from FREEZEB's fall either way. With VCM given, the replica's
# input at the start edge against it, in mV.
proc ::ripple::report {text {vcm ""}} {
    variable measured
    set out {}
    set fig [dict create]
    foreach tag $measured {
        set names [list stop_${tag}_ns freeze_${tag}_ns delta_${tag}_ps skew_${tag}_ps vrep_$tag np_$tag nn_$tag]
        if {$tag in {after_idle after_full}} { lappend names fs_${tag}_ns }
        foreach name $names {
            if {![regexp -line "^$name = (.*)\$" $text -> v] || ![string is double -strict [string trim $v]]} {
                ::boxrip::fail "the simulation printed no number for $name: STOP, FREEZE, FREEZEB or the full-scale cell never came"
            }
            dict set fig $name [string trim $v]
            lappend out "$name = [string trim $v]"
        }
    }
    set worst 0.0
    foreach tag {after_idle after_full} {
        set t [expr {max([dict get $fig freeze_${tag}_ns], [dict get $fig fs_${tag}_ns])}]
        lappend out [format "t_fs_%s_ns = %.4f" $tag $t]
        set worst [expr {max($worst, $t)}]
    }
    set stops [lmap tag {after_full neg mid} {dict get $fig stop_${tag}_ns}]
    lappend out [format "stop_spread_ps = %.2f" [expr {([tcl::mathfunc::max {*}$stops] - [tcl::mathfunc::min {*}$stops]) * 1e3}]]
    set skew 0.0
    foreach tag $measured { set skew [expr {max($skew, abs([dict get $fig skew_${tag}_ps]))}] }
    lappend out [format "skew_ps = %.2f" $skew]
    if {$vcm ne ""} {
        foreach tag $measured { lappend out [format "vrep_%s_mv = %.2f" $tag [expr {([dict get $fig vrep_$tag] - $vcm) * 1e3}]] }
    }
    lappend out [format "t_fs_ns = %.4f" $worst]
    return [join $out \n]
}

# The fractional count of chain CH (p or n) at conversion TAG of a run with OUT times: the cells whose OUT
# rose by the freeze, a run from cell 1, plus the share of the next cell's delay gone by at the freeze
proc ::ripple::fractional {text tag ch} {
    set cells [::boxrip::conversion::cells]
    set tf [::boxrip::arrival::printed $text freeze_at_$tag]
    set last [::boxrip::arrival::printed $text start_$tag]
    if {$tf eq "" || $last eq ""} { ::boxrip::fail "conversion $tag has no freeze or no start edge" }
    for {set k 1} {$k <= $cells} {incr k} {
        set t [::boxrip::arrival::printed $text out_${tag}_$ch$k]
        if {$t ne "" && $t <= $tf} {
            if {$t < $last} { ::boxrip::fail "chain $ch at conversion $tag: cell $k rose before cell [expr {$k - 1}]" }
            set last $t
            continue
        }
        # the next cell never rose: the count is whole
        if {$t eq ""} { return [expr {double($k - 1)}] }
        return [expr {$k - 1 + ($tf - $last) / ($t - $last)}]
    }
    return [expr {double($cells)}]
}

# every measured conversion's fractional counts of P and N, and the difference between them at equal inputs
# (mid-scale)
proc ::ripple::fractional_report {text} {
    variable measured
    set out {}
    foreach tag $measured {
        foreach ch {p n} { lappend out [format "frac_%s_%s = %.3f" $ch $tag [fractional $text $tag $ch]] }
    }
    lappend out [format "frac_diff_mid = %.3f" [expr {[fractional $text mid p] - [fractional $text mid n]}]]
    return [join $out \n]
}

# ngspice's own account of a run's CPU: setup (netlist, expansion, parsing), transient, time points and
# iterations, as rusage prints them
proc ::ripple::usage_of {text} {
    set out {}
    foreach {name pattern} {
        load_s        {Netlist loading time}
        expand_s      {Subckt and Param expansion time}
        parse_s       {Netlist parsing time}
        transient_s   {Transient analysis time}
        timepoints    {Transient timepoints}
        rejected      {Rejected timepoints}
        iterations    {Transient iterations}
    } {
        if {![regexp -line "^$pattern = (\\S+)" $text -> v] || ![string is double -strict $v]} {
            ::boxrip::fail "the simulation printed no '$pattern'"
        }
        lappend out "$name = $v"
    }
    return [join $out \n]
}

# The bench. ARGV may hold, for study runs, -vcm V (a common mode other than design/params/domino.tcl's),
# -conversions N with -cut NS (N conversions at mid-scale, the last ending NS after CLK falls) for the
# cost of a conversion, and -fractional 1 for the fractional counts of P and N, from every cell's OUT. -gap NS
# moves the start edge to NS after CLK falls, as where EVAL waits for the sampling switches to open.
proc ::ripple::run {root argv} {
    set vdd [env_of SIGNOFF_VDD]
    set opts [::boxrip::options::parse "ripple bench" {
        vcm         {} positive {common mode (V)}
        conversions {} count    {conversions of a cost run}
        cut         {} positive {evaluation of the cost run's last conversion (ns)}
        fractional  0  bit      {1: the fractional counts of P and N from every cell's OUT}
        gap         {} positive {start edge after CLK falls (ns); default the conversion's}
    } $argv]
    set gap [dict get $opts gap]
    if {$gap ne ""} {
        set gap [expr {$gap * 1e-9}]
        if {$gap >= [::boxrip::conversion::half_period]} {
            ::boxrip::fail "ripple bench: -gap [dict get $opts gap] ns leaves no evaluation before CLK rises"
        }
        puts "gap_ns = [dict get $opts gap]"
    }
    set vcm [dict get $opts vcm]
    if {$vcm eq ""} { set vcm [dict get [::boxrip::params::read $root domino code] vcm] }
    puts "vcm = $vcm"
    set n [dict get $opts conversions]
    if {$n eq ""} {
        set m [expr {[dict get $opts fractional] ? [dict get [::boxrip::params::read $root domino code] m] : ""}]
        set deck [deck [env_of SIGNOFF_HEADER] [env_of SIGNOFF_NETLIST] $vdd [plan $vcm] $m $gap]
        set text [::boxrip::ngspice::run [env_of SIGNOFF_DIR] ripple $deck]
        puts [report $text $vcm]
        if {$m ne ""} { puts [fractional_report $text] }
        puts [usage_of $text]
        return
    }
    set cut [dict get $opts cut]
    set plan [cost_plan $vcm $n [expr {$cut eq "" ? "" : $cut * 1e-9}]]
    set text [::boxrip::ngspice::run [env_of SIGNOFF_DIR] ripple [deck [env_of SIGNOFF_HEADER] [env_of SIGNOFF_NETLIST] $vdd $plan "" $gap]]
    foreach name {stop_last_ns freeze_last_ns np_last nn_last} {
        set v [::boxrip::arrival::printed $text $name]
        if {$v eq ""} { ::boxrip::fail "the cost run printed no $name" }
        puts "$name = $v"
    }
    puts "conversions = $n"
    puts [usage_of $text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ripple::run $root $argv} err]} {
        puts stderr "ripple bench: $err"
        exit 1
    }
}
