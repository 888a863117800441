# ----------------------------------------------------------------------------
# therm2bin.tcl  Magic generator of the thermometer to binary encoder
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] freeze.tcl]

namespace eval therm2bin {
    namespace import ::rules::r

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable netlist [file join design therm2bin.spice]
}

# ---- netlist -----------------------------------------------------------------------------------

# ports and devices of the one subcircuit in PATH
# Returns {ports LIST devices LIST}, each device {name n|p d g s w l}. A line that does not parse fails.
proc therm2bin::read_netlist {path} {
    if {![file readable $path]} { error "therm2bin: cannot read the netlist '$path'" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set ports {}
    set devices {}
    set state before
    foreach line [split $text \n] {
        set f [regexp -all -inline {\S+} $line]
        if {![llength $f] || [string index [lindex $f 0] 0] eq "*"} { continue }
        set key [string tolower [lindex $f 0]]
        if {$key eq ".subckt" && $state eq "before" && [llength $f] > 2} {
            set ports [lrange $f 2 end]
            set state inside
            continue
        }
        if {$key eq ".ends" && $state eq "inside"} { set state after; continue }
        lassign $f name d g s b model wf lf
        if {$state ne "inside" || [llength $f] != 8 || ![regexp {^[xXmM]} $name]
            || ![regexp {^[wW]=([0-9.]+)$} $wf - w] || ![regexp {^[lL]=([0-9.]+)$} $lf - l]
            || ![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
            error "therm2bin: the netlist line '$line' does not parse"
        }
        switch -glob -- $model {
            *nfet* { set type n }
            *pfet* { set type p }
            default { error "therm2bin: the device '$name' is of model '$model', neither an nfet nor a pfet" }
        }
        lappend devices [list $name $type $d $g $s $w $l]
    }
    if {$state ne "after" || ![llength $devices]} { error "therm2bin: '$path' holds no subcircuit with devices" }
    return [dict create ports $ports devices $devices]
}

# DEVICES grouped by gate, in the netlist's order, as gate name -> devices
# A device's gate is its name without the leading X and the n or p suffix (XG4t1n2 is gate G4t1).
proc therm2bin::gates {devices} {
    set out [dict create]
    foreach dev $devices {
        set name [lindex $dev 0]
        if {![regexp {^[xXmM](.+)[np]([0-9]+|[abc])?$} $name - stem]} {
            error "therm2bin: the device name '$name' names no gate"
        }
        dict lappend out $stem $dev
    }
    return $out
}

# series devices of DEVICES from the net START on, as {gate node} pairs, the last node the chain's end
proc therm2bin::chain {name devices start} {
    set out {}
    set at $start
    set left $devices
    while {[llength $left]} {
        set k [lsearch -index 2 $left $at]
        set far 4
        if {$k < 0} { set k [lsearch -index 4 $left $at]; set far 2 }
        if {$k < 0} { error "therm2bin: gate $name: its series devices break at net $at" }
        set dev [lindex $left $k]
        set at [lindex $dev $far]
        lappend out [list [lindex $dev 3] $at]
        set left [lreplace $left $k $k]
    }
    return $out
}

# the one gate device of DEVICES whose terminals are the nets A and B
proc therm2bin::between {name devices a b} {
    set found {}
    foreach dev $devices {
        lassign $dev - - d g s
        if {($d eq $a && $s eq $b) || ($d eq $b && $s eq $a)} { lappend found $g }
    }
    if {[llength $found] != 1} { error "therm2bin: gate $name has [llength $found] devices between $a and $b, not one" }
    return [lindex $found 0]
}

# contacted regions and gates of parallel devices on NETS between SUPPLY and OUT, OUT at the right end
proc therm2bin::parallel_items {ins supply out} {
    set net [expr {[llength $ins] % 2 ? $supply : $out}]
    set items [list [list c $net]]
    foreach in $ins {
        set net [expr {$net eq $out ? $supply : $out}]
        lappend items [list g $in] [list c $net]
    }
    return $items
}

# regions and gates of a series chain from SUPPLY, its inner nodes not contacted
proc therm2bin::series_items {links supply} {
    set items [list [list c $supply]]
    foreach link [lrange $links 0 end-1] {
        lassign $link in node
        lappend items [list g $in] [list n $node]
    }
    lassign [lindex $links end] in node
    lappend items [list g $in] [list c $node]
    return $items
}

# the series chain of DEVICES (of TYPE) from SUPPLY, which must end on OUT, as {links inputs}
proc therm2bin::chain_to {name devices type supply out} {
    set links [chain $name $devices $supply]
    if {[lindex $links end 1] ne $out} {
        error "therm2bin: gate $name: its $type chain ends on [lindex $links end 1], not $out"
    }
    set ins {}
    foreach link $links { lappend ins [lindex $link 0] }
    return [list $links $ins]
}

# a gate's kind, output and strip items, read from its DEVICES
# Returns {kind out n_items p_items}. Both strips hold the inputs in one order, and both end in the output
# on the right.
proc therm2bin::gate_plan {name devices} {
    set n {}
    set p {}
    foreach dev $devices { if {[lindex $dev 1] eq "n"} { lappend n $dev } else { lappend p $dev } }
    set nn {}
    set pn {}
    foreach dev $n { lappend nn [lindex $dev 2] [lindex $dev 4] }
    foreach dev $p { lappend pn [lindex $dev 2] [lindex $dev 4] }
    set outs {}
    foreach net [lsort -unique $nn] {
        if {$net in $pn && $net ni {VDD VSS} && $net ni $outs} { lappend outs $net }
    }
    if {[llength $outs] != 1} { error "therm2bin: gate $name drives [llength $outs] nets from both strips, not one" }
    set out [lindex $outs 0]
    set npar 1
    foreach dev $n { if {[lsort [list [lindex $dev 2] [lindex $dev 4]]] ne [lsort [list $out VSS]]} { set npar 0 } }
    set ppar 1
    foreach dev $p { if {[lsort [list [lindex $dev 2] [lindex $dev 4]]] ne [lsort [list $out VDD]]} { set ppar 0 } }
    if {[llength $n] == 1 && [llength $p] == 1 && $npar && $ppar} {
        set in [lindex $n 0 3]
        return [list inv $out [list {c VSS} [list g $in] [list c $out]] [list {c VDD} [list g $in] [list c $out]]]
    }
    if {$npar && [llength $n] == [llength $p]} {
        lassign [chain_to $name $p p VDD $out] links ins
        return [list nor $out [parallel_items $ins VSS $out] [series_items $links VDD]]
    }
    if {$ppar && [llength $n] == [llength $p]} {
        lassign [chain_to $name $n n VSS $out] links ins
        return [list nand $out [series_items $links VSS] [parallel_items $ins VDD $out]]
    }
    if {[llength $n] == 3 && [llength $p] == 3} {
        # OUT = (A.B + C)': A and B in series on the n side, in parallel on the p side, C the other way
        set c [between $name $n $out VSS]
        set a ""
        foreach dev $n {
            lassign $dev - - d g s
            if {$g ne $c && ($d eq $out || $s eq $out)} { set a $g; set mid [expr {$d eq $out ? $s : $d}] }
        }
        if {$a eq ""} { error "therm2bin: gate $name is neither an inverter, a NOR, a NAND nor an AOI21" }
        set b [between $name $n $mid VSS]
        set pmid ""
        foreach dev $p {
            lassign $dev - - d g s
            if {$g eq $c} { set pmid [expr {$d eq $out ? $s : $d}] }
        }
        set n_items [list [list c $out] [list g $a] [list n $mid] [list g $b] {c VSS} [list g $c] [list c $out]]
        set p_items [list [list c $pmid] [list g $a] {c VDD} [list g $b] [list c $pmid] [list g $c] [list c $out]]
        return [list aoi21 $out $n_items $p_items]
    }
    error "therm2bin: gate $name is neither an inverter, a NOR, a NAND nor an AOI21"
}

# the devices that strip ITEMS of TYPE, W and L draw, each {type gate {source drain} w l}, for the check
proc therm2bin::drawn_devices {items type w l} {
    set out {}
    for {set k 1} {$k < [llength $items] - 1} {incr k} {
        lassign [lindex $items $k] kind net
        if {$kind ne "g"} { continue }
        set sd [lsort [list [lindex $items $k-1 1] [lindex $items $k+1 1]]]
        lappend out [list $type $net $sd $w $l]
    }
    return $out
}

# ---- geometry ----------------------------------------------------------------------------------

# half sizes of a via1 as Magic draws it, across and along its end enclosure
proc therm2bin::via_h {} { return [expr {[r via1] / 2.0 + [r via1_enc]}] }
proc therm2bin::via_e {} { return [expr {[r via1] / 2.0 + [r via1_enc_end]}] }

# least distance between two met2 columns that each carry a via1 stack
proc therm2bin::column {} {
    return [expr {max(2 * [via_h] + [r m2_s], 2 * [via_h] + [r m1_s])}]
}

# gate pitch inside a strip at gate length L: poly pads side by side, columns apart
proc therm2bin::gate_pitch {l} {
    set pad_w [expr {[r licon] + 2 * [r poly_enc_licon]}]
    return [draw::snap [expr {max($pad_w + [r poly_s], [column], $l + [strip::mid_len], $l + [r poly_s])}]]
}

# distance from the last gate to the output column, which crosses the gate contact row on li1
proc therm2bin::out_clear {} {
    return [expr {max([column], [r li_w] + [r li_s])}]
}

# region lengths: between gates, and at the right end under the output column
proc therm2bin::items_sized {items l} {
    set between [expr {[gate_pitch $l] - $l}]
    set right [expr {[out_clear] - $l / 2.0 + [r licon] / 2.0 + [r diff_enc_licon_end]}]
    set out {}
    set last [expr {[llength $items] - 1}]
    set k 0
    foreach item $items {
        lassign $item kind net
        if {$k == 0} {
            lappend out [list $kind $net]
        } elseif {$k == $last} {
            lappend out [list $kind $net [draw::snap $right]]
        } elseif {$kind ne "g"} {
            lappend out [list $kind $net [draw::snap $between]]
        } else {
            lappend out $item
        }
        incr k
    }
    return $out
}

# rows above the n strips' top: {low gate high gap}
# The low row joins n-side contacts on li1, the gate row holds every gate and output contact with its via1,
# the high row joins p-side contacts on li1. GAP reaches the p strips' bottom.
proc therm2bin::rows {} {
    set lih [expr {[r li_w] / 2.0}]
    set pad_h [freeze::pad_h]
    set low  [expr {[freeze::li_overhang] + [r li_s] + $lih}]
    set gate [expr {max([r pc_diff_s] + $pad_h, $low + $lih + [r li_s] + $pad_h)}]
    set high [expr {$gate + $pad_h + [r li_s] + $lih}]
    set gap  [expr {max($high + $lih + [r li_s] + [freeze::li_overhang], $gate + $pad_h + [r pc_pdiff_s],
                        [r nwell_ndiff_s] + [r nwell_enc_pdiff])}]
    return [list [draw::snap $low] [draw::snap $gate] [draw::snap $high] [draw::snap $gap]]
}

# tracks for the nets' spans, lowest free first; SPANS is net -> {x1 x2}, returns net -> track
proc therm2bin::tracks {spans} {
    set ends {}
    set out [dict create]
    foreach {net span} [lsort -stride 2 -real -index {1 0} $spans] {
        lassign $span x1 x2
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + [r m1_s] > $x1 + 1e-9} { incr t }
        if {$t == [llength $ends]} { lappend ends $x2 } else { lset ends $t $x2 }
        dict set out $net $t
    }
    return $out
}

# poly contact, mcon and via1 stacked at (x, y), every pad along y so that columns sit close
proc therm2bin::stack {x y {poly 1}} {
    if {$poly} { draw::poly_contact $x $y }
    draw::mcon $x $y y
    draw::via1 $x $y y
}

# ---- the cell ----------------------------------------------------------------------------------

# The domino sizes that build.tcl passes are not used: every device takes its size from the netlist.
proc therm2bin::draw {args} {
    variable root
    variable netlist
    set snap draw::snap
    set lih [expr {[r li_w] / 2.0}]
    set m2h [expr {[r m2_w] / 2.0}]
    set th  [via_h]
    set te  [via_e]
    draw::reset

    # ---- netlist: gates, widths, ports -----------------------------------------------------------
    set spice [read_netlist [file join $root $netlist]]
    set ports [dict get $spice ports]
    foreach supply {VDD VSS} {
        if {$supply ni $ports} { error "therm2bin: the netlist has no port $supply" }
    }
    set plans {}
    set wn 0.0
    set wp 0.0
    set want {}
    dict for {name devices} [gates [dict get $spice devices]] {
        set widths {}
        foreach dev $devices {
            lassign $dev - type d g s w l
            dict lappend widths $type $w
            dict lappend widths l $l
            lappend want [list $type $g [lsort [list $d $s]] $w $l]
        }
        foreach key {n p l} {
            if {[llength [lsort -unique -real [dict get $widths $key]]] != 1} {
                error "therm2bin: gate $name mixes [expr {$key eq "l" ? "lengths" : "$key widths"}]"
            }
        }
        lassign [gate_plan $name $devices] kind out n_items p_items
        set gw [dict get $widths n]
        set gp [dict get $widths p]
        set gl [lindex [dict get $widths l] 0]
        lappend plans [list $name $kind $out $n_items $p_items [lindex $gw 0] [lindex $gp 0] $gl]
        set wn [expr {max($wn, [lindex $gw 0])}]
        set wp [expr {max($wp, [lindex $gp 0])}]
    }

    # ---- y: row, rails and channel ---------------------------------------------------------------
    # The channel of met1 tracks lies under the VSS rail. Its height is known once the nets are on tracks.
    set tap_h     [expr {[r licon] + 2 * [r diff_enc_licon_end]}]
    set li_rail_h [expr {[r licon] + 2 * [r li_enc_licon_end]}]
    # Magic holds a tap to diffusion of the other type at the full diffusion spacing, not difftap.9's.
    set rail_clear [expr {max($tap_h / 2.0 + [r diff_s], $li_rail_h / 2.0 + [r li_s] + [freeze::li_overhang])}]
    lassign [rows] low gate high gap
    set vss_lo 0.0
    set rail_c [expr {$vss_lo + [r rail_w] / 2.0}]
    set n_top  [$snap [expr {$rail_c + $rail_clear + $wn}]]
    set y_low  [$snap [expr {$n_top + $low}]]
    set y_gate [$snap [expr {$n_top + $gate}]]
    set y_high [$snap [expr {$n_top + $high}]]
    set p_bot  [$snap [expr {$n_top + $gap}]]
    set p_top  [expr {$p_bot + $wp}]
    set vdd_c  [$snap [expr {$p_top + $rail_clear}]]
    set vdd_lo [expr {$vdd_c - [r rail_w] / 2.0}]
    set top    [$snap [expr {$vdd_c + $tap_h / 2.0 + [r nwell_enc_ntap]}]]

    # ---- x: gates abutted in the netlist's order -------------------------------------------------
    set x0 [expr {max([r diff_s] / 2.0, [r nwell_enc_pdiff])}]
    set x $x0
    set placed {}
    set have {}
    set kinds [dict create]
    foreach plan $plans {
        lassign $plan name kind out n_items p_items gw gp gl
        set n_items [items_sized $n_items $gl]
        set p_items [items_sized $p_items $gl]
        lappend have {*}[drawn_devices $n_items n $gw $gl] {*}[drawn_devices $p_items p $gp $gl]
        set NN [strip::plan $x $gl $n_items]
        set NP [strip::plan $x $gl $p_items]
        if {abs([lindex $NN end 4] - [lindex $NP end 4]) > 1e-9} {
            error "therm2bin: gate $name's strips differ in length"
        }
        lappend placed [list $name $kind $out $x $n_items $p_items $gw $gp $gl]
        dict incr kinds $kind
        set x [expr {[lindex $NN end 4] + [r diff_s]}]
    }
    set width [$snap [expr {$x - [r diff_s] + $x0}]]
    if {[lsort $have] ne [lsort $want]} {
        error "therm2bin: the strips do not draw the netlist's devices"
    }

    # ---- pins: the x of every gate input and output column, per net -----------------------------
    set pins [dict create]
    foreach p $placed {
        lassign $p name kind out x n_items
        set gl [lindex $p 8]
        set out_x ""
        foreach item [strip::plan $x $gl $n_items] {
            lassign $item k net xc
            if {$k eq "g"} { dict lappend pins $net $xc }
            set out_x $xc
        }
        dict lappend pins $out $out_x
    }
    dict for {net list} $pins {
        if {$net in {VDD VSS}} { error "therm2bin: a gate input or output is on the supply $net" }
    }
    foreach port $ports {
        if {$port ni {VDD VSS} && ![dict exists $pins $port]} { error "therm2bin: the port $port reaches no gate" }
    }

    # ---- channel: a met1 track for every net with two or more pins -------------------------------
    set spans [dict create]
    dict for {net list} $pins {
        if {[llength $list] < 2} { continue }
        set xs [lsort -real $list]
        dict set spans $net [list [expr {[lindex $xs 0] - $te}] [expr {[lindex $xs end] + $te}]]
    }
    set track [tracks $spans]
    set count [expr {[dict size $track] ? [::tcl::mathfunc::max {*}[dict values $track]] + 1 : 0}]
    set pitch [expr {2 * $th + [r m1_s]}]
    set track_y {}
    for {set t 0} {$t < $count} {incr t} {
        lappend track_y [$snap [expr {[r m1_s] / 2.0 + $th + $t * $pitch}]]
    }

    # The row's heights above are taken from y 0. They move up over the channel, whose top track keeps met1
    # spacing from the VSS rail.
    set lift [$snap [expr {[r m1_s] / 2.0 + $count * $pitch}]]
    foreach v {vss_lo rail_c n_top y_low y_gate y_high p_bot p_top vdd_c vdd_lo top} {
        set $v [$snap [expr {[set $v] + $lift}]]
    }
    set height $top

    # ---- gates -----------------------------------------------------------------------------------
    foreach p $placed {
        lassign $p name kind out x n_items p_items gw gp gl
        set NN [strip::draw ndiff ndc $x [expr {$n_top - $gw}] $gw $gl $n_items]
        set NP [strip::draw pdiff pdc $x $p_bot $gp $gl $p_items]
        freeze::join_gates $NN $n_top $p_bot

        # supplies down and up to the rails
        draw::net VSS
        freeze::to_rail $NN VSS $rail_c
        draw::net VDD
        freeze::to_rail $NP VDD $vdd_c

        # inputs: a stack on every gate in the gate row
        foreach item $NN {
            lassign $item k net xc
            if {$k ne "g"} { continue }
            draw::net $net
            stack $xc $y_gate
        }

        # output: the right-end columns joined across the gap, a stack in the gate row
        set xo [lindex $NN end 2]
        draw::net $out
        draw::rect li [expr {$xo - $lih}] [lindex $NN end 5 end] [expr {$xo + $lih}] [lindex $NP end 5 0]
        stack $xo $y_gate 0

        # the n side's other contacts off the supplies on the low row, the p side's on the high row
        foreach side [list $NN $NP] y [list $y_low $y_high] {
            set columns [dict create]
            foreach item [lrange $side 0 end-1] {
                lassign $item k net xc - - ys
                if {$k eq "c" && $net ni {VDD VSS}} { dict lappend columns $net [list $xc $ys] }
            }
            dict for {net list} $columns {
                draw::net $net
                set xs {}
                foreach c $list {
                    lassign $c xc ys
                    if {$y < [lindex $ys 0]} {
                        draw::rect li [expr {$xc - $lih}] [expr {$y - $lih}] [expr {$xc + $lih}] [lindex $ys 0]
                    } else {
                        draw::rect li [expr {$xc - $lih}] [lindex $ys end] [expr {$xc + $lih}] [expr {$y + $lih}]
                    }
                    lappend xs $xc
                }
                # The output's inner contacts meet its right-end column, which crosses both rows.
                if {$net eq $out} { lappend xs $xo }
                if {[llength $xs] < 2} { error "therm2bin: gate $name's net $net has one contact" }
                set xs [lsort -real $xs]
                draw::rect li [expr {[lindex $xs 0] - $lih}] [expr {$y - $lih}] \
                    [expr {[lindex $xs end] + $lih}] [expr {$y + $lih}]
            }
        }
    }

    # ---- columns and tracks ----------------------------------------------------------------------
    set labels_at {}
    dict for {net list} $pins {
        draw::net $net
        set port [expr {$net in $ports}]
        set ty ""
        if {[dict exists $track $net]} {
            set ty [lindex $track_y [dict get $track $net]]
        } elseif {!$port} {
            error "therm2bin: the net $net reaches one pin and no port"
        }
        # A port's first pin runs down to the bottom edge, where it is labelled.
        set k 0
        foreach xc $list {
            set bottom [expr {$port && $k == 0 ? 0.0 : $ty}]
            draw::rect m2 [expr {$xc - $m2h}] $bottom [expr {$xc + $m2h}] $y_gate
            if {$ty ne ""} { draw::via1 $xc $ty x }
            if {$port && $k == 0} { dict set labels_at $net $xc }
            incr k
        }
        if {$ty ne ""} {
            lassign [dict get $spans $net] x1 x2
            draw::rect m1 $x1 [expr {$ty - $th}] $x2 [expr {$ty + $th}]
        }
    }

    # ---- rails, taps, n-well ---------------------------------------------------------------------
    freeze::rails $vss_lo $rail_c $vdd_lo $vdd_c $width $height $tap_h $li_rail_h $p_bot

    # ---- labels: inputs and outputs on met2 at the bottom edge, supplies on the rails ------------
    foreach port $ports {
        if {$port in {VDD VSS}} { continue }
        set xc [dict get $labels_at $port]
        draw::text $port m2 [expr {$xc - $m2h}] 0 [expr {$xc + $m2h}] [r m2_w] 1
    }
    set lw [r m1_w]
    draw::text VDD m1 0 $vdd_lo $lw [expr {$vdd_lo + [r rail_w]}] 1
    draw::text VSS m1 0 $vss_lo $lw [expr {$vss_lo + [r rail_w]}] 1
    return [dict create width $width height $height labels $draw::labels devices $have tracks $count \
        gates $kinds]
}
