# tool/boxrip/delaybench.tcl: the delay bench (benches/delay.tcl, a command bench of the sign-off run).
# It runs ngspice on benches/delay.spice with the corner's header and the netlist under test, reads the
# simulated delays, predicts the same delays with tool/boxrip/domino.tcl at the committed sizes and the
# corner's device table, and prints both with err_pct, the worst of the three |predicted - simulated| /
# simulated x 100 (row delay_model). A prediction that never trips stands as never_windows evaluation windows.
namespace eval ::boxrip::delaybench {
    # the bench's evaluation window and reset after PRE, as benches/delay.spice drives them (s)
    variable teval 25e-9
    variable t_reset 21e-9
    # the chain of the bench: 8 cells on one 2 pF MIM; the measured cell is cell 5
    variable cells 8
    variable cell 5
    # the simulated figures the deck prints, low, middle and high Vin
    variable names {delay_lo_ps delay_mid_ps delay_hi_ps}
}

# the Vin points of the deck (its .param vlo vmid vhi line), low to high
proc ::boxrip::delaybench::vin_points {deck} {
    if {![regexp -line {^\.param\s+vlo=(\S+)\s+vmid=(\S+)\s+vhi=(\S+)\s*$} $deck -> lo mid hi]} {
        ::boxrip::fail "the delay deck has no '.param vlo=... vmid=... vhi=...' line"
    }
    foreach v [list $lo $mid $hi] {
        if {![string is double -strict $v]} { ::boxrip::fail "the delay deck's Vin point '$v' is not a number" }
    }
    return [list $lo $mid $hi]
}

# figures NAMES from ngspice's output TEXT: lines 'name = number'; each must be there once, as a number
proc ::boxrip::delaybench::figures {text names} {
    set out [dict create]
    foreach name $names {
        set hits [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $text]
        if {[llength $hits] == 0} { ::boxrip::fail "the simulation printed no $name" }
        if {[llength $hits] > 2} { ::boxrip::fail "the simulation printed $name more than once" }
        set v [lindex $hits 1]
        if {![string is double -strict $v]} { ::boxrip::fail "the simulation printed $name = '$v', not a number" }
        dict set out $name $v
    }
    return $out
}

# the worst relative error (%) of predictions PRED against simulations SIM (both lists, in ps, same order)
proc ::boxrip::delaybench::err_pct {pred sim} {
    if {[llength $pred] != [llength $sim] || [llength $sim] == 0} {
        ::boxrip::fail "err_pct: [llength $pred] predictions against [llength $sim] simulations"
    }
    set worst 0.0
    foreach p $pred s $sim {
        if {![string is double -strict $p] || ![string is double -strict $s] || $s <= 0} {
            ::boxrip::fail "err_pct: cannot compare prediction '$p' with simulation '$s'"
        }
        set e [expr {abs(double($p) - $s) / double($s) * 100.0}]
        if {$e > $worst} { set worst $e }
    }
    return $worst
}

# a prediction in ps: "never" stands as never_windows evaluation windows, past any cell's delay
proc ::boxrip::delaybench::as_ps {t} {
    variable teval
    if {$t eq "never"} { return [expr {$::boxrip::domino::never_windows * $teval * 1e12}] }
    return [expr {$t * 1e12}]
}

# predicted delays (s or never) at VINS for CORNER, at the committed sizes
proc ::boxrip::delaybench::predict {root kitname corner vins} {
    variable teval
    variable t_reset
    variable cells
    variable cell
    set sizes [::boxrip::params::read $root domino]
    set tab [::boxrip::devices::load $root $kitname $corner]
    set geo [::boxrip::size::geometry $root $sizes]
    set m [::boxrip::domino::model $tab $geo $sizes $cells [dict get $tab mim c] $t_reset]
    set out {}
    foreach vin $vins { lappend out [::boxrip::domino::delay $tab $m $vin $cell $teval] }
    return $out
}

# the report: simulated and predicted delays, each error and the worst; FIG holds the simulated figures
proc ::boxrip::delaybench::report {vins pred fig} {
    variable names
    set lines {}
    set sim {}
    set pps {}
    foreach vin $vins name $names p $pred tag {lo mid hi} {
        set s [dict get $fig $name]
        set pp [as_ps $p]
        lappend sim $s
        lappend pps $pp
        lappend lines "vin_${tag}_v = $vin" "$name = $s" "predicted_${tag}_ps = [format %.2f $pp]" \
            "err_${tag}_pct = [format %.2f [err_pct [list $pp] [list $s]]]"
    }
    lappend lines "err_pct = [format %.2f [err_pct $pps $sim]]"
    return [join $lines \n]
}
