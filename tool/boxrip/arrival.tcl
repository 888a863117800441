# ----------------------------------------------------------------------------
# arrival.tcl  arrival tables of the 63-cell chain
# ----------------------------------------------------------------------------
namespace eval ::boxrip::arrival {
    # option, default, kind, description
    variable options {
        corner   {}            text     {corners, comma-separated (default: every corner of the specification)}
        jobs     1             count    {ngspice runs at a time, one thread each}
        leaf     {}            text     {domino_cell netlist to simulate (default: the layout extracted with c parasitics)}
        step     0.025         positive {input step (V)}
        bottom   0.05          positive {lowest held input (V)}
        above    0.2           positive {inputs run to this far above the predicted pass limit (V)}
        window   40e-9         positive {measured evaluation after the start edge (s)}
        cs       31.5          positive {side of the square MIM sampling capacitor (um)}
        tstep    50e-12        positive {first transient step (s); the step then follows the truncation error}
        out      {}            text     {folder of the tables (default: models/KIT/arrival)}
        kit      sky130        text     {process kit}
        seeds    {}            text     {mismatch seeds FIRST-LAST at tt: one chain a seed through every -mcinputs, and seed 0 without mismatch}
        mcinputs 0.05:1.05:0.1 text     {held inputs of the mismatch chains LO:HI:STEP (V)}
    }

    # Clocks are those of tool/boxrip/conversion.tcl: reset and sampling for CLK's half period, PRE inside
    # reset, and the start edge (EVAL) after reset ends and FREEZE falls, so that the taps are open and low
    # before the first cell fires. The sampling switch opens t_open before reset ends, and
    # the halves of Cs_r are shorted t_short after that.
    variable t_edge  100e-12
    variable t_open  0.5e-9
    variable t_short 0.1e-9

    # halves of the replica's Cs_r (um): A square, B longer (the sampler proc says why)
    # B's extra length was 2.2 um for a replica of 67 leaves; its VIN wiring and Mn sources are a leaf's
    # each, so the replica of M + 4 = 22 leaves takes 2.2 x 22 / 67 = 0.72 um.
    variable cs_half   22.3
    variable cs_half_b 23.0
}

proc ::boxrip::arrival::usage {} {
    variable options
    return [::boxrip::options::usage arrival [list \
        "writes the arrival time of every tap of chain63 against the held input, one table a corner," \
        "from ngspice runs of the chain (warm-up conversion, then the measured one)"] $options]
}

proc ::boxrip::arrival::parse {argv} {
    variable options
    set opts [::boxrip::options::parse arrival $options $argv]
    if {[dict exists $opts help]} { return $opts }
    set seeds [dict get $opts seeds]
    if {$seeds ne "" && (![regexp {^([0-9]+)-([0-9]+)$} $seeds -> first last] || $first < 1 || $last < $first)} {
        ::boxrip::options::bad arrival seeds $seeds "FIRST-LAST with 1 <= FIRST <= LAST"
    }
    dict set opts mcvalues [::boxrip::options::sweep arrival mcinputs [dict get $opts mcinputs]]
    return $opts
}

# the time the halves of Cs_r are shorted after reset begins (s)
proc ::boxrip::arrival::short_time {} {
    variable t_open
    variable t_short
    return [expr {double([format %.6e [expr {[::boxrip::conversion::half_period] - $t_open + $t_short}]])}]
}

# ---- the deck -----------------------------------------------------------------

# piecewise-linear source of VALUES (one per conversion) that changes at the start of each reset
proc ::boxrip::arrival::pwl_steps {values period edge} {
    set pts [list 0 [lindex $values 0]]
    for {set c 1} {$c < [llength $values]} {incr c} {
        set t [expr {$c * $period}]
        lappend pts [format %.6g $t] [lindex $values [expr {$c - 1}]] [format %.6g [expr {$t + $edge}]] [lindex $values $c]
    }
    return "pwl([join $pts])"
}

# a source at HI within each interval {A B} of each conversion and LO elsewhere, with edges of EDGE
proc ::boxrip::arrival::pwl_pulses {n period a b edge hi lo} {
    set starts {}
    for {set c 0} {$c < $n} {incr c} { lappend starts [expr {$c * $period}] }
    return [pwl_at $starts [lrepeat $n [list $a $b]] $edge $hi $lo]
}

# the same for conversions that start at STARTS, with their own intervals SPANS ({A B} each, or {} for none)
proc ::boxrip::arrival::pwl_at {starts spans edge hi lo} {
    set first [lindex $spans 0]
    set pts [list 0 [expr {[llength $first] && [lindex $first 0] == 0 ? $hi : $lo}]]
    foreach t0 $starts span $spans {
        if {![llength $span]} { continue }
        lassign $span a b
        if {$t0 > 0 || $a > 0} {
            lappend pts [format %.6g [expr {$t0 + $a}]] $lo [format %.6g [expr {$t0 + $a + $edge}]] $hi
        }
        lappend pts [format %.6g [expr {$t0 + $b}]] $hi [format %.6g [expr {$t0 + $b + $edge}]] $lo
    }
    return "pwl([join $pts])"
}

# piecewise-linear source of VALUES (one per conversion) that changes at each conversion's start in STARTS
proc ::boxrip::arrival::pwl_values {starts values edge} {
    set pts [list 0 [lindex $values 0]]
    for {set c 1} {$c < [llength $values]} {incr c} {
        set t [lindex $starts $c]
        lappend pts [format %.6g $t] [lindex $values [expr {$c - 1}]] [format %.6g [expr {$t + $edge}]] [lindex $values $c]
    }
    return "pwl([join $pts])"
}

# The sampler as the chain benches hold it until it is drawn: VINP and VINN (sources VP and VN) on Cs of CS um
# through switches that SAMP opens, and the replica's halves of Cs_r on VINP and VINN, shorted by SHRT once
# sampling ends. Half B is longer by the replica chain's own VIN capacitance (about 100 fF for 67 leaves),
# which samples VINP on half A's side; with equal halves the shorted node moves by 24 mV per volt of Vd at tt.
proc ::boxrip::arrival::sampler {vdd vp vn cs} {
    variable cs_half
    variable cs_half_b
    return [list \
        ".model swsample sw vt=[expr {$vdd / 2.0}] vh=0.05 ron=100 roff=1e12" "" \
        "* held inputs" \
        "Vp    sp    0 $vp" \
        "Vn    sn    0 $vn" \
        "Sp    inp   sp samp 0 swsample" \
        "Sn    inn   sn samp 0 swsample" \
        "XCsp  inp   0 sky130_fd_pr__cap_mim_m3_1 w=$cs l=$cs" \
        "XCsn  inn   0 sky130_fd_pr__cap_mim_m3_1 w=$cs l=$cs" \
        "* replica: halves of Cs_r on VINP and VINN, shorted once sampling ends" \
        "Sra   inra  sp samp 0 swsample" \
        "Srb   inrb  sn samp 0 swsample" \
        "Srs   inra  inrb shrt 0 swsample" \
        "XCra  inra  0 sky130_fd_pr__cap_mim_m3_1 w=$cs_half l=$cs_half" \
        "XCrb  inrb  0 sky130_fd_pr__cap_mim_m3_1 w=$cs_half_b l=$cs_half" ""]
}

# One chain on its own sampling capacitor, one conversion a held input: INPUTS (V) in turn, each after a
# reset, the first one twice (warm-up). Prints tstart_J and tap_J_K (rise of tap K through VDD/2) and
# fired_J_K (1 where tap K is above VDD/2 at tend_J, the end of conversion J); a tap that never rises prints
# empty.
proc ::boxrip::arrival::deck {header leaf chain vdd inputs window cs tstep} {
    variable t_edge
    variable t_open
    set cells [::boxrip::conversion::cells]
    set t_sample [::boxrip::conversion::half_period]
    set t_gap $::boxrip::conversion::eval_gap
    set values [concat [lindex $inputs 0] $inputs]
    set n [llength $values]
    set period [expr {$t_sample + $window}]
    set half [expr {$vdd / 2.0}]
    lassign $::boxrip::conversion::pre pa pb
    set lines [list "* arrival: chain63 against the held input" $header ".param vdd=$vdd" \
        ".include $leaf" ".include $chain" "" \
        "* clocks" \
        "Vdd   vdd   0 $vdd" \
        "Vphi  phi   0 [pwl_pulses $n $period 0 $t_sample $t_edge $vdd 0]" \
        "Vphib phib  0 [pwl_pulses $n $period 0 $t_sample $t_edge 0 $vdd]" \
        "Vst   start 0 [pwl_pulses $n $period 0 [expr {$t_sample + $t_gap}] $t_edge 0 $vdd]" \
        "Vfrz  frz   0 [pwl_pulses $n $period 0 $t_sample $t_edge $vdd 0]" \
        "Vfrzb frzb  0 [pwl_pulses $n $period 0 $t_sample $t_edge 0 $vdd]" \
        "Vpre  pre   0 [pwl_pulses $n $period $pa $pb $t_edge $vdd 0]" \
        "Vsamp samp  0 [pwl_pulses $n $period 0 [expr {$t_sample - $t_open}] $t_edge $vdd 0]" \
        ".model swsample sw vt=[expr {$vdd / 2.0}] vh=0.05 ron=100 roff=1e12" "" \
        "* held input" \
        "Vs    s     0 [pwl_steps $values $period $t_edge]" \
        "Ss    in    s samp 0 swsample" \
        "XCs   in    0 sky130_fd_pr__cap_mim_m3_1 w=$cs l=$cs" "" \
        "* chain" ]
    set taps {}
    for {set k 1} {$k <= $cells} {incr k} { lappend taps t$k }
    lappend lines "Xc start [join $taps] stop in phi phib pre frz frzb vdd 0 chain63" ""
    lappend lines ".control" {*}[::boxrip::ngspice::control] [::boxrip::ngspice::tran $tstep [expr {$n * $period}]]
    for {set j 1} {$j < $n} {incr j} {
        set t0 [expr {$j * $period + $t_sample - 2 * $t_edge}]
        set tend [expr {($j + 1) * $period - 2 * $t_edge}]
        lappend lines "meas tran tstart_$j when v(start)=$half rise=1 td=[format %.6g $t0]" \
            "echo \"tstart_$j = \$&tstart_$j\"" "echo \"tend_$j = [format %.6g $tend]\""
        for {set k 1} {$k <= $cells} {incr k} {
            lappend lines "meas tran tap_${j}_$k when v(t$k)=$half rise=1 td=[format %.6g $t0]" \
                "echo \"tap_${j}_$k = \$&tap_${j}_$k\"" \
                "meas tran v_${j}_$k find v(t$k) at=[format %.6g $tend]" \
                "let fired_${j}_$k = v_${j}_$k gt $half" \
                "echo \"fired_${j}_$k = \$&fired_${j}_$k\""
        }
    }
    lappend lines "echo \"arrival_done = 1\"" ".endc" ".end"
    return [join $lines \n]
}

# the value printed as 'NAME = VALUE' in TEXT: the number, "" where it printed empty; absent is an error
proc ::boxrip::arrival::printed {text name} {
    if {![regexp -line "^$name = (.*)\$" $text -> v]} { ::boxrip::fail "the run printed no $name" }
    set v [string trim $v]
    if {$v ne "" && ![string is double -strict $v]} { ::boxrip::fail "the run printed $name = '$v', not a number" }
    return $v
}

# rows of arrival times (s, or none) of the measured conversions of one run's TEXT
proc ::boxrip::arrival::rows {text conversions} {
    set cells [::boxrip::conversion::cells]
    set late 10e-12
    if {![regexp -line {^arrival_done = 1$} $text]} { ::boxrip::fail "the run did not finish its measures" }
    set out {}
    for {set j 1} {$j <= $conversions} {incr j} {
        set t0 [printed $text tstart_$j]
        if {$t0 eq ""} { ::boxrip::fail "conversion $j has no start edge" }
        set tend [printed $text tend_$j]
        if {$tend eq ""} { ::boxrip::fail "conversion $j has no end" }
        set row {}
        for {set k 1} {$k <= $cells} {incr k} {
            set t [printed $text tap_${j}_$k]
            set fired [printed $text fired_${j}_$k]
            if {$fired ni {0 1}} { ::boxrip::fail "the run printed fired_${j}_$k = '$fired'" }
            # A tap that rises after its conversion's end, or at it within the printed digits, counts as never.
            if {$t eq "" || $t > $tend || (!$fired && $t >= $tend - $late)} {
                if {$fired && $t eq ""} { ::boxrip::fail "tap $k of conversion $j is high but never rose" }
                lappend row none
            } else {
                if {!$fired} { ::boxrip::fail "tap $k of conversion $j rose but is low at the end" }
                lappend row [format %.5g [expr {$t - $t0}]]
            }
        }
        lappend out $row
    }
    return $out
}

# ---- the table file ---------------------------------------------------------------

proc ::boxrip::arrival::write {path table command} {
    set rule "# [string repeat - 76]"
    set lines [list $rule "# [file tail $path]  chain63 arrival times of corner [dict get $table corner]" $rule \
        "# Generated by tool/boxrip/arrival.tcl ($command); do not edit." \
        "# Arrival of each tap after the start edge (s), one row an input (V), none where it never rose." \
        "set arrival \{"]
    foreach key {corner process vdd temp res cap leaf sizes cs window tstep options} {
        lappend lines [format "    %-7s %s" $key [list [dict get $table $key]]]
    }
    lappend lines "    inputs \{[dict get $table inputs]\}" "    rows \{"
    foreach row [dict get $table rows] { lappend lines "        \{$row\}" }
    lappend lines "    \}" "\}"
    file mkdir [file dirname $path]
    set fh [open $path.tmp w]
    puts $fh [join $lines \n]
    close $fh
    file rename -force $path.tmp $path
}

# ---- the leaf ----------------------------------------------------------------------

# the drawn leaf extracted with c parasitics, through the sign-off command's extraction
proc ::boxrip::arrival::extract_leaf {root dir} {
    if {![file exists [file join $root build gds domino_cell.gds]]} {
        ::boxrip::fail "no build/gds/domino_cell.gds; type make layout"
    }
    file mkdir $dir
    set config [file join $dir leaf.toml]
    set fh [open $config w]
    puts $fh [join [list "include = \"signoff/adc6.limits.toml\"" "name = \"leaf\"" "\[library\]" \
        "cells = \[\"domino_cell\"\]" "layout = \"build/gds/{cell}.gds\"" "schematic = \"design/{cell}.spice\"" \
        "\[\[cell\]\]" "name = \"domino_cell\"" "ports = \"IN OUT TB VIN PHI PHIB PRE FREEZE FREEZEB VDD VSS\"" \
        "parasitics = \"c\""] \n]
    close $fh
    # The leaf is extracted into DIR, not the shared build/extracted, so that no other extraction meets it.
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract --out [file join $dir signoff] --to $dir $config domino_cell 2>@1} out]
    cd $here
    set netlist [file join $dir domino_cell.spice]
    if {$failed || ![file exists $netlist]} {
        set why [lsearch -inline -regexp [split $out \n] {FAIL|rror}]
        ::boxrip::fail "signoff extract failed: [expr {$why eq "" ? [lindex [split $out \n] 0] : [string trim $why]}]"
    }
    set leaf [file join $dir leaf_c.spice]
    file copy -force $netlist $leaf
    return $leaf
}

# ---- main -------------------------------------------------------------------------

proc ::boxrip::arrival::progress {done total} {
    puts "\[$done/$total\] runs done"
    flush stdout
}

proc ::boxrip::arrival::main {root argv} {
    set opts [parse $argv]
    if {[dict exists $opts help]} { puts [usage]; return 0 }
    set kitname [dict get $opts kit]
    set kit [::boxrip::kit::get $kitname]
    set pdkdir [::boxrip::kit::root $kitname]
    set specs [::boxrip::corners::read $root]
    set want [::boxrip::corners::chosen $specs [dict get $opts corner]]
    if {[dict get $opts seeds] ne "" && [dict get $opts corner] ni {"" tt}} {
        ::boxrip::refuse "arrival: -seeds runs at tt only; -corner [dict get $opts corner] is not tt; type boxrip arrival -h"
    }
    set out [dict get $opts out]
    if {$out eq ""} { set out [file join $root [dict get $kit tables] arrival] }
    set dir [file join $root build arrival]
    set leaf [dict get $opts leaf]
    if {$leaf eq ""} {
        set leaf [extract_leaf $root $dir]
        set leafname "domino_cell extracted, c"
    } else {
        if {![file readable $leaf]} { ::boxrip::refuse "arrival: cannot read the leaf '$leaf'" }
        set leaf [file normalize $leaf]
        set leafname [file tail $leaf]
    }
    file mkdir $dir
    set chain [file join [file normalize $dir] chain63.spice]
    set fh [open $chain w]
    puts $fh [::boxrip::netlist::chain [::boxrip::conversion::cells] 1]
    close $fh
    set sizes [::boxrip::params::read $root domino]
    if {[dict get $opts seeds] ne ""} {
        return [mismatch $root $opts $kit $pdkdir $specs $leaf $leafname $chain $sizes $out $argv]
    }
    set step [dict get $opts step]
    set runs {}
    set plan {}
    foreach corner $want {
        set spec [dict get $specs $corner]
        set tab [::boxrip::devices::load $root $kitname $corner]
        set top [expr {[::boxrip::domino::pass_limit $tab] + [dict get $opts above]}]
        set header [::boxrip::char::header $pdkdir $kit $spec]
        set inputs {}
        for {set i 0} {1} {incr i} {
            set v [expr {[dict get $opts bottom] + $i * $step}]
            if {$v > $top + 1e-9} { break }
            lappend inputs [format %.4f $v]
        }
        dict set plan $corner $inputs
        foreach v $inputs {
            lappend runs [list [file join $dir $corner v$v] arrival \
                [deck $header $leaf $chain [dict get $spec vdd] [list $v] [dict get $opts window] [dict get $opts cs] [dict get $opts tstep]]]
        }
    }
    puts "arrival: [llength $runs] runs, [dict get $opts jobs] at a time, in build/arrival"
    set texts [::boxrip::ngspice::batch $runs [dict get $opts jobs] ::boxrip::arrival::progress]
    set command "boxrip arrival [join [lrange $argv 0 end]]"
    set k 0
    set short {}
    foreach corner $want {
        set spec [dict get $specs $corner]
        set rows {}
        foreach v [dict get $plan $corner] {
            lappend rows [lindex [rows [lindex $texts $k] 1] 0]
            incr k
        }
        set table [dict merge $spec [dict create corner $corner leaf $leafname sizes [::boxrip::params::leaf $sizes] cs [dict get $opts cs] \
            window [dict get $opts window] tstep [dict get $opts tstep] options $::boxrip::ngspice::options \
            inputs [dict get $plan $corner] rows $rows]]
        set path [file join $out $corner.tcl]
        write $path $table $command
        puts "wrote $path"
        if {[lindex $rows end 0] ne "none"} { lappend short $corner }
    }
    if {[llength $short]} {
        ::boxrip::fail "arrival: cell 1 still fires at the top input at [join $short {, }]; raise -above"
    }
    return 0
}

# ---- mismatch ------------------------------------------------------------------------

# One chain a seed at tt with the kit's mismatch, and seed 0 without, each through every held input in turn;
# writes tt_mm.tcl with the rows of every seed.
proc ::boxrip::arrival::mismatch {root opts kit pdkdir specs leaf leafname chain sizes out argv} {
    regexp {^([0-9]+)-([0-9]+)$} [dict get $opts seeds] -> first last
    set inputs [dict get $opts mcvalues]
    set spec [::boxrip::corners::get $specs tt]
    set dir [file join $root build arrival tt_mm]
    set seeds [list 0]
    for {set seed $first} {$seed <= $last} {incr seed} { lappend seeds $seed }
    set runs {}
    foreach seed $seeds {
        set header [::boxrip::char::header $pdkdir $kit $spec [expr {$seed == 0 ? "" : $seed}]]
        lappend runs [list [file join $dir seed$seed] arrival \
            [deck $header $leaf $chain [dict get $spec vdd] $inputs [dict get $opts window] [dict get $opts cs] [dict get $opts tstep]]]
    }
    puts "arrival: [llength $runs] mismatch runs of [llength $inputs] conversions, [dict get $opts jobs] at a time"
    set texts [::boxrip::ngspice::batch $runs [dict get $opts jobs] ::boxrip::arrival::progress]
    set by_seed [dict create]
    foreach seed $seeds text $texts { dict set by_seed $seed [rows $text [llength $inputs]] }
    set path [file join $out tt_mm.tcl]
    set rule "# [string repeat - 76]"
    set lines [list $rule "# tt_mm.tcl  chain63 arrival times under mismatch at tt" $rule \
        "# Generated by tool/boxrip/arrival.tcl (boxrip arrival [join $argv]); do not edit." \
        "# Arrival of each tap after the start edge (s), per seed one row an input (V); seed 0 has no mismatch." \
        "set mismatch \{"]
    foreach key {process vdd temp res cap} { lappend lines [format "    %-7s %s" $key [list [dict get $spec $key]]] }
    foreach {key v} [list corner tt_mm leaf $leafname sizes [::boxrip::params::leaf $sizes] cs [dict get $opts cs] \
                         window [dict get $opts window] tstep [dict get $opts tstep] options $::boxrip::ngspice::options] {
        lappend lines [format "    %-7s %s" $key [list $v]]
    }
    lappend lines "    inputs \{$inputs\}" "    seeds \{"
    dict for {seed rows} $by_seed {
        lappend lines "        $seed \{"
        foreach row $rows { lappend lines "            \{$row\}" }
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    file mkdir $out
    set fh [open $path.tmp w]
    puts $fh [join $lines \n]
    close $fh
    file rename -force $path.tmp $path
    puts "wrote $path"
    return 0
}
