# ----------------------------------------------------------------------------
# char.tcl  device tables from ngspice runs
# ----------------------------------------------------------------------------
namespace eval ::boxrip::char {
    # Mp is also tabulated at the longer lengths the sizer may pick.
    variable lp_choices {0.15 0.25 0.35}
    variable vsb_n      {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    variable vsb_p      {0 0.2 0.4}

    # switching-load ramp, as a cell drives OUT and G
    variable t_ramp     100e-12

    # sweep grid (V)
    variable vg_step    0.05
    variable vd_step    0.1
    variable vmax       1.8

    # bench sampling capacitor (w, l in um)
    variable mim_wl     {31.5 31.5}

    # wiring layers, as Magic's extraction rules name them
    variable wiring_layers {poly {*poly active} li {allli locali} m1 {allm1 metal1} m2 {allm2 metal2}}

    # option, default, kind, description
    variable options {
        kit     sky130   text     {process kit}
        corner  {}       text     {corners, comma-separated (default: every corner of the specification)}
    }
}

proc ::boxrip::char::usage {} {
    variable options
    variable lp_choices
    return [::boxrip::options::usage char \
        [list "writes models/KIT/CORNER.tcl from ngspice runs at the sizes of design/params/domino.tcl"] $options [list \
        "One ngspice run on one thread a corner, in build/char/CORNER. Each table holds, at the cell's widths" \
        "and lengths (Mp also at L [join $lp_choices {, }] um), the drain current against Vgs and Vds (Mn also" \
        "against Vsb), the model's Vth (Mn against Vsb), the gate capacitance on and off, the overlap" \
        "capacitance, the junction capacitance per area and per perimeter, the switching loads of OUT and G," \
        "the benches' MIM sampling capacitor, and the kit's wiring capacitances and contact resistances from" \
        "Magic's extraction rules."]]
}

proc ::boxrip::char::steps {step vmax} {
    set out {}
    set n [expr {int(round($vmax / $step))}]
    for {set i 0} {$i <= $n} {incr i} { lappend out [format %.4g [expr {$i * $step}]] }
    return $out
}

# Mp's table name at gate length LP (um): p15 for 0.15 um
proc ::boxrip::char::p_name {lp} {
    return p[expr {int(round($lp * 100))}]
}

# the devices to tabulate for SIZES (dict wn wp wmin l lp), as name -> {type w l vsb}
proc ::boxrip::char::devices {sizes} {
    variable lp_choices
    variable vsb_n
    set l [dict get $sizes l]
    set devs [dict create]
    dict set devs n    [list type n w [dict get $sizes wn] l $l vsb $vsb_n]
    dict set devs nmin [list type n w [dict get $sizes wmin] l $l vsb 0]
    set lps [lsort -real -unique [concat $lp_choices [dict get $sizes lp]]]
    foreach lp $lps {
        dict set devs [p_name $lp] [list type p w [dict get $sizes wp] l $lp vsb $::boxrip::char::vsb_p]
    }
    dict set devs pmin [list type p w [dict get $sizes wmin] l $l vsb 0]
    return $devs
}

# model includes of corner C; with SEED, device mismatch drawn with that seed
proc ::boxrip::char::header {pdkdir kit c {seed ""}} {
    set lib [file join $pdkdir [dict get $kit library] continuous]
    set mm [expr {$seed eq "" ? 0 : 1}]
    set lines [list \
        ".param MC_MM_SWITCH=$mm MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    if {$seed ne ""} { lappend lines ".option seed=$seed" }
    foreach f [list parameters_fet_[dict get $c process] parameters_res_[dict get $c res] \
                   parameters_cap_[dict get $c cap] models_global models_fet models_capacitors] {
        set path [file join $lib $f.spice]
        if {![file readable $path]} { ::boxrip::fail "the kit has no $path" }
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $c temp]"
    return [join $lines \n]
}

# ngspice deck of one corner; results go to files in the run folder
proc ::boxrip::char::deck {pdkdir kit c devs pdev} {
    variable vg_step
    variable vd_step
    variable vmax
    variable mim_wl
    set vdd [dict get $c vdd]
    set out [list "* boxrip char: device tables" [header $pdkdir $kit $c]]
    set ctl {}
    lappend ctl ".control" "set num_threads=1" "set wr_singlescale" "option numdgt=7"
    foreach {name d} $devs {
        dict with d {}
        set model [dict get $kit [expr {$type eq "n" ? "nfet" : "pfet"}]]
        set s [expr {$type eq "n" ? 1 : -1}]
        # device under test and two junction probes
        lappend out "X$name d_$name g_$name 0 b_$name $model W=$w L=$l"
        lappend out "Vd_$name d_$name 0 0" "Vg_$name g_$name 0 0" "Vb_$name b_$name 0 0"
        lappend out "Xja_$name ja_$name 0 0 0 $model W=$w L=$l ad=1 pd=4 as=0 ps=0"
        lappend out "Xjb_$name jb_$name 0 0 0 $model W=$w L=$l ad=4 pd=8 as=0 ps=0"
        lappend out "Vja_$name ja_$name 0 [expr {$s * $vdd / 2.0}]" "Vjb_$name jb_$name 0 [expr {$s * $vdd / 2.0}]"
        set inst "m.x$name.m$model"
        set k 0
        foreach vb $vsb {
            lappend ctl "alter Vb_$name dc = [expr {-$s * $vb}]"
            lappend ctl "dc Vg_$name 0 [expr {$s * $vmax}] [expr {$s * $vg_step}] Vd_$name 0 [expr {$s * $vmax}] [expr {$s * $vd_step}]"
            lappend ctl "wrdata id_${name}_$k.txt abs(i(Vd_$name))"
            incr k
        }
        # Vth at Vds 0.1 V against Vsb
        set k 0
        foreach vb $vsb {
            lappend ctl "alter Vb_$name dc = [expr {-$s * $vb}]" "alter Vd_$name dc = [expr {$s * 0.1}]" \
                "alter Vg_$name dc = [expr {$s * $vdd / 2.0}]" "op" \
                "let r = abs(@$inst\[vth\])" "echo \"vth $name $k \$&r\""
            incr k
        }

        # gate capacitance on and off, overlap, junctions
        lappend ctl "alter Vb_$name dc = 0" "alter Vd_$name dc = 0" "alter Vg_$name dc = [expr {$s * $vdd}]" "op" \
            "let r = @$inst\[cgg\]" "echo \"cgg_on $name \$&r\"" \
            "let r = @$inst\[cgdo\]" "echo \"cgdo $name \$&r\""
        lappend ctl "alter Vd_$name dc = [expr {$s * $vdd / 2.0}]" "alter Vg_$name dc = 0" "op" \
            "let r = @$inst\[cgg\]" "echo \"cgg_off $name \$&r\"" \
            "let r = @m.xja_$name.m$model\[capbd\]" "echo \"cja $name \$&r\"" \
            "let r = @m.xjb_$name.m$model\[capbd\]" "echo \"cjb $name \$&r\""
    }
    set loads [loads $kit $c $devs $pdev]
    set out [concat $out [lindex $loads 0]]
    set ctl [concat $ctl [lindex $loads 1]]
    lassign $mim_wl mw ml
    lappend out "Xcs cs_top 0 [dict get $kit mim] w=$mw l=$ml" "Vcs cs_top 0 dc 0 ac 1"
    lappend ctl "ac lin 1 1e6 1e6" "let r = abs(imag(i(Vcs)))/(2*3.14159265358979*1e6)" "echo \"mim cs \$&r\""
    lappend ctl "quit" ".endc"
    return [join [concat $out $ctl [list ".end"]] \n]
}

# switching loads of OUT and G as {netlist-lines control-lines}. The control prints 'load NAME Q VALUE',
# the charge (C) drawn up to quarter Q (1..4) of the ramp. Junctions are left out because the sizer adds
# them from the layout.
proc ::boxrip::char::loads {kit c devs pdev} {
    variable t_ramp
    set vdd [dict get $c vdd]
    set nf [dict get $kit nfet]
    set pf [dict get $kit pfet]
    set n [dict get $devs n]
    set pm [dict get $devs pmin]
    set nm [dict get $devs nmin]
    set p [dict get $devs $pdev]
    set tr [expr {$t_ramp * 1e12}]

    # OUT ramps 0 to VDD and G ramps VDD - 0.3 V to 0. Mp's drain load has gate and source at VDD, and
    # Mn's drain load has gate and source at VDD/4, so that each draws its charge without its current.
    set net [list "Vlvdd lvdd 0 $vdd" \
        "Vro ro 0 pwl(0 0 ${tr}p $vdd)" \
        "Vrg rg 0 pwl(0 [expr {$vdd - 0.3}] ${tr}p 0)" \
        "Vai ro oi 0" "Xli_n ltb oi 0 0 $nf W=[dict get $nm w] L=[dict get $nm l]" \
        "Xli_p ltb oi lvdd lvdd $pf W=[dict get $pm w] L=[dict get $pm l]" \
        "Var ro orr 0" "Xlr orr 0 0 0 $nf W=[dict get $nm w] L=[dict get $nm l]" \
        "Vap ro opd 0" "Xlp opd lvdd lvdd lvdd $pf W=[dict get $p w] L=[dict get $p l]" \
        "Vagp rg gpg 0" "Xlgp 0 gpg lvdd lvdd $pf W=[dict get $p w] L=[dict get $p l]" \
        "Vagd rg gdd 0" "Xlgd gdd gdd lnd lvdd $pf W=[dict get $pm w] L=[dict get $pm l]" \
        "Xlgr lnd lvdd lvdd lvdd $pf W=[dict get $pm w] L=[dict get $pm l]" \
        "Vagr rg gdr 0" "Xlgq gdr 0 0 0 $nf W=[dict get $nm w] L=[dict get $nm l]" \
        "Vagn rg gdn 0" "Vlgs lgs 0 [expr {$vdd / 4.0}]" "Xlgn gdn lgs lgs 0 $nf W=[dict get $n w] L=[dict get $n l]"]

    # next cell's Mn gate, drain at VDD - 0.4 V, source at each Vin of the Mn table
    set k 0
    foreach vin [dict get $n vsb] {
        lappend net "Vamn$k ro omn$k 0" "Vlmd$k lmd$k 0 [expr {$vdd - 0.4}]" "Vlms$k lms$k 0 $vin" \
            "Xlmn$k lmd$k omn$k lms$k 0 $nf W=[dict get $n w] L=[dict get $n l]"
        incr k
    }

    # charge drawn up to each quarter of the ramp
    set ctl {}
    lappend ctl "tran 0.5p ${tr}p"
    foreach q {1 2 3 4} {
        set tq [expr {$tr * $q / 4.0}]
        foreach {name src} {inv Vai rst Var mpd Vap gmp Vagp gdio Vagd gpre Vagr gmn Vagn} {
            lappend ctl "meas tran q_${name}_$q integ i($src) from=0 to=${tq}p" "echo \"load $name $q \$&q_${name}_$q\""
        }
        for {set i 0} {$i < $k} {incr i} {
            lappend ctl "meas tran q_mn${i}_$q integ i(Vamn$i) from=0 to=${tq}p" "echo \"load mn$i $q \$&q_mn${i}_$q\""
        }
    }
    return [list $net $ctl]
}

# currents of one wrdata file (pairs of sweep value and |Id|), in file order
proc ::boxrip::char::read_currents {path expect} {
    if {![file readable $path]} { ::boxrip::fail "ngspice wrote no $path" }
    set fh [open $path]
    set vals {}
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $fh
            ::boxrip::fail "$path: cannot read the line '$line'"
        }
        lappend vals [lindex $line 1]
    }
    close $fh
    if {[llength $vals] != $expect} {
        ::boxrip::fail "$path: [llength $vals] values where the sweep gives $expect"
    }
    return $vals
}

# echoed figures of the run, lines 'KIND DEV [K] VALUE'
proc ::boxrip::char::echoed {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(vth|cgg_on|cgg_off|cgdo|cja|cjb|mim|load) (\w+) (?:(\d+) )?(\S+)$} [string trim $line] -> kind dev k v]} {
            if {![string is double -strict $v]} { ::boxrip::fail "ngspice printed '$line': not a number" }
            if {$k eq ""} { dict set out $kind $dev $v } else { dict set out $kind $dev $k $v }
        }
    }
    return $out
}

# resistance of one licon on n and on p diffusion (ohm), from Magic's extraction rules
proc ::boxrip::char::contacts {techfile} {
    if {![file readable $techfile]} { ::boxrip::fail "cannot read Magic's rules $techfile" }
    set fh [open $techfile]
    set text [read $fh]
    close $fh
    set out [dict create]
    foreach {name key} {ndc ndc,nsc pdc pdc,psc} {
        if {![regexp -line "^\\s*contact\\s+$key\\s+(\[0-9.\]+)\\s*$" $text -> mohm]} {
            ::boxrip::fail "$techfile: no contact resistance for $key"
        }
        dict set out $name [expr {$mohm / 1000.0}]
    }
    return $out
}

# wiring capacitances (F/um2 and F/um) from the first extraction style of Magic's rules
proc ::boxrip::char::wiring {techfile} {
    variable wiring_layers
    if {![file readable $techfile]} { ::boxrip::fail "cannot read Magic's rules $techfile" }
    set fh [open $techfile]
    set text [read $fh]
    close $fh
    set out [dict create]
    foreach {name key} $wiring_layers {
        set k [string map {* \\*} $key]
        if {![regexp -line "^\\s*defaultareacap\\s+$k\\s+(\[0-9.\]+)\\s*$" $text -> area] ||
            ![regexp -line "^\\s*defaultperimeter\\s+$k\\s+(\[0-9.\]+)\\s*$" $text -> perim]} {
            ::boxrip::fail "$techfile: no defaultareacap or defaultperimeter for $key"
        }
        dict set out $name [list area [expr {$area * 1e-18}] perim [expr {$perim * 1e-18}]]
    }
    return $out
}

# table dict of one corner
proc ::boxrip::char::corner {root kitname cname c sizes dir} {
    variable vg_step
    variable vd_step
    variable vmax
    variable mim_wl
    set kit [::boxrip::kit::get $kitname]
    set pdkdir [::boxrip::kit::root $kitname]
    set devs [devices $sizes]
    set text [::boxrip::ngspice::run $dir char [deck $pdkdir $kit $c $devs [p_name [dict get $sizes lp]]]]
    set fig [echoed $text]
    set vg [steps $vg_step $vmax]
    set vd [steps $vd_step $vmax]
    set n [expr {[llength $vg] * [llength $vd]}]
    set table [dict create corner $cname {*}$c grid [list vg $vg vd $vd]]
    foreach {name d} $devs {
        set rows {}
        set vths {}
        set k 0
        foreach vsb [dict get $d vsb] {
            set flat [read_currents [file join $dir id_${name}_$k.txt] $n]
            # ngspice's inner sweep is the first source, so each row over Vd is a list over Vg.
            set grid {}
            for {set j 0} {$j < [llength $vd]} {incr j} {
                lappend grid [lrange $flat [expr {$j * [llength $vg]}] [expr {($j + 1) * [llength $vg] - 1}]]
            }
            lappend rows $grid
            if {![dict exists $fig vth $name $k]} { ::boxrip::fail "ngspice printed no Vth of $name at Vsb $vsb" }
            lappend vths [dict get $fig vth $name $k]
            incr k
        }
        foreach kind {cgg_on cgg_off cgdo cja cjb} {
            if {![dict exists $fig $kind $name]} { ::boxrip::fail "ngspice printed no $kind of $name" }
        }
        set c1 [dict get $fig cja $name]
        set c2 [dict get $fig cjb $name]
        # C = area * Ca + perimeter * Cp at (1 um2, 4 um) and (4 um2, 8 um)
        set cp [expr {(4 * $c1 - $c2) / 8.0}]
        set ca [expr {$c1 - 4 * $cp}]
        dict set table dev $name [dict merge $d [list id $rows vth $vths \
            cgg_on [dict get $fig cgg_on $name] cgg_off [dict get $fig cgg_off $name] \
            cgdo [dict get $fig cgdo $name] cj_area $ca cj_perim $cp]]
    }
    if {![dict exists $fig mim cs]} { ::boxrip::fail "ngspice printed no MIM capacitance" }

    # switching loads
    set loads [dict create]
    set names {inv rst mpd gmp gdio gpre gmn}
    for {set i 0} {$i < [llength [dict get $devs n vsb]]} {incr i} { lappend names mn$i }
    foreach name $names {
        set qs {}
        foreach q {1 2 3 4} {
            if {![dict exists $fig load $name $q]} { ::boxrip::fail "ngspice printed no switching load $name ($q)" }
            lappend qs [expr {abs([dict get $fig load $name $q])}]
        }
        dict set loads $name $qs
    }
    dict set table loads $loads
    dict set table mim [list w [lindex $mim_wl 0] l [lindex $mim_wl 1] c [dict get $fig mim cs]]
    dict set table wiring [wiring [file join $pdkdir [dict get $kit magic_tech]]]
    dict set table contacts [contacts [file join $pdkdir [dict get $kit magic_tech]]]
    return $table
}

# writes TABLE as models/KIT/CORNER.tcl
proc ::boxrip::char::write {path table} {
    set c [dict get $table corner]
    set rule "# [string repeat - 76]"
    set lines [list $rule \
        "# [file tail $path]  [file tail [file dirname $path]] device tables of corner $c" \
        $rule \
        "# Generated by tool/boxrip/char.tcl from the kit's models and design/params/domino.tcl (boxrip char); do not edit." \
        "# Units are A, V and F, with junction capacitance per um2 and per um." \
        "# Each id holds one block per Vsb, one row per Vd and one value per Vg." \
        "set table \{"]
    foreach key {corner process vdd temp res cap} { lappend lines "    $key [dict get $table $key]" }
    lappend lines "    grid \{[dict get $table grid]\}"
    lappend lines "    mim \{[dict get $table mim]\}"
    lappend lines "    wiring \{[dict get $table wiring]\}"
    lappend lines "    loads \{[dict get $table loads]\}"
    lappend lines "    contacts \{[dict get $table contacts]\}"
    lappend lines "    dev \{"
    foreach {name d} [dict get $table dev] {
        lappend lines "        $name \{"
        foreach key {type w l vsb vth cgg_on cgg_off cgdo cj_area cj_perim} {
            lappend lines "            $key \{[dict get $d $key]\}"
        }
        lappend lines "            id \{"
        foreach slice [dict get $d id] {
            lappend lines "                \{"
            foreach row $slice {
                set f {}
                foreach v $row { lappend f [format %.4g $v] }
                lappend lines "                    \{$f\}"
            }
            lappend lines "                \}"
        }
        lappend lines "            \}" "        \}"
    }
    lappend lines "    \}" "\}"
    file mkdir [file dirname $path]
    set tmp $path.tmp
    set fh [open $tmp w]
    puts $fh [join $lines \n]
    close $fh
    file rename -force $tmp $path
}

proc ::boxrip::char::main {root argv} {
    variable options
    set opts [::boxrip::options::parse char $options $argv]
    if {[dict exists $opts help]} { puts [usage]; return 0 }
    set kitname [dict get $opts kit]
    set kit [::boxrip::kit::get $kitname]
    set specs [::boxrip::corners::read $root]
    set want [::boxrip::corners::chosen $specs [dict get $opts corner]]
    set sizes [::boxrip::params::read $root domino]
    foreach corner $want {
        set table [corner $root $kitname $corner [dict get $specs $corner] $sizes [file join $root build char $corner]]
        set path [file join $root [dict get $kit tables] $corner.tcl]
        write $path $table
        puts "wrote [dict get $kit tables]/$corner.tcl"
    }
    return 0
}
