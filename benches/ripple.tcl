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
    variable plan {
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
}

proc ::ripple::env_of {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        ::boxrip::fail "$name is not set: the sign-off command runs this bench (signoff sim signoff/adc6.toml ripple)"
    }
    return $::env($name)
}

# the deck: chains as extracted, held inputs on MIM capacitors, the replica's halves shorted after sampling
proc ::ripple::deck {header netlist vdd vcm} {
    variable t_measured
    variable v_end
    variable cs
    variable plan
    namespace upvar ::boxrip::arrival t_edge edge t_open t_open
    set t_sample [::boxrip::conversion::half_period]
    set t_eval $t_sample
    set gap $::boxrip::conversion::eval_gap
    set t_short [::boxrip::arrival::short_time]
    set cells [::boxrip::conversion::cells]
    lassign $::boxrip::conversion::pre pa pb
    set half [expr {$vdd / 2.0}]
    set inputs [dict create fs [list [expr {2 * $vcm - $v_end}] $v_end] neg [list $v_end [expr {2 * $vcm - $v_end}]] \
        mid [list $vcm $vcm] low [list $v_end $v_end]]
    set starts {}
    set t 0.0
    set vp {}
    set vn {}
    set start_spans {}
    set clk_spans {}
    set pre_spans {}
    set samp_spans {}
    set short_spans {}
    foreach {start in tag} $plan {
        lappend starts $t
        set eval [expr {$tag eq "0" ? $t_eval : $t_measured}]
        lappend vp [lindex [dict get $inputs $in] 0]
        lappend vn [lindex [dict get $inputs $in] 1]
        lappend clk_spans [list 0 $t_sample]
        lappend start_spans [expr {$start eq "fire" ? [list [expr {$t_sample + $gap}] [expr {$t_sample + $eval}]] : {}}]
        lappend pre_spans [list $pa $pb]
        lappend samp_spans [list 0 [expr {$t_sample - $t_open}]]
        lappend short_spans [list $t_short [expr {$t_sample + $eval - 2 * $edge}]]
        set t [expr {$t + $t_sample + $eval}]
    }
    set at ::boxrip::arrival::pwl_at
    set lines [list "* ripple: chains, replica and freeze driver at full scale" ".include $header" ".include $netlist" "" \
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
    lappend lines "Xch start inp inn inra [join $tp] [join $tn] stop clk freeze clk phib pre vsupply 0 chains" ""
    set saved {v(start) v(stop) v(freeze) v(inra)}
    foreach k [concat $tp $tn] { lappend saved v($k) }
    lappend lines ".control" "set num_threads=1" "option klu" "save [join $saved]" "tran 50p [format %.6g $t]"
    set c 0
    foreach {start in tag} $plan t0 $starts {
        incr c
        if {$tag eq "0"} { continue }
        set clk_fall [format %.6g [expr {$t0 + $t_sample}]]
        set td [format %.6g [expr {$t0 + $t_sample - 2 * $edge}]]
        lappend lines "meas tran stop_$tag when v(stop)=$half rise=1 td=$td" \
            "meas tran frz_$tag when v(freeze)=$half rise=1 td=$td" \
            "let stop_${tag}_ns = (stop_$tag - $clk_fall) * 1e9" \
            "let freeze_${tag}_ns = (frz_$tag - $clk_fall) * 1e9" \
            "let delta_${tag}_ps = (frz_$tag - stop_$tag) * 1e12" \
            "meas tran vrep_$tag find v(inra) when v(start)=$half rise=1 td=$td" \
            "echo \"stop_${tag}_ns = \$&stop_${tag}_ns\"" \
            "echo \"freeze_${tag}_ns = \$&freeze_${tag}_ns\"" \
            "echo \"delta_${tag}_ps = \$&delta_${tag}_ps\"" \
            "echo \"vrep_${tag} = \$&vrep_${tag}\""
        if {$in eq "fs"} {
            lappend lines "meas tran fs_$tag when v(tn$cells)=$half fall=1 td=$td" \
                "let fs_${tag}_ns = (fs_$tag - $clk_fall) * 1e9" "echo \"fs_${tag}_ns = \$&fs_${tag}_ns\""
        }
        foreach ch {p n} {
            set sum {}
            for {set k 1} {$k <= $cells} {incr k} {
                lappend lines "meas tran ${ch}${k}_$tag find v(t${ch}$k) when v(freeze)=$half rise=1 td=$td"
                lappend sum "(${ch}${k}_$tag lt $half)"
            }
            lappend lines "let n${ch}_$tag = [join $sum +]" "echo \"n${ch}_$tag = \$&n${ch}_$tag\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# the figures of the run: every measured conversion's STOP, full-scale arrival and counts, and t_fs_ns
proc ::ripple::report {text} {
    variable measured
    set out {}
    set fig [dict create]
    foreach tag $measured {
        set names [list stop_${tag}_ns freeze_${tag}_ns delta_${tag}_ps vrep_$tag np_$tag nn_$tag]
        if {$tag in {after_idle after_full}} { lappend names fs_${tag}_ns }
        foreach name $names {
            if {![regexp -line "^$name = (.*)\$" $text -> v] || ![string is double -strict [string trim $v]]} {
                ::boxrip::fail "the simulation printed no number for $name: STOP, the full-scale cell or FREEZE never came"
            }
            dict set fig $name [string trim $v]
            lappend out "$name = [string trim $v]"
        }
    }
    set worst 0.0
    foreach tag {after_idle after_full} {
        set t [expr {max([dict get $fig stop_${tag}_ns], [dict get $fig fs_${tag}_ns])}]
        lappend out [format "t_fs_%s_ns = %.4f" $tag $t]
        set worst [expr {max($worst, $t)}]
    }
    set stops [lmap tag {after_full neg mid} {dict get $fig stop_${tag}_ns}]
    lappend out [format "stop_spread_ps = %.2f" [expr {([tcl::mathfunc::max {*}$stops] - [tcl::mathfunc::min {*}$stops]) * 1e3}]]
    lappend out [format "t_fs_ns = %.4f" $worst]
    return [join $out \n]
}

proc ::ripple::run {root} {
    set vdd [env_of SIGNOFF_VDD]
    set code [::boxrip::params::read $root domino code]
    set deck [deck [env_of SIGNOFF_HEADER] [env_of SIGNOFF_NETLIST] $vdd [dict get $code vcm]]
    set text [::boxrip::ngspice::run [env_of SIGNOFF_DIR] ripple $deck]
    puts [report $text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ripple::run $root} err]} {
        puts stderr "ripple bench: $err"
        exit 1
    }
}
