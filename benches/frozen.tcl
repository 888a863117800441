# ----------------------------------------------------------------------------
# frozen.tcl  frozen counts of two chains and the replica
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool boxrip load.tcl]

set usage "usage: tclsh benches/frozen.tcl CORNER M VCM VD,VD,... \[-jobs N\] \[-leaf PATH\] \[-tstep S\] \[-seed N\] \[-serial\] \[-tag NAME\]
simulates chains P and N and the replica at each differential input VD (V), FREEZE from the replica's STOP
through a freeze driver, and prints the counts frozen at FREEZE's crossing beside the code model's
  -jobs N     runs at a time (one a VD)
  -leaf PATH  domino_cell netlist (default: the layout extracted with c parasitics)
  -tstep S    transient step (default: the arrival tables')
  -seed N     the kit's mismatch with seed N (tt_mm)
  -serial     one transient: a warm-up, then every VD in turn, as a mismatch sample would run
  -tag NAME   run folder build/frozen/CORNER_NAME"

namespace eval ::frozen {
    # FREEZE's track along two chains of 67 leaves, as a lumped capacitance (F)
    variable c_track 40e-15
}

# deck of a warm-up conversion at the first of PAIRS, then one conversion at each {VINP VINN} of PAIRS
proc ::frozen::deck {header leaf chain freeze vdd pairs window cs tstep} {
    variable c_track
    namespace upvar ::boxrip::arrival t_edge edge t_open t_open
    set t_sample [::boxrip::conversion::half_period]
    set t_gap $::boxrip::conversion::eval_gap
    set t_short [::boxrip::arrival::short_time]
    set cells [::boxrip::conversion::cells]
    lassign $::boxrip::conversion::pre pa pb
    set period [expr {$t_sample + $window}]
    set pairs [concat [list [lindex $pairs 0]] $pairs]
    set n [llength $pairs]
    set half [expr {$vdd / 2.0}]
    set pulses ::boxrip::arrival::pwl_pulses
    set steps ::boxrip::arrival::pwl_steps
    set lines [list "* frozen: chains P and N and the replica, FREEZE from STOP" $header ".param vdd=$vdd" \
        ".include $leaf" ".include $chain" ".include $freeze" "" \
        "* clocks" \
        "Vdd   vdd   0 $vdd" \
        "Vclk  clk   0 [$pulses $n $period 0 $t_sample $edge $vdd 0]" \
        "Vphi  phi   0 [$pulses $n $period 0 $t_sample $edge $vdd 0]" \
        "Vphib phib  0 [$pulses $n $period 0 $t_sample $edge 0 $vdd]" \
        "Vst   start 0 [$pulses $n $period 0 [expr {$t_sample + $t_gap}] $edge 0 $vdd]" \
        "Vpre  pre   0 [$pulses $n $period $pa $pb $edge $vdd 0]" \
        "Vsamp samp  0 [$pulses $n $period 0 [expr {$t_sample - $t_open}] $edge $vdd 0]" \
        "Vshrt shrt  0 [$pulses $n $period $t_short [expr {$period - 2 * $edge}] $edge $vdd 0]" ""]
    lappend lines {*}[::boxrip::arrival::sampler $vdd [$steps [lmap pr $pairs {lindex $pr 0}] $period $edge] \
        [$steps [lmap pr $pairs {lindex $pr 1}] $period $edge] $cs]
    lappend lines "* freeze driver" "Xfrz stop clk frz vdd 0 freeze"
    lappend lines "Ctrack frz 0 $c_track" "" "* chains"
    foreach c {p n r} in {inp inn inra} {
        set taps {}
        for {set k 1} {$k <= $cells} {incr k} { lappend taps t${c}$k }
        lappend lines "X$c start [join $taps] stop$c $in phi phib pre frz vdd 0 chain63"
    }
    lappend lines "Vstop stopr stop 0" ""
    set saved {v(start) v(stop) v(frz) v(inra)}
    foreach c {p n} {
        for {set k 1} {$k <= $cells} {incr k} { lappend saved v(t${c}$k) }
    }
    lappend lines ".control" "set num_threads=1" "option klu" "save [join $saved]" \
        "tran [format %.6g $tstep] [format %.6g [expr {$n * $period}]]"
    for {set j 1} {$j < $n} {incr j} {
        set t0 [format %.6g [expr {$j * $period + $t_sample - 2 * $edge}]]
        foreach {name what} [list tstart "v(start)=$half rise=1" tstop "v(stop)=$half rise=1" \
                tfreeze "v(frz)=$half rise=1" tfs "v(tn$cells)=$half fall=1"] {
            lappend lines "meas tran ${name}_$j when $what td=$t0" "echo \"${name}_$j = \$&${name}_$j\""
        }
        lappend lines "meas tran vrep_$j find v(inra) when v(start)=$half rise=1 td=$t0" "echo \"vrep_$j = \$&vrep_$j\""
        foreach c {p n} {
            for {set k 1} {$k <= $cells} {incr k} {
                lappend lines "meas tran v${c}${k}_$j find v(t${c}$k) when v(frz)=$half rise=1 td=$t0" \
                    "let l${c}${k}_$j = v${c}${k}_$j lt $half" "echo \"low_${c}${k}_$j = \$&l${c}${k}_$j\""
            }
        }
    }
    lappend lines "echo \"frozen_done = 1\"" ".endc" ".end"
    return [join $lines \n]
}

proc ::frozen::main {root argv} {
    set jobs 1
    set leaf ""
    set tstep ""
    set seed ""
    set serial 0
    set tag ""
    set args {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            -jobs   { set argv [lassign $argv jobs] }
            -leaf   { set argv [lassign $argv leaf] }
            -tstep  { set argv [lassign $argv tstep] }
            -seed   { set argv [lassign $argv seed] }
            -tag    { set argv [lassign $argv tag] }
            -serial { set serial 1 }
            -h { puts $::usage; return 0 }
            default { lappend args $a }
        }
    }
    if {[llength $args] != 4} { puts stderr $::usage; return 2 }
    lassign $args cn m vcm vds
    set kit [::boxrip::kit::get sky130]
    set corners [::boxrip::corners::read $root]
    set c [::boxrip::corners::get $corners $cn]
    set dir [file join $root build frozen [expr {$tag eq "" ? $cn : "${cn}_$tag"}]]
    file mkdir $dir
    if {$leaf eq ""} { set leaf [::boxrip::arrival::extract_leaf $root [file join $root build arrival]] }
    set leaf [file normalize $leaf]
    set chain [file join [file normalize $dir] chain63.spice]
    set fh [open $chain w]
    puts $fh [::boxrip::netlist::chain [::boxrip::conversion::cells] $m]
    close $fh
    set header [expr {$seed eq "" ? [::boxrip::char::header [::boxrip::kit::root sky130] $kit $c] \
        : [::boxrip::char::header [::boxrip::kit::root sky130] $kit $c $seed]}]
    set freeze [file join [file normalize $dir] freeze.spice]
    set fh [open $freeze w]
    puts $fh [::boxrip::netlist::freeze [::boxrip::params::read $root domino freeze]]
    close $fh
    set path [file join $root [dict get $kit tables] arrival $cn.tcl]
    set table [::boxrip::table::read $path]
    ::boxrip::table::check $table $path $cn $c [::boxrip::params::leaf [::boxrip::params::read $root domino]]
    if {$tstep eq ""} { set tstep [dict get $table tstep] }
    set vdlist [split $vds ,]
    set pairs [lmap vd $vdlist {list [expr {$vcm + $vd / 2.0}] [expr {$vcm - $vd / 2.0}]}]
    set runs {}
    if {$serial} {
        lappend runs [list [file join $dir serial] frozen [deck $header $leaf $chain $freeze [dict get $c vdd] $pairs \
            [::boxrip::conversion::half_period] [dict get $table cs] $tstep]]
    } else {
        foreach vd $vdlist pr $pairs {
            lappend runs [list [file join $dir vd$vd] frozen [deck $header $leaf $chain $freeze [dict get $c vdd] [list $pr] \
                [::boxrip::conversion::half_period] [dict get $table cs] $tstep]]
        }
    }
    set texts [::boxrip::ngspice::batch $runs $jobs]
    lassign [::boxrip::freeze::recorded_or_estimate $root sky130 [list $cn]] deltas source
    set delta [dict get $deltas $cn]
    set tstop_model [::boxrip::transfer::stop_time $table $m $vcm]
    puts "corner = $cn"
    puts "m = $m"
    puts "vcm = $vcm"
    puts "tstep_ps = [expr {$tstep * 1e12}]"
    puts "seed = [expr {$seed eq "" ? "none" : $seed}]"
    puts "delta_source = $source"
    puts [format "delta_model_ps = %.1f" [expr {$delta * 1e12}]]
    puts [format "tstop_model_ns = %.3f" [expr {$tstop_model * 1e9}]]
    set j 0
    foreach vd $vdlist pr $pairs {
        incr j
        if {$serial} { set text [lindex $texts 0]; set cv $j } else { set text [lindex $texts [expr {$j - 1}]]; set cv 1 }
        if {![regexp -line {^frozen_done = 1$} $text]} { ::boxrip::fail "the run at Vd $vd did not finish its measures" }
        foreach name {tstart tstop tfreeze vrep} {
            set $name [::boxrip::arrival::printed $text ${name}_$cv]
            if {[set $name] eq ""} { ::boxrip::fail "the run at Vd $vd printed no $name" }
        }
        set tfs [::boxrip::arrival::printed $text tfs_$cv]
        # a fall after this conversion's evaluation belongs to the next one
        if {$tfs ne "" && $tfs - $tstart > [::boxrip::conversion::half_period]} { set tfs "" }
        set counts {}
        foreach ch {p n} {
            set n 0
            set seen_high 0
            for {set k 1} {$k <= [::boxrip::conversion::cells]} {incr k} {
                set low [::boxrip::arrival::printed $text low_$ch${k}_$cv]
                if {$low ni {0 1}} { ::boxrip::fail "the run at Vd $vd printed low_$ch${k}_$cv = '$low'" }
                if {$low && $seen_high} { ::boxrip::fail "chain $ch at Vd $vd: tap $k is low after a high one" }
                if {$low} { incr n } else { set seen_high 1 }
            }
            lappend counts $n
        }
        lassign $counts np nn
        lassign $pr vinp vinn
        set tf_sim [expr {$tfreeze - $tstart}]
        set tf_model [::boxrip::transfer::freeze_time $tstop_model $delta [::boxrip::conversion::clk_rise]]
        set tg [string map {- m . p} $vd]
        puts [format "tstop_sim_ns_%s = %.3f" $tg [expr {($tstop - $tstart) * 1e9}]]
        puts [format "delta_sim_ps_%s = %.1f" $tg [expr {($tfreeze - $tstop) * 1e12}]]
        puts [format "vrep_mv_%s = %.2f" $tg [expr {($vrep - $vcm) * 1e3}]]
        puts [expr {$tfs eq "" ? "tfs_ns_$tg = none" : [format "tfs_ns_%s = %.4f" $tg [expr {($tfs - $tstart) * 1e9}]]}]
        puts "np_sim_$tg = $np"
        puts "nn_sim_$tg = $nn"
        foreach ch {np nn} v [list $vinp $vinn] {
            if {$v > [lindex [dict get $table inputs] end]} {
                # above the table's top input no cell fires within the window
                puts "${ch}_model_$tg = 0"
                puts "${ch}_model_simfreeze_$tg = 0"
                continue
            }
            puts [format "%s_model_%s = %.2f" $ch $tg [::boxrip::table::count_cont $table $v $tf_model]]
            puts [format "%s_model_simfreeze_%s = %.2f" $ch $tg [::boxrip::table::count_cont $table $v $tf_sim]]
        }
    }
    return 0
}

if {[catch {exit [::frozen::main $root $argv]} err]} {
    puts stderr "frozen: $err"
    exit 1
}
