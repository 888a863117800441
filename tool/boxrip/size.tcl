# ----------------------------------------------------------------------------
# size.tcl  device sizes of the domino cell
# ----------------------------------------------------------------------------
package require cmdline

namespace eval ::boxrip::size {
    # option, default, description
    variable options {
        bits   6       {resolution: the chain has 2^bits - 1 cells}
        fs     20e6    {sample rate (Hz); the evaluation window is 1 / (2 fs)}
        vdd    1.8     {supply (V); must be the sizing corner's}
        corner ss      {the corner the delays are quoted at}
        temp   {}      {temperature (C); default and only value: the corner's}
        kit    sky130  {process kit}
        vref   0.2     {the replica's held input (V): the fast end of the range}
        delta  {}      {STOP-to-FREEZE delay measured on the drawn chains, CORNER=SECONDS,... for every corner (default: the freeze driver's estimate)}
    }

    # Vin points at the low, middle and high end of the range (V)
    variable vin_points   {0.2 0.5 0.8}

    # bench chain, cells on one 2 pF MIM
    variable bench_cells  8

    # reset after the pre-discharge pulse, as the benches drive it (s)
    variable t_reset      21e-9

    # Mp lengths the device tables hold (um)
    variable lp_choices   {0.15 0.25 0.35}

    # share of the window the replica's 2^bits - 1 cells may take at every corner
    variable window_share 0.9

    # replica stop cells and common modes (V) the code search tries
    variable m_choices   {10 40}
    variable vcm_sweep   {0.10 0.90 0.005}

    # CLK rising after the chains' start edge (s): the evaluation half-period less the start edge's
    # estimated lag behind CLK falling, until clkgen is drawn
    variable eval_gap    0.5e-9
}

proc ::boxrip::size::usage {} {
    variable options
    variable window_share
    set lines [list "usage: boxrip size domino \[-option value ...\]"]
    foreach {name def what} $options {
        lappend lines [format "  -%-8s %-8s %s" $name [expr {$def eq "" ? "-" : $def}] $what]
    }
    lappend lines "  -h                 print this" "" \
        "Picks the sizes by hand equations on the device tables, prints them as a datasheet with the" \
        "predicted delays, the counts at every corner and the input range's upper bound, and writes" \
        "design/params/domino.tcl. Mp takes the shortest L whose replica finishes within" \
        "[format %g [expr {$window_share * 100}]] % of the window at every corner."
    return [join $lines \n]
}

# options of the command line as a dict
# -delta CORNER=SECONDS,... as a dict; each a positive number under 5 ns
proc ::boxrip::size::deltas_option {text} {
    set out [dict create]
    if {$text eq ""} { return $out }
    foreach item [split $text ,] {
        if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $item -> cn v] || ![string is double -strict $v] || $v <= 0 || $v >= 5e-9} {
            ::boxrip::refuse "size: -delta '$item' is not CORNER=SECONDS with 0 < SECONDS < 5e-9; type boxrip size domino -h"
        }
        dict set out $cn $v
    }
    return $out
}

proc ::boxrip::size::parse {argv} {
    variable options
    set opts [dict create]
    foreach {name def what} $options { dict set opts $name $def }
    set spec {h}
    foreach {name def what} $options { lappend spec $name.arg }
    while {[set r [::cmdline::getopt argv $spec opt val]] != 0} {
        if {$r < 0} {
            if {[string match "*requires an argument*" $val] || [string match "*missing*" $val]} {
                ::boxrip::refuse "size: -$opt needs a value; type boxrip size domino -h"
            }
            if {![regexp {"([^"]*)"} $val -> bad]} { set bad [lindex [split $val] end] }
            ::boxrip::refuse "size: no option '$bad'; type boxrip size domino -h"
        }
        if {$opt eq "h"} { return [dict create help 1] }
        dict set opts $opt $val
    }
    if {[llength $argv]} { ::boxrip::refuse "size: unexpected '[lindex $argv 0]'; type boxrip size domino -h" }
    foreach name {fs vdd vref} {
        set v [dict get $opts $name]
        if {![string is double -strict $v] || $v <= 0} {
            ::boxrip::refuse "size: -$name '$v' is not a positive number; type boxrip size domino -h"
        }
    }
    set b [dict get $opts bits]
    if {![string is integer -strict $b] || $b < 1 || $b > 10} {
        ::boxrip::refuse "size: -bits '$b' is not a whole number from 1 to 10; type boxrip size domino -h"
    }
    dict set opts deltas [deltas_option [dict get $opts delta]]
    set t [dict get $opts temp]
    if {$t ne "" && ![string is double -strict $t]} {
        ::boxrip::refuse "size: -temp '$t' is not a number; type boxrip size domino -h"
    }
    return $opts
}

# least width and just under twice it, one 10 nm step under on the grid
proc ::boxrip::size::widths {kit} {
    set wmin [dict get $kit wmin]
    set g [dict get $kit grid]
    return [list $wmin [expr {double([format %.3f [expr {round((2 * $wmin - 0.01) / $g) * $g}]])}]]
}

# Layout generator's geometry for SIZES. layout/domino_cell.tcl runs without Magic here and only records
# its shapes.
proc ::boxrip::size::geometry {root sizes} {
    if {![namespace exists ::domino_cell]} {
        foreach f {rules draw strip domino_cell} { uplevel #0 [list source [file join $root layout $f.tcl]] }
    }
    set draw::paint 0
    return [domino_cell::draw {*}$sizes]
}

# figures of one corner
proc ::boxrip::size::corner_figures {root kitname cname sizes cells teval vref} {
    variable vin_points
    variable bench_cells
    variable t_reset
    set tab [::boxrip::devices::load $root $kitname $cname]
    set geo [geometry $root $sizes]
    set cs [dict get $tab mim c]
    set m [::boxrip::domino::model $tab $geo $sizes $bench_cells $cs $t_reset]
    set d {}
    foreach vin $vin_points { lappend d [::boxrip::domino::delay $tab $m $vin 5 $teval] }
    set tref [::boxrip::domino::delay $tab $m $vref 5 $teval]
    set counts {}
    foreach t $d {
        lappend counts [expr {$tref eq "never" ? "never" : [::boxrip::domino::count_replica $cells $tref $t]}]
    }

    # count in a bare window, no replica
    set window {}
    foreach vin $vin_points {
        lappend window [window_count $tab $m $vin $cells $teval]
    }
    return [dict create delays $d tref $tref counts $counts window $window \
                pass [::boxrip::domino::pass_limit $tab] vpre [dict get $m vpre] cg [dict get $m cg] \
                cin [dict get $m cin] treplica [expr {$tref eq "never" ? "never" : $cells * $tref}]]
}

# cells that fire in TEVAL from VIN, each at the input its predecessors' kickback left
proc ::boxrip::size::window_count {tab m vin cells teval} {
    set cg [dict get $m cg]
    set cin [dict get $m cin]
    set vpre [dict get $m vpre]
    # delays at three inputs along the kickback, interpolated in between
    set top [expr {$vin + [::boxrip::domino::kickback $cells $cg $vpre $cin $vin]}]
    set grid [list $vin [expr {($vin + $top) / 2.0}] $top]
    set ts {}
    foreach v $grid { lappend ts [::boxrip::domino::delay $tab $m $v 5 $teval] }
    set delays {}
    for {set k 0} {$k < $cells} {incr k} {
        set v [expr {$vin + [::boxrip::domino::kickback $k $cg $vpre $cin $vin]}]
        lappend delays [interp3 $grid $ts $v]
    }
    return [::boxrip::domino::count_window $delays $teval]
}

proc ::boxrip::size::interp3 {xs ys x} {
    if {"never" in $ys} {
        # past a point that never trips, the chain stops there
        foreach xi $xs yi $ys { if {$yi eq "never" && $x >= $xi} { return never } }
    }
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    if {$x2 == $x0} { return $y0 }
    if {$x <= $x1} {
        if {$x1 == $x0} { return $y0 }
        if {$y1 eq "never"} { return $y0 }
        return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
    }
    if {$y2 eq "never"} { return $y1 }
    return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / ($x2 - $x1)}]
}

# 1 when every corner's replica time (s or never) fits window_share of TEVAL
proc ::boxrip::size::fits {treplicas teval} {
    variable window_share
    if {![llength $treplicas]} { ::boxrip::fail "size: no replica time to judge" }
    foreach tr $treplicas {
        if {$tr eq "never" || $tr > $window_share * $teval} { return 0 }
    }
    return 1
}

proc ::boxrip::size::ps {t} {
    return [expr {$t eq "never" ? "never" : [format %.1f [expr {$t * 1e12}]]}]
}

proc ::boxrip::size::main {root argv} {
    variable lp_choices
    variable window_share
    variable vin_points
    set what [lindex $argv 0]
    if {$what in {-h --help}} { puts [usage]; return 0 }
    if {$what eq "boot"} { ::boxrip::refuse "size boot is not built yet" }
    if {$what ne "domino"} { ::boxrip::refuse "size: no cell '$what'; type boxrip size domino -h" }
    set opts [parse [lrange $argv 1 end]]
    if {[dict exists $opts help]} { puts [usage]; return 0 }
    set kitname [dict get $opts kit]
    set kit [::boxrip::kit::get $kitname]
    set corners [::boxrip::corners::read $root]
    set cname [dict get $opts corner]
    set c [::boxrip::corners::get $corners $cname]
    if {abs([dict get $opts vdd] - [dict get $c vdd]) > 1e-9} {
        ::boxrip::refuse "size: corner $cname is at [dict get $c vdd] V, not [dict get $opts vdd] V; type boxrip size domino -h"
    }
    set temp [dict get $opts temp]
    if {$temp ne "" && abs($temp - [dict get $c temp]) > 1e-9} {
        ::boxrip::refuse "size: corner $cname is at [dict get $c temp] C, not $temp C; type boxrip size domino -h"
    }
    set cells [expr {(1 << [dict get $opts bits]) - 1}]
    set teval [expr {1.0 / (2.0 * [dict get $opts fs])}]
    set vref [dict get $opts vref]
    lassign [widths $kit] wmin w2
    set l [dict get $kit lmin]

    # shortest Mp whose replica fits at every corner
    set pick {}
    foreach lp $lp_choices {
        set sizes [dict create wn $w2 wp $w2 wmin $wmin l $l lp $lp]
        set figs [dict create]
        foreach cn [dict keys $corners] {
            dict set figs $cn [corner_figures $root $kitname $cn $sizes $cells $teval $vref]
        }
        set ok [fits [lmap cn [dict keys $figs] {dict get $figs $cn treplica}] $teval]
        if {$ok} { set pick $sizes; break }
    }
    if {$pick eq ""} {
        ::boxrip::fail "size: no Mp length in {$lp_choices} lets the replica finish $cells cells in [expr {$window_share * 100}] % of [expr {$teval * 1e9}] ns at every corner"
    }
    set command "boxrip size domino -bits [dict get $opts bits] -fs [dict get $opts fs] -vdd [dict get $opts vdd] -corner $cname -kit $kitname -vref $vref"
    set measured [dict get $opts deltas]
    if {[dict size $measured]} {
        foreach cn [dict keys $corners] {
            if {![dict exists $measured $cn]} { ::boxrip::refuse "size: -delta has no value for corner $cn; type boxrip size domino -h" }
        }
        foreach cn [dict keys $measured] { ::boxrip::corners::get $corners $cn }
        append command " -delta [dict get $opts delta]"
    }
    set previous {}
    catch {set previous [::boxrip::params::read $root domino code]}
    set freeze [freeze_params $root $kitname $pick]
    set code [code_search $root $kitname [dict keys $corners] $pick $teval $measured]
    if {[dict exists $code stale] || [dict exists $code none]} {
        set extra [expr {$previous eq "" ? {} : [dict create code $previous]}]
        dict set extra freeze $freeze
        ::boxrip::params::write $root domino $pick $command $extra
        puts [datasheet $opts $pick $figs $cname $cells $teval $vref]
        if {[dict exists $code stale]} {
            ::boxrip::fail "size: wrote the sizes, but [dict get $code stale]; type make arrival, then boxrip size again"
        }
        puts ""
        puts [code_sheet $code]
        ::boxrip::fail "size: wrote the sizes, but no code formation meets the dnl rows; the code set is kept as it was"
    }
    set extra [dict create code [dict get $code params] freeze $freeze]
    if {[dict size $measured]} { dict set extra delta $measured }
    ::boxrip::params::write $root domino $pick $command $extra
    dict set code counts [count_check $root $kitname $pick $code]
    puts [datasheet $opts $pick $figs $cname $cells $teval $vref]
    puts ""
    puts [code_sheet $code]
    return 0
}

# Freeze driver sizes at tt for FREEZE's gates and track in the three chains, flattened as
# design/params/domino.tcl holds them
proc ::boxrip::size::freeze_params {root kitname sizes} {
    set width [dict get [geometry $root [::boxrip::params::leaf $sizes]] width]
    lassign [::boxrip::code::freeze_net [::boxrip::netlist::domino_cell $sizes] $width] gates wire
    set tab [::boxrip::devices::load $root $kitname tt]
    set cload [::boxrip::code::freeze_load $tab $gates $wire]
    set out {}
    dict for {stage d} [dict get [::boxrip::code::freeze_sizes $tab $cload] sizes] {
        dict for {k v} $d { lappend out ${stage}_$k $v }
    }
    return $out
}

# Scheme H's stop cell M and common mode from the arrival tables: the M with the widest common-mode window,
# Vcm at its centre. A result with key stale says why the tables cannot serve SIZES.
proc ::boxrip::size::code_search {root kitname corners sizes teval {measured {}}} {
    variable m_choices
    variable vcm_sweep
    variable eval_gap
    set kit [::boxrip::kit::get $kitname]
    set dir [file join $root [dict get $kit tables] arrival]
    foreach cn $corners {
        set path [file join $dir $cn.tcl]
        if {![file exists $path]} { return [dict create stale "there is no arrival table of corner $cn"] }
    }
    set tabs [::boxrip::code::tables $dir $corners]
    dict for {cn t} $tabs {
        if {![dict exists $t sizes] || [dict get $t sizes] ne [::boxrip::params::leaf $sizes]} {
            return [dict create stale "the arrival table of corner $cn is of other sizes"]
        }
    }
    if {[dict size $measured]} {
        set deltas $measured
    } else {
        set width [dict get [geometry $root [::boxrip::params::leaf $sizes]] width]
        set deltas [::boxrip::code::deltas $root $kitname $corners [::boxrip::netlist::domino_cell $sizes] $width]
    }
    set tclk [expr {$teval - $eval_gap}]
    set dnl_corners [lmap c $::boxrip::code::dnl_corners {expr {$c in $corners ? $c : [continue]}}]
    lassign $vcm_sweep lo hi st
    set vcms {}
    for {set i 0} {$lo + $i * $st <= $hi + 1e-9} {incr i} { lappend vcms [format %.3f [expr {$lo + $i * $st}]] }
    lassign $m_choices m0 m1
    set best [::boxrip::code::best [::boxrip::code::search $tabs $deltas $tclk $m0 $m1 $vcms $dnl_corners]]
    if {$best eq ""} {
        return [dict create params {} window {} tabs $tabs deltas $deltas tclk $tclk none 1 \
            searched [list $m_choices $vcm_sweep]]
    }
    lassign $best m wlo whi
    set vcm [format %.3f [expr {($wlo + $whi) / 2.0}]]
    set at [::boxrip::code::point $tabs $deltas $m $vcm $tclk $dnl_corners]
    set others [dict create]
    foreach scheme {W race} {
        dict set others $scheme [::boxrip::code::point $tabs $deltas $m $vcm $tclk $dnl_corners $scheme]
    }
    return [dict create params [dict create scheme H m $m vcm $vcm] window [list $wlo $whi] at $at \
        others $others deltas $deltas measured [expr {[dict size $measured] > 0}] tclk $tclk tabs $tabs \
        searched [list $m_choices $vcm_sweep]]
}

# Counts from the delay equations, M t(Vcm) / t(Vin) plus delta / t(Vin), against the arrival tables at the
# common mode and 0.2 V either side of it, per corner
proc ::boxrip::size::count_check {root kitname sizes code} {
    variable bench_cells
    variable t_reset
    set p [dict get $code params]
    set m [dict get $p m]
    set vcm [dict get $p vcm]
    set geo [geometry $root [::boxrip::params::leaf $sizes]]
    set rows {}
    dict for {cn d} [dict get $code deltas] {
        set tab [::boxrip::devices::load $root $kitname $cn]
        set model [::boxrip::domino::model $tab $geo $sizes $bench_cells [dict get $tab mim c] $t_reset]
        set teval 25e-9
        set tcm [::boxrip::domino::delay $tab $model $vcm 5 $teval]
        set table [dict get $code tabs $cn]
        set tf [::boxrip::code::freeze_time [::boxrip::code::stop_time $table $m $vcm] $d [dict get $code tclk]]
        foreach vin [list [expr {$vcm - 0.2}] $vcm [expr {$vcm + 0.2}]] {
            set t [::boxrip::domino::delay $tab $model $vin 5 $teval]
            set pred [expr {$t eq "never" || $tcm eq "never" ? "never" : min(63.0, $m * $tcm / $t + $d / $t)}]
            set meas [::boxrip::code::count_cont $table $vin $tf]
            lappend rows [list $cn $vin $pred $meas]
        }
    }
    return $rows
}

# the code section of the datasheet
proc ::boxrip::size::code_sheet {code} {
    lassign [dict get $code searched] ms sweep
    if {[dict exists $code none]} {
        return "No stop cell M in [join $ms { to }] and no common mode in [join [lrange $sweep 0 1] { to }] V meets |DNL| <= 0.9 with every code at tt, ss and ff and a replica that freezes the chains by CLK rising at every corner. No code formation is chosen."
    }
    set p [dict get $code params]
    lassign [dict get $code window] lo hi
    set lines [list "Code formation: scheme H, code floor((Nn - Np + 63) / 2), replica at the common mode stopping at cell [dict get $p m]; wrote the code set of design/params/domino.tcl" "" \
        [format "Common mode %.3f V, window %.3f to %.3f V (tolerance +-%.0f mV): inside it |DNL| <= 0.9 with no code missing at tt, ss and ff, and every replica freezes the chains by CLK rising (%.1f ns after the start edge)." \
            [dict get $p vcm] $lo $hi [expr {($hi - $lo) / 2.0 * 1e3}] [expr {[dict get $code tclk] * 1e9}]] ""]
    lappend lines "| corner      | code | M  | Vcm   | STOP ns| LSB mV| DNL   | INL   | missing codes  | top Np | bot Nn | offset |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set at [dict get $code at]
    foreach cn [dict keys [dict get $code deltas]] { lappend lines [::boxrip::code::line $cn [dict get $at $cn]] }
    dict for {scheme pt} [dict get $code others] {
        foreach cn [dict keys [dict get $code deltas]] { lappend lines [::boxrip::code::line $cn [dict get $pt $cn]] }
    }
    if {[dict exists $code counts]} {
        lappend lines "" "Counts from the delay equations against the arrival tables, replica at the common mode:" "" \
            "| corner | Vin (V) | equations | tables | difference |" "|---|---|---|---|---|"
        foreach r [dict get $code counts] {
            lassign $r cn vin pred meas
            lappend lines [format "| %s | %.3f | %s | %.2f | %s |" $cn $vin [::boxrip::code::fmt $pred %.2f] $meas \
                [expr {$pred eq "never" ? "-" : [format %+.2f [expr {$pred - $meas}]]}]]
        }
    }
    set source [expr {[dict exists $code measured] && [dict get $code measured] ? "measured on the drawn chains, -delta" : "estimate of the freeze driver"}]
    lappend lines "" "STOP to FREEZE ($source): [join [lmap {cn d} [dict get $code deltas] {format "%s %.0f ps" $cn [expr {$d * 1e12}]}] {, }]." \
        "Predicted by tool/boxrip/code.tcl from the arrival tables models/sky130/arrival/CORNER.tcl (boxrip arrival)."
    return [join $lines \n]
}

proc ::boxrip::size::datasheet {opts sizes figs cname cells teval vref} {
    variable vin_points
    variable bench_cells
    set f [dict get $figs $cname]
    set lines [list "boxrip size domino: [dict get $opts bits] bits ($cells cells), [expr {[dict get $opts fs] / 1e6}] MS/s (window [format %.1f [expr {$teval * 1e9}]] ns), [dict get $opts vdd] V, kit [dict get $opts kit]; wrote design/params/domino.tcl" "" \
        "| device | W (um) | L (um) | rule |" "|---|---|---|---|" \
        "| Mn | [dict get $sizes wn] | [dict get $sizes l] | just under twice the least width |" \
        "| Mp | [dict get $sizes wp] | [dict get $sizes lp] | just under twice the least width; L: the shortest whose replica finishes in the window at every corner |" \
        "| Mrst, Mpr, Mdio, Mpre and the twelve devices of the tap latch | [dict get $sizes wmin] | [dict get $sizes l] | least size |" \
        "| load on OUT | - | - | none: the window is met without |" "" \
        "| figure | Vin [join $vin_points { V | Vin }] V | unit | corner |" "|---|---|---|---|---|---|"]
    lappend lines "| predicted delay (cell 5 of $bench_cells on 2 pF) | [join [lmap t [dict get $f delays] {ps $t}] { | }] | ps | $cname |"
    foreach cn [dict keys $figs] {
        set g [dict get $figs $cn]
        lappend lines "| count, replica at VREF $vref V | [join [lmap n [dict get $g counts] {expr {$n eq "never" ? "never" : [format %.1f $n]}}] { | }] | cells | $cn |"
    }
    foreach cn [dict keys $figs] {
        set g [dict get $figs $cn]
        lappend lines "| count in the window, no replica | [join [dict get $g window] { | }] | cells | $cn |"
    }
    lappend lines "" "| figure | [join [dict keys $figs] { | }] | unit |" "|---|[string repeat {---|} [dict size $figs]]---|"
    lappend lines "| input range's upper bound (Mn's pass limit) | [join [lmap cn [dict keys $figs] {format %.3f [dict get $figs $cn pass]}] { | }] | V |"
    lappend lines "| replica ripple, $cells x t(VREF) | [join [lmap cn [dict keys $figs] {expr {[dict get $figs $cn treplica] eq "never" ? "never" : [format %.2f [expr {[dict get $figs $cn treplica] * 1e9}]]}}] { | }] | ns |"
    lappend lines "| Mp's gate at the start of evaluation | [join [lmap cn [dict keys $figs] {format %.3f [dict get $figs $cn vpre]}] { | }] | V |"
    lappend lines "" "Predicted by tool/boxrip/domino.tcl from models/[dict get $opts kit]/CORNER.tcl and layout/domino_cell.tcl's geometry; no ngspice run here (the delay bench compares)."
    return [join $lines \n]
}
