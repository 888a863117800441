# ----------------------------------------------------------------------------
# layout.test  layout generators' arithmetic, without Magic
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::layouttest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach f {rules.tcl draw.tcl strip.tcl domino_cell.tcl chains.tcl} {
    source [file join $::layouttest::root layout $f]
}
source [file join $::layouttest::root tool boxrip load.tcl]

# |a - b| below a grid step
proc ::layouttest::near {a b} { expr {abs($a - $b) < 1e-9} }

test strip-1 {a strip end holds licon-to-gate spacing, the licon and the end enclosure} -body {
    ::layouttest::near [strip::end_len] \
        [expr {$::rules::licon_gate_s + $::rules::licon + $::rules::diff_enc_licon_end}]
} -result 1

test strip-2 {one transistor: the gate sits one end length in; licons keep licon.11 from the gate} -body {
    set plan [strip::plan 0.0 0.15 {{c S} {g G} {c D}}]
    lassign [lindex $plan 0] - - xs
    lassign [lindex $plan 1] - - xg g1 g2
    lassign [lindex $plan 2] - - xd d1 d2
    set half [expr {$::rules::licon / 2.0}]
    list [::layouttest::near $g1 [strip::end_len]] \
         [::layouttest::near [expr {$g1 - ($xs + $half)}] $::rules::licon_gate_s] \
         [::layouttest::near [expr {($xd - $half) - $g2}] $::rules::licon_gate_s] \
         [::layouttest::near $d2 [expr {2 * [strip::end_len] + 0.15}]]
} -result {1 1 1 1}

test strip-3 {a region without contact between gates defaults to the poly spacing} -body {
    set plan [strip::plan 0.0 0.15 {{c S} {g A} {n X} {g B} {c D}}]
    lassign [lindex $plan 2] - - - x1 x2
    ::layouttest::near [expr {$x2 - $x1}] $::rules::poly_s
} -result 1

test strip-4 {a given length is kept: the strap region between two gates} -body {
    set len [domino_cell::strap_len 0.15]
    set plan [strip::plan 0.0 0.15 [list {c S} {g A} [list c M $len] {g B} {c D}]]
    lassign [lindex $plan 1] - - xa
    lassign [lindex $plan 2] - - xm
    lassign [lindex $plan 3] - - xb
    list [::layouttest::near [expr {$xm - $xa}] [domino_cell::strap_clear]] \
         [::layouttest::near [expr {$xb - $xm}] [domino_cell::strap_clear]]
} -result {1 1}

test strip-5 {the strap clearance is li width plus li spacing, centre to centre} -body {
    ::layouttest::near [domino_cell::strap_clear] [expr {$::rules::li_w + $::rules::li_s}]
} -result 1

test strip-6 {an unknown item kind is refused, naming the kinds} -body {
    strip::plan 0.0 0.15 {{c S} {q G} {c D}}
} -returnCodes error -result {strip: unknown item kind 'q' in {q G}; use c, n or g}

test strip-7 {find: a missing item is an error, not an empty answer} -body {
    strip::find [strip::plan 0.0 0.15 {{c S} {g G} {c D}}] g OUT
} -returnCodes error -result {strip: no g item on net OUT (number 0)}

test strip-8 {find: the second of two items on one net (the far end's licon centre)} -body {
    set x [lindex [strip::find [strip::plan 0.0 0.15 {{c G} {g A} {c X} {g B} {c G}}] c G 1] 2]
    set far [expr {2 * [strip::end_len] + [strip::mid_len] + 2 * 0.15}]
    ::layouttest::near $x [expr {$far - $::rules::diff_enc_licon_end - $::rules::licon / 2.0}]
} -result 1

test strip-9 {a strap end puts its contact one strap clearance from the gate} -body {
    set plan [strip::plan 0.0 0.15 [list {c S} {g A} [list c D [domino_cell::strap_end_len 0.15]]]]
    lassign [lindex $plan 1] - - xa
    lassign [lindex $plan 2] - - xd d1 d2
    list [::layouttest::near [expr {$xd - $xa}] [domino_cell::strap_clear]] \
         [::layouttest::near [expr {$d2 - $xd}] [expr {$::rules::diff_enc_licon_end + $::rules::licon / 2.0}]]
} -result {1 1}

test strip-10 {a gate contact pad beside one gate of a pad gap clears the other gate by the poly spacing} -body {
    set plan [strip::plan 0.0 0.15 [list {c S} {g A} [list n X [domino_cell::pad_gap_len 0.15]] {g B} {c D}]]
    lassign [lindex $plan 1] - - - - a2
    lassign [lindex $plan 3] - - xb
    set pad_hx [expr {$::rules::licon / 2.0 + $::rules::poly_enc_licon}]
    ::layouttest::near [expr {$xb - $pad_hx - $a2}] $::rules::poly_s
} -result 1

test m1area-1 {the met1 length for least area is on the grid and just meets the area} -body {
    set h 0.23
    set len [domino_cell::m1_len_for_area $h]
    set g $::rules::grid
    list [expr {$len * $h >= $::rules::m1_area}] [expr {($len - $g) * $h < $::rules::m1_area}] \
         [::layouttest::near [expr {round($len / $g) * $g}] $len]
} -result {1 1 1}

test cellsize-1 {an unknown size is refused before anything is drawn} -body {
    domino_cell::draw wx 1.0
} -returnCodes error -result {domino_cell::draw: unknown size 'wx'; sizes are wn wp wmin l lp}

test cellsize-2 {a size that is not a positive number is refused} -body {
    domino_cell::draw wn -0.83
} -returnCodes error -result {domino_cell::draw: size wn = '-0.83' is not a positive number (um)}

test cellsize-3 {a size that does not parse is refused} -body {
    domino_cell::draw wp 0.83u
} -returnCodes error -result {domino_cell::draw: size wp = '0.83u' is not a positive number (um)}

# the leaf at the committed sizes, and its width
proc ::layouttest::leaf {} {
    domino_cell::draw {*}[::boxrip::params::read $::layouttest::root domino]
}
proc ::layouttest::pitch {} {
    dict get [::layouttest::leaf] width
}

# words of every line of design/NAME.spice whose first word matches PATTERN, in order
proc ::layouttest::netlist_lines {name pattern} {
    set fh [open [file join $::layouttest::root design $name.spice]]
    set out {}
    foreach line [split [read $fh] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase $pattern [lindex $words 0]]} { lappend out $words }
    }
    close $fh
    return $out
}

# instance names of design/NAME.spice in the schematic's order, and leaf names of PLACES in order of x
proc ::layouttest::instances {name} {
    set out {}
    foreach words [::layouttest::netlist_lines $name X*] { lappend out [lindex $words 0] }
    return $out
}
proc ::layouttest::by_x {places} {
    return [dict keys [lsort -stride 2 -index 1 -real $places]]
}

# met2 rectangles of NET in the leaf INFO that run from edge to edge
proc ::layouttest::through {info net} {
    set out {}
    foreach shape [dict get $info shapes] {
        lassign $shape snet layer x1 y1 x2 y2
        if {$snet eq $net && $layer eq "m2" && [::layouttest::near $x1 0] &&
            [::layouttest::near $x2 [dict get $info width]]} { lappend out [list $y1 $y2] }
    }
    return $out
}

test regions-1 {Mp's strip PB holds its contacted source on VDD and drain on OUT, as the sizer reads them} -body {
    set info [domino_cell::draw {*}[::boxrip::params::read $::layouttest::root domino]]
    set out {}
    foreach r [dict get $info regions] {
        lassign $r net type len w cuts strip
        if {$strip eq "PB"} { lappend out $net $type [expr {$cuts > 0}] }
    }
    set out
} -result {VDD p 1 OUT p 1}

test leaf-1 {every port of the schematic is labelled once, as a port, on metal} -body {
    set ports [lrange [lindex [::layouttest::netlist_lines domino_cell .subckt] 0] 2 end]
    set labelled {}
    set off {}
    dict for {name label} [dict get [::layouttest::leaf] labels] {
        lassign $label layer - - - - isport
        if {!$isport} { continue }
        lappend labelled $name
        if {$layer ni {m1 m2}} { lappend off $name $layer }
    }
    list [llength $ports] [expr {[lsort $labelled] eq [lsort $ports]}] $off
} -result {11 1 {}}

test leaf-2 {FREEZE and FREEZEB run through the leaf on their own met2 tracks, as PHI, PHIB, PRE and VIN} -body {
    set info [::layouttest::leaf]
    set tracks {}
    foreach net {PHI PRE VIN FREEZEB PHIB FREEZE} {
        set spans [::layouttest::through $info $net]
        if {[llength $spans] != 1} { return "$net has [llength $spans] tracks" }
        lappend tracks [lindex $spans 0]
    }
    # the tracks from the bottom, each met2 spacing or more above the one below
    set apart {}
    foreach a [lrange $tracks 0 end-1] b [lrange $tracks 1 end] {
        lappend apart [expr {[lindex $b 0] - [lindex $a 1] >= $::rules::m2_s - 1e-9}]
    }
    set apart
} -result {1 1 1 1 1}

test leaf-3 {the tap's strips in the schematic's order, the clocked pair next to H} -body {
    set out {}
    foreach r [dict get [::layouttest::leaf] regions] {
        lassign $r net type len w cuts strip
        if {$strip in {NC PC}} { lappend out $strip $net $cuts }
    }
    set out
} -result {PC TB 1 PC VDD 1 PC X2 0 PC H 1 NC TB 1 NC VSS 1 NC X1 0 NC H 1}

test leaf-4 {FREEZEB's gate contact clears FREEZE's gate end by the poly spacing and H's li1 row by li1 spacing} -body {
    set info [::layouttest::leaf]
    set pad_top ""
    set p_bottom ""
    foreach shape [dict get $info shapes] {
        lassign $shape net layer x1 y1 x2 y2
        if {$net eq "FREEZEB" && $layer eq "poly" && ($pad_top eq "" || $y2 > $pad_top)} { set pad_top $y2 }
        if {$net eq "FREEZEB" && $layer eq "li"} { set li_bottom $y1 }
        if {$net eq "H" && $layer eq "li" && [::layouttest::near [expr {$y2 - $y1}] $::rules::li_w]} { set row_top $y2 }
        # the tap's p strip is the highest-starting p diffusion
        if {$layer eq "pdiff" && ($p_bottom eq "" || $y1 > $p_bottom)} { set p_bottom $y1 }
    }
    set gate_end [expr {$p_bottom - $::rules::poly_endcap}]
    list [expr {$gate_end - $pad_top >= $::rules::poly_s - 1e-9}] [expr {$li_bottom - $row_top >= $::rules::li_s - 1e-9}]
} -result {1 1}

test chain63-1 {the gap before XD3 leaves met1 spacing between the last OUT and XD3's tie} -body {
    set pitch [::layouttest::pitch]
    set places [chain::places 63 $pitch]
    set out_end [expr {[dict get $places X63] + $pitch}]
    set tie [expr {[dict get $places XD3] - $::rules::m1_w}]
    list [::layouttest::near [expr {$tie - $out_end}] $::rules::m1_s] \
         [::layouttest::near [chain::gap] [expr {$::rules::m1_s + $::rules::m1_w}]] \
         [::layouttest::near [draw::snap [chain::gap]] [chain::gap]]
} -result {1 1 1}

test chain63-2 {67 leaves in the schematic's order, abutted at the leaf pitch but for the gap before XD3} -body {
    set pitch [::layouttest::pitch]
    set places [chain::places 63 $pitch]
    set steps {}
    foreach a [lrange [dict keys $places] 0 end-1] b [lrange [dict keys $places] 1 end] {
        set step [expr {[dict get $places $b] - [dict get $places $a]}]
        if {![::layouttest::near $step $pitch]} { lappend steps $b [expr {$step - $pitch}] }
    }
    list [llength [dict keys $places]] [expr {[::layouttest::by_x $places] eq [::layouttest::instances chain63]}] \
         [lindex $steps 0] [::layouttest::near [lindex $steps 1] [chain::gap]] [llength $steps] \
         [::layouttest::near [dict get $places XD1] $::rules::m1_w]
} -result {67 1 XD3 1 2 1}

test chain63-3 {a stop cell without a successor in the chain is refused} -body {
    chain63::stop_cell 63
} -returnCodes error -result {chain63: the stop cell M '63' is not a cell from 1 to 62}

test replica-1 {M signal cells and four dummies in the schematic's order, the last signal cell before the gap} -body {
    set m [dict get [::boxrip::params::read $::layouttest::root domino code] m]
    set pitch [::layouttest::pitch]
    set places [chain::places $m $pitch]
    set order [::layouttest::by_x $places]
    set stop [lindex [::layouttest::netlist_lines replica X$m] 0 2]
    list [expr {[llength $order] == $m + 4}] [expr {$order eq [::layouttest::instances replica]}] \
         [lindex $order [lsearch $order X$m]+1] $stop
} -result {1 1 XD3 STOP}

test replica-2 {a stop cell beyond the chain is refused before anything is drawn} -body {
    chain::tile 18 19 "" {}
} -returnCodes error -result {chain: the stop cell M '19' is not a cell from 1 to 18}

test freeze-1 {every stage splits into fingers that merge within 1 % of design/params/domino.tcl} -body {
    set widths [::boxrip::params::read $::layouttest::root domino freeze]
    set info [freeze::draw {*}[::boxrip::params::read $::layouttest::root domino]]
    set off {}
    foreach {stage key} {inv1 inv1 inv2 inv2 inv3 inv3 inv4 inv4 crossf cross crossb cross} {
        lassign [dict get $info fingers $stage] n wn wp
        foreach type {n p} w [list $wn $wp] {
            set want [dict get $widths ${key}_w$type]
            if {abs($n * $w - $want) > 0.01 * $want} { lappend off ${stage}_w$type [expr {$n * $w}] }
        }
    }
    # the transmission gate: one n finger, N p fingers
    lassign [dict get $info fingers tg] n wn wp
    foreach {type merged} [list n $wn p [expr {$n * $wp}]] {
        set want [dict get $widths tg_w$type]
        if {abs($merged - $want) > 0.01 * $want} { lappend off tg_w$type $merged }
    }
    set off
} -result {}

test freeze-2 {fingers fit their rows and are whole multiples of two grid steps} -body {
    lassign [freeze::fingers 11.38 22.76 1.3 2.6] n wn wp
    set step [expr {2 * $::rules::grid}]
    list $n [expr {$wn <= 1.3 && $wp <= 2.6}] \
         [::layouttest::near [expr {round($wn / $step) * $step}] $wn] \
         [::layouttest::near [expr {round($wp / $step) * $step}] $wp]
} -result {9 1 1 1}

test freeze-2b {a split more than 1 % off takes more fingers; none below the least width} -body {
    list [freeze::fingers 0.87 0.87 0.5 0.5] [catch {freeze::fingers 4.25 21.26 1.18 2.1 0.42}]
} -result {{3 0.29 0.29} 1}

test freeze-3 {an inverter's input contact keeps met1 spacing from its first drain's tap} -body {
    set plan [strip::plan 0.0 $::rules::poly_w [freeze::inverter_items VSS A Y 3]]
    set pad [expr {$::rules::mcon + 2 * $::rules::m1_enc_mcon_end}]
    set space [expr {[lindex [strip::find $plan c Y] 2] - [lindex $plan 0 2] - $pad}]
    expr {$space >= $::rules::m1_s - 1e-9}
} -result 1

test freeze-4 {the three rows leave room for a via1 pad each and clear both strips' contacts} -body {
    lassign [freeze::rows] low mid high gap
    set pad_h [freeze::pad_h]
    set via [expr {$::rules::via1 + 2 * $::rules::via1_enc + $::rules::m1_s - 1e-9}]
    list [expr {$mid - $low >= $via}] [expr {$high - $mid >= $via}] \
         [expr {$low >= $::rules::pc_diff_s + $pad_h - 1e-9}] \
         [expr {$gap - $high >= $::rules::pc_pdiff_s + $pad_h - 1e-9}]
} -result {1 1 1 1}

test freeze-5 {STOP, FREEZE and FREEZEB leave on met1 at the right edge, FREEZE and FREEZEB side by side} -body {
    set info [freeze::draw {*}[::boxrip::params::read $::layouttest::root domino]]
    set width [dict get $info width]
    set mid {}
    foreach pin {STOP FREEZE FREEZEB} {
        lassign [dict get $info labels $pin] layer x1 y1 x2 y2
        if {$layer ne "m1" || ![::layouttest::near $x2 $width]} { lappend mid $pin }
        dict set at $pin [expr {($y1 + $y2) / 2.0}]
    }
    lassign [freeze::rows] low middle high
    list $mid [::layouttest::near [expr {[dict get $at FREEZEB] - [dict get $at FREEZE]}] [expr {$high - $middle}]] \
        [expr {[dict get $at FREEZE] - [dict get $at STOP] >= $::rules::via1 + 2 * $::rules::via1_enc + $::rules::m1_s - 1e-9}]
} -result {{} 1 1}

test chains-1 {the row pitch is set by the spacing that binds, here the rails' met1} -body {
    set shapes {{VSS m1 0 0 1 0.48} {VDD m1 0 5.99 1 6.47} {{} nwell 0 3.7 1 6.555} {VSS psd 0 0.095 1 0.385}}
    set spacings [list [list m1 m1 $::rules::m1_s] [list nwell psd $::rules::ptap_nwell_s] [list li li $::rules::li_s]]
    chains::row_pitch $shapes $spacings
} -result 6.61

test chains-2 {the jogs keep met1 spacing from the driver, the turns met2 spacing from the last column} -body {
    lassign [chains::channel 9.08] columns x0 turn jogs
    set h [chains::via_half_width]
    set e [chains::via_half_length]
    set pitch [expr {2 * $h + $::rules::m2_s}]
    list [::layouttest::near [expr {[dict get $jogs FREEZEB] - $e - 9.08}] $::rules::m1_s] \
         [::layouttest::near [expr {[dict get $columns FREEZE] - [dict get $jogs FREEZE]}] $pitch] \
         [::layouttest::near [expr {$turn - $e - [dict get $columns START] - $h}] $::rules::m2_s] \
         [::layouttest::near [expr {$x0 - $turn - $e}] $::rules::m1_s]
} -result {1 1 1 1}

test chains-3 {P and N mirror each other about the axis, their VDD rails the same gap from the middle row's} -body {
    set info [::layouttest::leaf]
    set height [dict get $info height]
    set vdd [dict get $info labels VDD]
    set vss [dict get $info labels VSS]
    set pitch [chains::row_pitch [dict get $info shapes] $chains::spacings]
    set base [chains::bases $pitch $height [lindex $vdd 4]]
    # every track's y in P and in N, mirrored, averages to the axis where the driver's outputs join
    set axes {}
    foreach net {PHI PRE VIN FREEZEB PHIB FREEZE} {
        set y [expr {([lindex [dict get $info labels $net] 2] + [lindex [dict get $info labels $net] 4]) / 2.0}]
        lappend axes [format %.4f [expr {([chains::at [dict get $base P] $height 0 $y] +
                                          [chains::at [dict get $base N] $height 1 $y]) / 2.0}]]
    }
    lappend axes [format %.4f [chains::axis $base $height]]
    set gap_p [expr {[chains::at [dict get $base R] $height 0 [lindex $vss 2]] -
                     [chains::at [dict get $base P] $height 0 [lindex $vdd 4]]}]
    set gap_n [expr {[chains::at [dict get $base N] $height 1 [lindex $vdd 4]] -
                     [chains::at [dict get $base R] $height 0 [lindex $vdd 4]]}]
    list [llength [lsort -unique $axes]] [::layouttest::near $gap_p $gap_n] [expr {$gap_p >= $::rules::m1_s - 1e-9}]
} -result {1 1 1}

test chains-4 {met1 wires of two nets in the channel closer than the met1 spacing are refused} -body {
    set h [chains::via_half_width]
    set y [expr {2 * $h + $::rules::m1_s}]
    list [catch {chains::check_legs [list [list A 0 0 1 [expr {2 * $h}]] [list B 0.5 $y 2 [expr {$y + 2 * $h}]]]}] \
         [catch {chains::check_legs [list [list A 0 0 1 [expr {2 * $h}]] [list B 0.5 [expr {$y - $::rules::grid}] 2 $y]]}] \
         [catch {chains::check_legs [list [list A 0 0 1 [expr {2 * $h}]] [list A 0.5 0.1 2 0.3]]}]
} -result {0 1 0}

source [file join $::layouttest::root layout therm2bin.tcl]

test therm2bin-1 {every port of the netlist is labelled once, as a port, on metal} -body {
    set info [therm2bin::draw]
    set ports [dict get [therm2bin::read_netlist [file join $::layouttest::root design therm2bin.spice]] ports]
    set off {}
    dict for {name label} [dict get $info labels] {
        lassign $label layer - - - - isport
        if {$layer ni {m1 m2} || !$isport} { lappend off $name $layer $isport }
    }
    list [llength $ports] [expr {[lsort [dict keys [dict get $info labels]]] eq [lsort $ports]}] $off
} -result {71 1 {}}

test therm2bin-2 {the strips draw the netlist's 314 devices, each on its own gate and source/drain nets} -body {
    set info [therm2bin::draw]
    set want {}
    foreach dev [dict get [therm2bin::read_netlist [file join $::layouttest::root design therm2bin.spice]] devices] {
        lassign $dev - type d g s w l
        lappend want [list $type $g [lsort [list $d $s]] $w $l]
    }
    list [llength [dict get $info devices]] [expr {[lsort [dict get $info devices]] eq [lsort $want]}] \
         [lsort -stride 2 [dict get $info gates]]
} -result {314 1 {aoi21 5 inv 34 nand 2 nor 44}}

test therm2bin-3 {spans exactly met1 spacing apart share a track, one grid step closer they do not} -body {
    set s $::rules::m1_s
    set g $::rules::grid
    list [therm2bin::tracks [list A {0 1} B [list [expr {1 + $s}] 2]]] \
         [therm2bin::tracks [list A {0 1} B [list [expr {1 + $s - $g}] 2]]]
} -result {{A 0 B 0} {A 0 B 1}}

test therm2bin-4 {a garbled device line and a missing netlist are refused} -setup {
    set line "XIn Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42u L=0.15"
    set bad [makeFile ".subckt bad A Y VDD VSS\n$line\n.ends bad" bad.spice]
} -body {
    set none [file join [temporaryDirectory] none.spice]
    list [catch {therm2bin::read_netlist $bad} e1] $e1 \
         [catch {therm2bin::read_netlist $none} e2] [string match *none.spice* $e2]
} -cleanup {
    removeFile bad.spice
} -result {1 {therm2bin: the netlist line 'XIn Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42u L=0.15' does not parse} 1 1}

test therm2bin-5 {a gate that is no inverter, NOR, NAND or AOI21 is refused} -body {
    therm2bin::gate_plan X {{XXn1 n Y A VSS 0.42 0.15} {XXn2 n Y B VSS 0.42 0.15} {XXp p Y A VDD 0.84 0.15}}
} -returnCodes error -result {therm2bin: gate X is neither an inverter, a NOR, a NAND nor an AOI21}

test therm2bin-6 {an AOI21's strips: A and B in series on the n side, C's p device between their node and OUT} -body {
    set devices {
        {XB3yna n B3 G3 b3y_n 0.42 0.15} {XB3ynb n b3y_n B4 VSS 0.42 0.15} {XB3ync n B3 B3o VSS 0.42 0.15}
        {XB3ypa p b3y_p G3 VDD 0.84 0.15} {XB3ypb p b3y_p B4 VDD 0.84 0.15} {XB3ypc p B3 B3o b3y_p 0.84 0.15}
    }
    therm2bin::gate_plan B3y $devices
} -result [list aoi21 B3 {{c B3} {g G3} {n b3y_n} {g B4} {c VSS} {g B3o} {c B3}} \
                         {{c b3y_p} {g G3} {c VDD} {g B4} {c b3y_p} {g B3o} {c B3}}]

cleanupTests
