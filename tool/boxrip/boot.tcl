# ----------------------------------------------------------------------------
# boot.tcl  bootstrapped switch: charge sharing, on-resistance, settling
# ----------------------------------------------------------------------------
namespace eval ::boxrip::boot {
    # option, default, kind, description
    variable options {
        vin_pp 0.6         positive {sine swing on each side, peak to peak (V); must fit the input range}
        fs     20e6        positive {sample rate (Hz); the switch tracks for 1 / (2 fs) less the clock gaps}
        vdd    1.62        positive {supply (V); must be the sizing corner's}
        corner ss_1v62_85c text     {the corner the switch width is sized at}
        lsb    auto        text     {LSB the held error is set against (V), or auto: the smallest of the corners, as boxrip code prints it}
        kit    sky130      text     {process kit}
    }

    # lowest held input, as the benches drive it; the range is symmetric about Vcm (V)
    variable range_end  0.05

    # side of each held input's square MIM Cs (um) and the chain's VIN wiring on it, extracted (F)
    variable cs_side    31.5
    variable wiring     56e-15

    # side of each half of the replica's Cs_r (um), which a switch of its own samples
    variable replica_side 22.3

    # held error allowed, as a share of the LSB
    variable lsb_share  0.25

    # Time allowed for G to reach its boosted level after CK rises, taken off the settling time. Mslow
    # slows the rise so that the held side follows a full-range step; the bench measures the real rise.
    variable boost_time 5e-9

    # Wiring of the drawn bootsw on its boosted nodes (F), from its extraction with c parasitics inside the
    # sampler: G to every node but T, and T to every node but G and C_b's own bottom plate. Both are taken
    # as to VSS, where most of each goes. drawn_replica holds the same for the replica's bootsw_r.
    variable drawn         {G 3.4e-15 T 1.8e-15}
    variable drawn_replica {G 3.1e-15 T 1.7e-15}

    # Margins of the sizing: C_b must hold the settling's need plus vgs_margin (V, for the tables' error)
    # with C_par raised by cpar_allowance, for the n-well of Mtop, Mslow and Mon and the tables' error.
    variable vgs_margin     0.1
    variable cpar_allowance 0.5

    # source and drain length of a single finger, as the kit's schematic symbols draw it (um)
    variable diffusion  0.29

    # The kit's MIM model widens each side by sw_cap_mim_dw (um).
    variable mim_dw     0.15

    # C_b sides tried, from the kit generator's least side up to its largest (um)
    variable mim_min    2.0
    variable mim_max    30.0
    variable mim_step   0.05

    # switch widths tried (um)
    variable w_step     0.05
    variable w_max      20.0

    # Mbot and Moff take CKB through a buffer, so that the bottom plate and G stay held while X discharges
    # into the plate as CK rises and the plate falls after G as CK falls. Mbot is of the least width, so
    # that the plate falls no faster than G follows it through the cascode.
    variable bot_widths 1

    # Mslow, in series with Mon and gated by the bottom plate, sets G's rise: at this length (um) the held
    # side follows a full-range step closely enough that no gate sees more than VDD + 10 %.
    variable slow_length 1.0

    # the sizes design/params/boot.tcl holds
    variable keys       {wsw wbot l wmin lslow cb diffusion}
}

# ---- timing and range -----------------------------------------------------------

# The tracking time (s) of the half period of FS: CK rises at the start of reset and falls t_open before
# it ends, with edges of t_edge, as the chain benches drive the sampling switch.
proc ::boxrip::boot::track_time {fs} {
    return [expr {1.0 / (2.0 * $fs) - $::boxrip::arrival::t_open - $::boxrip::arrival::t_edge}]
}

# the time left for the held value to settle once G is boosted (s)
proc ::boxrip::boot::settle_time {fs} {
    variable boost_time
    return [expr {[track_time $fs] - $boost_time}]
}

# input range {low high} about VCM (V)
proc ::boxrip::boot::range {vcm} {
    variable range_end
    return [list $range_end [expr {2.0 * $vcm - $range_end}]]
}

# the inputs the datasheet quotes: the range's ends, the sine's peaks about VCM and VCM
proc ::boxrip::boot::points {vcm vin_pp} {
    lassign [range $vcm] low high
    set half [expr {$vin_pp / 2.0}]
    return [lmap v [list $low [expr {$vcm - $half}] $vcm [expr {$vcm + $half}] $high] {format %.3f $v}]
}

# ---- capacitances ---------------------------------------------------------------

# capacitance (F) of a square MIM of SIDE um at the corner of device table TAB
proc ::boxrip::boot::mim {tab side} {
    variable mim_dw
    set per_area [expr {[dict get $tab mim c] / (([dict get $tab mim w] + $mim_dw) * ([dict get $tab mim l] + $mim_dw))}]
    return [expr {$per_area * ($side + $mim_dw) * ($side + $mim_dw)}]
}

# junction capacitance (F) of one source or drain of a single finger of table device DEV, W um wide
proc ::boxrip::boot::junction {tab dev w} {
    variable diffusion
    return [::boxrip::devices::junction $tab $dev [expr {$w * $diffusion}] [expr {2.0 * ($w + $diffusion)}]]
}

# Mcas charges N from G while tracking, up to VDD less Vth at N's own Vsb (V)
proc ::boxrip::boot::n_level {tab} {
    set vdd [dict get $tab vdd]
    set level [expr {$vdd / 2.0}]
    for {set i 0} {$i < 20} {incr i} { set level [expr {$vdd - [::boxrip::devices::vth $tab nmin 0] - ([::boxrip::devices::vth $tab n $level] - [::boxrip::devices::vth $tab n 0])}] }
    return $level
}

# Capacitances on the boosted nodes as {part capacitance node kind level}. NODE is T (C_b's top plate, at
# VDD in hold) or G (the switch's gate, at VSS in hold). KIND names the other side, in hold and while
# tracking: vin a channel that forms at the input (none, then VIN), diffusion a source or drain at the
# input (VIN, VIN), plate the bottom plate (VSS, then VIN), x Mon's gate (VDD, then the bottom plate at
# VIN), vdd and vss fixed nodes, released Mtop's channel (at VDD in hold, gone while tracking), and charged
# N, which G charges to LEVEL. WIRING 0 leaves the drawn wiring out, as the schematic has none; 1 takes
# bootsw's drawn wiring, and a dict of G and T another cell's.
proc ::boxrip::boot::parts {tab sizes {wiring 1}} {
    variable drawn
    if {$wiring eq "1"} { set wiring $drawn }
    set wsw [dict get $sizes wsw]
    set wmin [dict get $sizes wmin]
    set scale [expr {$wsw / [::boxrip::devices::get $tab n w]}]
    set long [expr {[dict get $sizes lslow] / [dict get $sizes l]}]
    foreach dev {n nmin pmin} {
        set on($dev) [::boxrip::devices::get $tab $dev cgg_on]
        set ov($dev) [::boxrip::devices::get $tab $dev cgdo]
    }
    set cn [expr {2.0 * ([junction $tab nmin $wmin] + $ov(nmin))}]
    return [list \
        [list {Msw channel}       [expr {($on(n) - 2.0 * $ov(n)) * $scale}] G vin      0] \
        [list {Msw overlaps}      [expr {2.0 * $ov(n) * $scale}]            G diffusion 0] \
        [list {Min channel}       [expr {$on(nmin) - 2.0 * $ov(nmin)}]      G vin      0] \
        [list {Min overlaps}      [expr {2.0 * $ov(nmin)}]                  G diffusion 0] \
        [list {Mxg channel}       [expr {$on(nmin) - 2.0 * $ov(nmin)}]      G vin      0] \
        [list {Mxg overlaps}      [expr {2.0 * $ov(nmin)}]                  G diffusion 0] \
        [list {Mon gate}          [expr {$on(pmin) - $ov(pmin)}]            T x        0] \
        [list {Mon drain overlap} $ov(pmin)                                 G x        0] \
        [list {Mslow gate}        [expr {($on(pmin) - 2.0 * $ov(pmin)) * $long + 2.0 * $ov(pmin)}] T plate 0] \
        [list {Mtop channel}      [expr {$on(pmin) - 2.0 * $ov(pmin)}]      G released 0] \
        [list {Mtop overlap}      $ov(pmin)                                 G vdd      0] \
        [list {Mtop junction}     [junction $tab pmin $wmin]                T vdd      0] \
        [list {Mcas overlap}      $ov(nmin)                                 G vdd      0] \
        [list {Mcas junction}     [junction $tab nmin $wmin]                G vss      0] \
        [list {N through Mcas}    $cn                                       G charged  [n_level $tab]] \
        {*}[expr {$wiring ne "0" ? [list [list {G wiring, drawn} [dict get $wiring G] G vss 0] \
                                         [list {T wiring, drawn} [dict get $wiring T] T vss 0]] : {}}]]
}

# sum of the parts' capacitances (F)
proc ::boxrip::boot::cpar {parts} {
    set c 0.0
    foreach p $parts { set c [expr {$c + [lindex $p 1]}] }
    return $c
}

# the charge-sharing ratio C_b / (C_b + C_par)
proc ::boxrip::boot::ratio {cb cpar} {
    if {$cb <= 0 || $cpar < 0} { ::boxrip::fail "boot: no ratio of C_b $cb F and C_par $cpar F" }
    return [expr {$cb / ($cb + $cpar)}]
}

# Vgs while tracking VIN, from the charge on T, G and C_b: in hold T is at VDD, G and the bottom plate at
# VSS and every part's other side as its kind says; while tracking T and G are one node and the bottom plate
# is at VIN. Where every part is of kind vin this is VDD C_b / (C_b + C_par). Each part is taken SCALE times.
proc ::boxrip::boot::vgs {parts cb vdd vin {scale 1.0}} {
    set num [expr {$cb * ($vdd + $vin)}]
    set den $cb
    foreach p $parts {
        lassign $p name c node kind level
        set c [expr {$c * $scale}]
        set held [expr {$node eq "T" ? $vdd : 0.0}]
        switch -- $kind {
            vin - plate { set before 0.0;  set after $vin }
            diffusion { set before $vin; set after $vin }
            x         { set before $vdd; set after $vin }
            vdd       { set before $vdd; set after $vdd }
            vss       { set before 0.0;  set after 0.0 }
            released  { set num [expr {$num + $c * ($held - $vdd)}]; continue }
            charged   { set num [expr {$num - $c * $level}]; continue }
            default   { ::boxrip::fail "boot: part '$name' is of kind '$kind', not one the charge balance knows" }
        }
        set num [expr {$num + $c * ($held - $before + $after)}]
        set den [expr {$den + $c}]
    }
    return [expr {$num / $den - $vin}]
}

# ---- on-resistance and settling -------------------------------------------------

# Triode on-resistance (ohm) of an nfet W um wide at VGS and source-body VIN, the chord to Vds 0.1 V of the
# table device n scaled by width. Past the table's last Vsb the body effect is extrapolated: Vgs is lowered
# by the Vth rise that the last two Vsb points give, linearly. "open" where the device conducts nothing.
proc ::boxrip::boot::ron {tab w vgs vin} {
    set vsbs [::boxrip::devices::get $tab n vsb]
    set vths [::boxrip::devices::get $tab n vth]
    set last [lindex $vsbs end]
    set vg $vgs
    set vsb $vin
    if {$vin > $last && [llength $vsbs] > 1} {
        set slope [expr {([lindex $vths end] - [lindex $vths end-1]) / ($last - [lindex $vsbs end-1])}]
        set vg [expr {$vgs - $slope * ($vin - $last)}]
        set vsb $last
    }
    set id [::boxrip::devices::id $tab n $vg 0.1 $vsb]
    if {$id <= 0} { return open }
    return [expr {0.1 / ($id * $w / [::boxrip::devices::get $tab n w])}]
}

# held error (V) after time T of settling from a step STEP with time constant TAU
proc ::boxrip::boot::held_error {step tau t} {
    if {$tau eq "open"} { return $step }
    return [expr {$step * exp(-$t / $tau)}]
}

# the largest time constant (s) that settles STEP to ERR in time T
proc ::boxrip::boot::tau_limit {step err t} {
    if {$err <= 0 || $err >= $step || $t <= 0} { ::boxrip::fail "boot: no settling of $step V to $err V in $t s" }
    return [expr {$t / log($step / $err)}]
}

# load (F) on VOUT at the corner of TAB: Cs, the chain's wiring and Msw's own junction
proc ::boxrip::boot::cload {tab wsw} {
    variable cs_side
    variable wiring
    return [expr {[mim $tab $cs_side] + $wiring + [junction $tab n $wsw]}]
}

# the least Vgs at which Msw (W um) at VIN is at most RMAX ohm, or "" where even the table's top Vgs is not
proc ::boxrip::boot::vgs_need {tab w vin rmax} {
    set lo 0.0
    set hi [lindex [dict get $tab grid vg] end]
    set r [ron $tab $w $hi $vin]
    if {$r eq "open" || $r > $rmax} { return "" }
    for {set i 0} {$i < 30} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        set r [ron $tab $w $mid $vin]
        if {$r eq "open" || $r > $rmax} { set lo $mid } else { set hi $mid }
    }
    return $hi
}

# ---- the design -----------------------------------------------------------------

# the sizes of switch width WSW and C_b side CB (um), Mbot of bot_widths least widths, Mslow slow_length long,
# the rest at the least size
proc ::boxrip::boot::sizes {kit wsw cb} {
    variable diffusion
    variable bot_widths
    set wmin [dict get $kit wmin]
    variable slow_length
    return [dict create wsw $wsw wbot [format %.2f [expr {$bot_widths * $wmin}]] l [dict get $kit lmin] wmin $wmin \
        lslow $slow_length cb $cb diffusion $diffusion]
}

# Figures of SIZES at the corner of TAB (supply VDD) over inputs VINS: C_par's parts, ratio, Vgs, R_on,
# the time constant of the worst input and the error left after T from a step STEP
proc ::boxrip::boot::figures {tab sizes vdd vins step t} {
    set parts [parts $tab $sizes]
    set cb [mim $tab [dict get $sizes cb]]
    set cpar [cpar $parts]
    set vgs {}
    set rons {}
    set worst 0.0
    foreach vin $vins {
        set v [vgs $parts $cb $vdd $vin]
        set r [ron $tab [dict get $sizes wsw] $v $vin]
        lappend vgs $v
        lappend rons $r
        if {$r eq "open" || ($worst ne "open" && $r > $worst)} { set worst $r }
    }
    set cl [cload $tab [dict get $sizes wsw]]
    set tau [expr {$worst eq "open" ? "open" : $worst * $cl}]
    return [dict create parts $parts cb $cb cpar $cpar ratio [ratio $cb $cpar] simple [expr {$vdd * [ratio $cb $cpar]}] \
        vgs $vgs ron $rons rworst $worst cload $cl tau $tau error [held_error $step $tau $t] \
        vsb_top [lindex [::boxrip::devices::get $tab n vsb] end]]
}

# The Vgs each corner's settling needs at each of VINS, with margin, as corner -> list, or "" where the
# switch of width W cannot settle at some corner. CORNERS is corner -> {tab vdd}.
proc ::boxrip::boot::needs {corners w vins step err t} {
    variable vgs_margin
    set out [dict create]
    dict for {corner c} $corners {
        lassign $c tab vdd
        set rmax [expr {[tau_limit $step $err $t] / [cload $tab $w]}]
        set list {}
        foreach vin $vins {
            set need [vgs_need $tab $w $vin $rmax]
            if {$need eq ""} { return "" }
            lappend list [expr {$need + $vgs_margin}]
        }
        dict set out $corner $list
    }
    return $out
}

# 1 where C_b of side SIDE gives every corner the Vgs NEEDS holds, with C_par raised by cpar_allowance
proc ::boxrip::boot::holds {corners kit w side vins needs} {
    variable cpar_allowance
    dict for {corner c} $corners {
        lassign $c tab vdd
        set s [sizes $kit $w $side]
        set parts [parts $tab $s]
        set cb [mim $tab $side]
        foreach vin $vins need [dict get $needs $corner] {
            if {[vgs $parts $cb $vdd $vin [expr {1.0 + $cpar_allowance}]] < $need} { return 0 }
        }
    }
    return 1
}

# the smallest C_b side (um) on the grid that gives every corner of CORNERS the Vgs NEEDS holds, or ""
proc ::boxrip::boot::smallest_side {corners kit w vins needs} {
    variable mim_min
    variable mim_max
    variable mim_step
    if {![holds $corners $kit $w $mim_max $vins $needs]} { return "" }
    set lo -1
    set hi [expr {int(round(($mim_max - $mim_min) / $mim_step))}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[holds $corners $kit $w [expr {$mim_min + $mid * $mim_step}] $vins $needs]} { set hi $mid } else { set lo $mid }
    }
    return [format %.2f [expr {$mim_min + $hi * $mim_step}]]
}

# The design as {width side needs}. The width is the one whose C_b, holding the Vgs the settling needs with
# margin at the sizing corner SIZING, is the smallest (at equal C_b the narrower switch). C_b is then the
# smallest that holds every corner's need at that width. {} where no width serves SIZING, and a width whose
# C_b cannot serve another corner fails.
proc ::boxrip::boot::choose {corners sizing kit vins step err t} {
    variable w_step
    variable w_max
    set wmin [dict get $kit wmin]
    set at [dict create $sizing [dict get $corners $sizing]]
    set best {}
    for {set i 0} {$wmin + $i * $w_step <= $w_max + 1e-9} {incr i} {
        set w [format %.2f [expr {$wmin + $i * $w_step}]]
        set needs [needs $at $w $vins $step $err $t]
        if {$needs eq ""} { continue }
        set side [smallest_side $at $kit $w $vins $needs]
        if {$side eq ""} { continue }
        if {$best eq "" || $side < [lindex $best 1]} { set best [list $w $side] }
    }
    if {$best eq ""} { return {} }
    set w [lindex $best 0]
    set needs [needs $corners $w $vins $step $err $t]
    set side [expr {$needs eq "" ? "" : [smallest_side $corners $kit $w $vins $needs]}]
    if {$side eq ""} {
        ::boxrip::fail "size: the switch of $w um sized at $sizing settles at no C_b up to $::boxrip::boot::mim_max um at some other corner"
    }
    return [list $w $side $needs]
}

# ---- the replica's switch --------------------------------------------------------

# a half of Cs_r against Cs, as the kit's MIM model widens each side
proc ::boxrip::boot::replica_ratio {} {
    variable cs_side
    variable replica_side
    variable mim_dw
    return [expr {(($replica_side + $mim_dw) / ($cs_side + $mim_dw)) ** 2}]
}

# The replica's switch on a half of Cs_r as {wsw W cb SIDE}: Msw of SIZES scaled by replica_ratio onto the
# grid of widths tried, and the smallest C_b side on the grid at which G stands at least as high above VIN
# as in the full switch at every corner of CORNERS (corner -> {tab vdd}) and input of VINS.
# C_b does not scale with Msw: most of C_par is least-size devices and wiring, which stay, so a C_b scaled
# by the ratio would boost G less, and the replica's switch would inject less than its share of charge.
proc ::boxrip::boot::replica {corners kit sizes vins} {
    variable w_step
    variable mim_min
    variable mim_max
    variable mim_step
    variable drawn_replica
    set wmin [dict get $kit wmin]
    set w [format %.2f [expr {$wmin + round(([dict get $sizes wsw] * [replica_ratio] - $wmin) / $w_step) * $w_step}]]
    set full {}
    dict for {corner c} $corners {
        lassign $c tab vdd
        set parts [parts $tab $sizes]
        set cb [mim $tab [dict get $sizes cb]]
        dict set full $corner [lmap vin $vins {vgs $parts $cb $vdd $vin}]
    }
    set steps [expr {int(round(($mim_max - $mim_min) / $mim_step))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set side [format %.2f [expr {$mim_min + $i * $mim_step}]]
        set high 1
        dict for {corner c} $corners {
            lassign $c tab vdd
            set parts [parts $tab [dict replace $sizes wsw $w cb $side] $drawn_replica]
            foreach vin $vins level [dict get $full $corner] {
                if {[vgs $parts [mim $tab $side] $vdd $vin] < $level} { set high 0 }
            }
        }
        if {$high} { return [dict create wsw $w cb $side] }
    }
    ::boxrip::fail "size: no C_b up to $mim_max um boosts the replica's switch of $w um as high as the full one"
}

# ---- parameters -----------------------------------------------------------------

# the sizes of design/params/boot.tcl, each of keys a positive number
proc ::boxrip::boot::read_params {root} {
    variable keys
    set path [::boxrip::params::path $root boot]
    set sizes [::boxrip::data_file $path boot "no sizes for boot (design/params/boot.tcl); type boxrip size boot" "the sizes of boot"]
    foreach key $keys {
        if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]] || [dict get $sizes $key] <= 0} {
            ::boxrip::refuse "design/params/boot.tcl has no positive $key; type boxrip size boot"
        }
    }
    return $sizes
}

# the sizes of the replica's switch bootsw_r: those of design/params/boot.tcl with its set replica's Msw and C_b
proc ::boxrip::boot::read_replica {root} {
    set sizes [read_params $root]
    set path [::boxrip::params::path $root boot]
    set replica [::boxrip::data_file $path replica "no sizes for boot (design/params/boot.tcl); type boxrip size boot" "the sizes of boot"]
    foreach key {wsw cb} {
        if {![dict exists $replica $key] || ![string is double -strict [dict get $replica $key]] || [dict get $replica $key] <= 0} {
            ::boxrip::refuse "design/params/boot.tcl has no positive $key in replica; type boxrip size boot"
        }
        dict set sizes $key [dict get $replica $key]
    }
    return $sizes
}

# the smallest of LSBS (corner -> V) as {corner lsb}; a corner without a number fails
proc ::boxrip::boot::smallest {lsbs} {
    set pick {}
    dict for {corner v} $lsbs {
        if {![string is double -strict $v] || $v <= 0} { ::boxrip::fail "boot: the LSB of corner $corner is '$v', not a positive number" }
        if {$pick eq "" || $v < [lindex $pick 1]} { set pick [list $corner $v] }
    }
    if {$pick eq ""} { ::boxrip::fail "boot: no LSB to pick from" }
    return $pick
}

# every corner's LSB (V) as boxrip code forms it from the arrival tables and design/params/domino.tcl
proc ::boxrip::boot::lsbs {root kitname corners} {
    set kit [::boxrip::kit::get $kitname]
    set specs [::boxrip::corners::read $root]
    set sizes [::boxrip::params::leaf [::boxrip::params::read $root domino]]
    set tables [::boxrip::table::read_set [file join $root [dict get $kit tables] arrival] $corners $specs $sizes]
    set code [::boxrip::params::read $root domino code]
    set deltas [lindex [::boxrip::freeze::recorded_or_estimate $root $kitname $corners] 0]
    set dnl_corners [lmap c $::boxrip::transfer::dnl_corners {expr {$c in $corners ? $c : [continue]}}]
    set at [::boxrip::transfer::point $tables $deltas [dict get $code m] [dict get $code vcm] \
        [::boxrip::conversion::clk_rise] $dnl_corners]
    set out [dict create]
    foreach corner $corners { dict set out $corner [dict get $at $corner lsb] }
    return $out
}

# ---- command line ---------------------------------------------------------------

proc ::boxrip::boot::usage {} {
    variable options
    variable lsb_share
    variable vgs_margin
    variable cpar_allowance
    return [::boxrip::options::usage "size boot" {} $options [list \
        "Sizes the bootstrapped sampling switch bootsw by hand equations on the device tables, prints a" \
        "datasheet and writes design/params/boot.tcl. The held value must settle to [format %g $lsb_share] LSB from a" \
        "full-range step within the tracking time, with Vgs [format %g $vgs_margin] V above the need and C_par raised by" \
        "[format %g [expr {$cpar_allowance * 100}]] %. The switch width is the one that needs the smallest C_b at -corner; C_b is then" \
        "the smallest that serves every corner at that width. The replica's bootsw_r, on a half of Cs_r, takes" \
        "Msw scaled by the capacitance ratio and the smallest C_b that boosts its gate as high as bootsw's."]]
}

# the options of ARGV, checked; {help 1} where -h is asked for
proc ::boxrip::boot::parse {root argv} {
    variable options
    set opts [::boxrip::options::parse "size boot" $options $argv]
    if {[dict exists $opts help]} { return $opts }
    set fs [dict get $opts fs]
    if {[settle_time $fs] <= 0} {
        ::boxrip::refuse [format "size: -fs %s leaves no sampling phase: %.4g ns tracking less %.4g ns for the boost; type boxrip size boot -h" \
            $fs [expr {[track_time $fs] * 1e9}] [expr {$::boxrip::boot::boost_time * 1e9}]]
    }
    set lsb [dict get $opts lsb]
    if {$lsb ne "auto" && (![string is double -strict $lsb] || $lsb <= 0)} {
        ::boxrip::options::bad "size boot" lsb $lsb "auto or a positive number"
    }
    return $opts
}

# refuses a sine of PP volts peak to peak that does not fit the input range about VCM
proc ::boxrip::boot::swing_check {pp vcm} {
    lassign [range $vcm] low high
    if {$pp > $high - $low + 1e-9} {
        ::boxrip::refuse [format "size: -vin_pp %s lies outside the input range %.3f to %.3f V (at most %.3f V about Vcm %.3f V); type boxrip size boot -h" \
            $pp $low $high [expr {$high - $low}] $vcm]
    }
}

proc ::boxrip::boot::main {root argv} {
    variable lsb_share
    set opts [parse $root $argv]
    if {[dict exists $opts help]} { puts [usage]; return 0 }
    set kitname [dict get $opts kit]
    set kit [::boxrip::kit::get $kitname]
    set specs [::boxrip::corners::read $root]
    set corner [dict get $opts corner]
    set spec [::boxrip::size::sizing_corner $specs $corner [dict get $opts vdd] boot]
    set vcm [dict get [::boxrip::params::read $root domino code] vcm]
    lassign [range $vcm] low high
    set pp [dict get $opts vin_pp]
    swing_check $pp $vcm
    set vins [points $vcm $pp]
    set names [dict keys $specs]
    if {[dict get $opts lsb] eq "auto"} {
        lassign [smallest [lsbs $root $kitname $names]] lsb_corner lsb
    } else {
        set lsb [dict get $opts lsb]
        set lsb_corner given
    }
    set err [expr {$lsb_share * $lsb}]
    set step [expr {$high - $low}]
    set t [settle_time [dict get $opts fs]]
    set corners [dict create]
    foreach each $names {
        set tab [::boxrip::devices::load $root $kitname $each]
        dict set corners $each [list $tab [dict get $specs $each vdd]]
    }

    set best [choose $corners $corner $kit $vins $step $err $t]
    if {$best eq ""} {
        ::boxrip::fail [format "size: no switch up to %g um with C_b up to %g um settles %.3f V to %.2f mV in %.3g ns at %s" \
            $::boxrip::boot::w_max $::boxrip::boot::mim_max $step [expr {$err * 1e3}] [expr {$t * 1e9}] $corner]
    }
    lassign $best w side needs
    set sizes [sizes $kit $w $side]
    set replica [replica $corners $kit $sizes $vins]
    set command "boxrip size boot -vin_pp $pp -fs [dict get $opts fs] -vdd [dict get $opts vdd] -corner $corner -lsb [dict get $opts lsb] -kit $kitname"
    ::boxrip::params::write $root boot $sizes $command [dict create replica $replica]
    set figures [dict create]
    dict for {each c} $corners {
        lassign $c tab vdd
        dict set figures $each [figures $tab $sizes $vdd $vins $step $t]
    }
    puts [datasheet $opts $sizes $figures $needs $vins $lsb $lsb_corner $err $step $t $vcm]
    puts [replica_sheet $corners $sizes $replica $vins]
    return 0
}

# ---- datasheet ------------------------------------------------------------------

# one row of the corner table: LABEL, then KEY of each corner's FIGURES times SCALE in FMT, then UNIT
proc ::boxrip::boot::row {figures label key fmt scale unit} {
    set cells {}
    dict for {corner f} $figures {
        set v [dict get $f $key]
        lappend cells [expr {$v eq "open" ? "open" : [format $fmt [expr {$v * $scale}]]}]
    }
    return "| $label | [join $cells { | }] | $unit |"
}

proc ::boxrip::boot::datasheet {opts sizes figures needs vins lsb lsb_corner err step t vcm} {
    variable cs_side
    variable wiring
    variable vgs_margin
    variable cpar_allowance
    variable boost_time
    set corners [dict keys $figures]
    set head "| figure | [join $corners { | }] | unit |"
    set rule "|---|[string repeat {---|} [llength $corners]]---|"
    set fs [dict get $opts fs]
    set from [expr {$lsb_corner eq "given" ? "given with -lsb" : "the smallest of the corners, at $lsb_corner"}]
    set lines [list \
        [format "boxrip size boot: %g MS/s, tracking %.2f ns less %.2f ns for the boost, input %s to %s V (sine %s Vpp about Vcm %s V), kit %s; wrote design/params/boot.tcl" \
            [expr {$fs / 1e6}] [expr {[track_time $fs] * 1e9}] [expr {$boost_time * 1e9}] [lindex $vins 0] [lindex $vins end] \
            [dict get $opts vin_pp] $vcm [dict get $opts kit]] "" \
        "| device | W (um) | L (um) | rule |" "|---|---|---|---|" \
        "| Msw | [dict get $sizes wsw] | [dict get $sizes l] | the width that needs the smallest C_b at [dict get $opts corner] |" \
        "| Mbot | [dict get $sizes wbot] | [dict get $sizes l] | $::boxrip::boot::bot_widths least width, so that the bottom plate falls no faster than G as CK falls |" \
        "| Mslow | [dict get $sizes wmin] | [dict get $sizes lslow] | long, so that G rises slowly enough for the held side to follow a full-range step |" \
        "| Min, Mtop, Mon, Mxp, Mxn, Mxg, Mcas, Moff, Mb1p, Mb1n | [dict get $sizes wmin] | [dict get $sizes l] | least size |" \
        "| Mb2p, Mb2n | [format %.2f [expr {2 * [dict get $sizes wmin]}]] | [dict get $sizes l] | two least widths, to drive Mbot and Moff |" \
        "| Cb (cap_mim_m3_1, square side) | [dict get $sizes cb] | [dict get $sizes cb] | the smallest side that holds the needed Vgs plus [format %g $vgs_margin] V at every corner, C_par raised by [format %g [expr {$cpar_allowance * 100}]] % |" "" \
        [format "Held error target %.2f mV, a quarter of the LSB of %.1f mV (%s), after a full-range step of %.3f V settling for %.2f ns. The load is Cs (%g um MIM), %.0f fF of chain wiring and Msw's junction." \
            [expr {$err * 1e3}] [expr {$lsb * 1e3}] $from $step [expr {$t * 1e9}] $cs_side [expr {$wiring * 1e15}]] "" \
        "C_par, the capacitance on the boosted nodes T and G, is made of these parts:" "" $head $rule]
    set first [dict get $figures [lindex $corners 0] parts]
    for {set k 0} {$k < [llength $first]} {incr k} {
        lassign [lindex $first $k] name - node ref
        set cells [lmap c $corners {format %.3f [expr {[lindex [dict get $figures $c parts] $k 1] * 1e15}]}]
        lappend lines "| $name ($node to $ref) | [join $cells { | }] | fF |"
    }
    lappend lines [row $figures C_par cpar %.3f 1e15 fF] [row $figures C_b cb %.2f 1e15 fF] \
        [row $figures "ratio C_b / (C_b + C_par)" ratio %.4f 1 -] [row $figures "VDD x ratio" simple %.3f 1 V] "" \
        "The predicted Vgs while tracking (charge balance of T, G and C_b), the Vgs the settling needs plus margin, and R_on are:" "" \
        "| corner | figure | [join [lmap v $vins {string cat "Vin " $v " V"}] { | }] |" "|---|---|[string repeat {---|} [llength $vins]]"
    foreach c $corners {
        lappend lines "| $c | Vgs (V) | [join [lmap v [dict get $figures $c vgs] {format %.3f $v}] { | }] |" \
            "| $c | needed Vgs plus margin (V) | [join [lmap v [dict get $needs $c] {format %.3f $v}] { | }] |" \
            "| $c | R_on (ohm) | [join [lmap r [dict get $figures $c ron] {expr {$r eq "open" ? "open" : [format %.0f $r]}}] { | }] |"
    }
    lappend lines "" "Settling of the full-range step at the largest R_on:" "" $head $rule \
        [row $figures "largest R_on" rworst %.0f 1 ohm] [row $figures "load on VOUT" cload %.3f 1e12 pF] \
        [row $figures "time constant" tau %.3f 1e9 ns] [row $figures "error at the end of tracking" error %.3g 1e3 mV] "" \
        "Predicted by tool/boxrip/boot.tcl from models/[dict get $opts kit]/CORNER.tcl. R_on is the table nfet's chord to Vds 0.1 V scaled by width;\
 the tables hold Vsb up to [dict get $figures [lindex $corners 0] vsb_top] V only, so the body effect above it is extrapolated." \
        "C_par takes the drawn wiring of G and T from the extracted bootsw, as to VSS, and leaves out the n-well of Mtop, Mslow and Mon, which the 50 % allowance stands for."
    return [join $lines \n]
}

# The replica's switch: its sizes against the full switch's and the predicted Vgs of both at every corner
proc ::boxrip::boot::replica_sheet {corners sizes replica vins} {
    variable replica_side
    variable cs_side
    variable drawn_replica
    set own [dict replace $sizes {*}$replica]
    set lines [list [format "The replica's switch bootsw_r samples a half of Cs_r (%g um MIM), %.4f of Cs (%g um):" \
        $replica_side [replica_ratio] $cs_side] "" \
        "| part | bootsw | bootsw_r | rule |" "|---|---|---|---|" \
        "| Msw W (um) | [dict get $sizes wsw] | [dict get $replica wsw] | scaled by the capacitance ratio, on the grid of widths tried |" \
        "| Cb side (um) | [dict get $sizes cb] | [dict get $replica cb] | the smallest side at which G stands as high above VIN as in bootsw |" "" \
        "The predicted Vgs of bootsw and bootsw_r while tracking are:" "" \
        "| corner | cell | [join [lmap v $vins {string cat "Vin " $v " V"}] { | }] |" "|---|---|[string repeat {---|} [llength $vins]]"]
    dict for {corner c} $corners {
        lassign $c tab vdd
        foreach cell {bootsw bootsw_r} s [list $sizes $own] wiring [list 1 $drawn_replica] {
            set parts [parts $tab $s $wiring]
            set cb [mim $tab [dict get $s cb]]
            lappend lines "| $corner | $cell | [join [lmap v $vins {format %.3f [vgs $parts $cb $vdd $v]}] { | }] |"
        }
    }
    return [join $lines \n]
}

# ---- the bench ------------------------------------------------------------------

# Terminal pairs of every MOSFET of the bootsw netlist TEXT as {name a b}: gate to source, gate to drain,
# drain to source and each diffusion to bulk, with the nets named as the bench sees them, the ports as PORTS
# (VIN VOUT CK CKB VDD VSS in order) and every inner net as INSTANCE.net (see fets).
proc ::boxrip::boot::pairs {text instance ports} {
    set out {}
    foreach f [fets $text bootsw $instance $ports] {
        lassign $f dev kind d g s b
        set net [dict create d $d g $g s $s b $b]
        foreach {pair a b} {gs g s gd g d ds d s db d b sb s b} {
            lappend out [list [string tolower [string range $dev 1 end]]_$pair [dict get $net $a] [dict get $net $b]]
        }
    }
    return $out
}

# the voltage of NODE as an ngspice expression, ground as 0
proc ::boxrip::boot::voltage {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# The bench of bootsw at one held input VIN: a short hold, then two clock periods at FS on Cs and the chain's
# wiring, VIN stepped from the range's end just before the first tracking phase. It prints the boosted Vgs
# averaged over each tracking phase after the boost allowance (vgs_first, vgs_track), the time G takes to
# reach VIN plus 0.9 of LEVEL after CK's second rise (boost_ns), the held error at the end of the first
# tracking phase (settle_error), and the largest magnitude of every pair of PAIRS over the run (NAME) and
# from the end of the first tracking phase on (NAME_steady), where the input no longer steps.
proc ::boxrip::boot::deck {header netlist vdd vin fs level pairs} {
    variable range_end
    variable cs_side
    variable wiring
    variable boost_time
    set edge $::boxrip::arrival::t_edge
    set half [expr {1.0 / (2.0 * $fs)}]
    set track [track_time $fs]
    set t1 5e-9
    set t2 [expr {$t1 + 2.0 * $half}]
    set stop [expr {$t2 + $track + $edge}]
    set ck {}
    foreach t0 [list $t1 $t2] {
        lappend ck [format %.6g $t0] 0 [format %.6g [expr {$t0 + $edge}]] $vdd \
            [format %.6g [expr {$t0 + $edge + $track}]] $vdd [format %.6g [expr {$t0 + 2 * $edge + $track}]] 0
    }
    set ckb {}
    foreach {t v} $ck { lappend ckb $t [expr {$v == 0 ? $vdd : 0}] }
    set g [expr {[lsearch -exact -index 0 $pairs msw_gs] >= 0 ? [lindex [lsearch -inline -index 0 $pairs msw_gs] 1] : "xsw.g"}]
    set lines [list "* bootsw: boosted Vgs, settling and terminal voltages" ".include $header" ".include $netlist" "" \
        "Vdd   vsupply 0 $vdd" \
        "Vin   vin     0 pwl(0 $range_end 1n $range_end 1.1n $vin)" \
        "Vck   ck      0 pwl(0 0 [join $ck])" \
        "Vckb  ckb     0 pwl(0 $vdd [join $ckb])" \
        "Xsw   vin vout ck ckb vsupply 0 bootsw" \
        "XCs   vout 0 sky130_fd_pr__cap_mim_m3_1 w=$cs_side l=$cs_side" \
        "* the chain's VIN wiring, extracted" \
        "Cwire vout 0 [format %.6g $wiring]" "" \
        ".control" {*}[::boxrip::ngspice::control] [::boxrip::ngspice::tran 10e-12 $stop 0.1e-9] \
        "let vgs_sw = v($g) - v(vin)"]
    foreach {name t0} [list vgs_first $t1 vgs_track $t2] {
        lappend lines "meas tran $name avg vgs_sw from=[format %.6g [expr {$t0 + $edge + $boost_time}]] to=[format %.6g [expr {$t0 + $edge + $track}]]" \
            "print $name"
    }
    set mark [format %.6g [expr {$vin + 0.9 * $level}]]
    lappend lines "meas tran ck_rise when v(ck)=[expr {$vdd / 2.0}] rise=2" \
        "meas tran g_up when v($g)=$mark rise=1 td=[format %.6g [expr {$t2 - $edge}]]" \
        "let boost_ns = (g_up - ck_rise) * 1e9" "print boost_ns" \
        "meas tran vout_end find v(vout) at=[format %.6g [expr {$t1 + $track}]]" \
        "let settle_error = vout_end - $vin" "print settle_error"
    set steady [format %.6g [expr {$t1 + $track + $edge}]]
    foreach p $pairs {
        lassign $p name a b
        lappend lines "let d_$name = abs([voltage $a] - [voltage $b])" "let $name = vecmax(d_$name)" "print $name" \
            "meas tran ${name}_steady max d_$name from=$steady to=[format %.6g $stop]" "print ${name}_steady"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# {name value} of the largest of FIGURES (name -> volts)
proc ::boxrip::boot::largest {figures} {
    set pick {}
    dict for {name v} $figures {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { ::boxrip::fail "boot: $name is '$v', not a number" }
        if {$pick eq "" || $v > [lindex $pick 1]} { set pick [list $name $v] }
    }
    if {$pick eq ""} { ::boxrip::fail "boot: no terminal voltage to pick from" }
    return $pick
}

# ---- gate oxide -----------------------------------------------------------------

# The lines of TEXT with every continuation line joined to the one it continues
proc ::boxrip::boot::joined_lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# The subcircuits of netlist TEXT as name -> {ports lines}, names in lower case. A MOSFET line outside
# every subcircuit fails, naming TOP, the subcircuit wanted.
proc ::boxrip::boot::subckts {text top} {
    set out [dict create]
    set name ""
    foreach line [joined_lines $text] {
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name names]} {
            set name [string tolower $name]
            set ports [lmap p [split [string trim $names]] {expr {$p eq "" || [string match *=* $p] ? [continue] : $p}}]
            dict set out $name [list $ports {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set name ""; continue }
        if {$name eq ""} {
            if {[regexp {sky130_fd_pr__[np]fet_01v8\M} $line]} {
                ::boxrip::fail "boot: device line before .subckt $top: '$line'"
            }
            continue
        }
        set entry [dict get $out $name]
        dict set out $name [list [lindex $entry 0] [concat [lindex $entry 1] [list $line]]]
    }
    return $out
}

# Every 1.8 V MOSFET of subcircuit SUBCKT in netlist TEXT as {device kind d g s b}, KIND n or p, each net
# as the bench names it: a port by NODES, in the subcircuit's port order, and an inner net as
# INSTANCE.net. An instance of another subcircuit of TEXT is opened in place, its devices named
# INSTANCE.device and its inner nets INSTANCE.instance.net, as ngspice names them. A line that names such
# a model but does not read as 'X... d g s b model' fails, as do an instance of a subcircuit that is neither
# in TEXT nor the kit's, a missing subcircuit, a port count unlike NODES' and no MOSFET at all.
proc ::boxrip::boot::fets {text subckt instance nodes} {
    set all [subckts $text $subckt]
    set top [string tolower $subckt]
    if {![dict exists $all $top]} { ::boxrip::fail "boot: the netlist holds no .subckt $subckt" }
    set ports [lindex [dict get $all $top] 0]
    if {[llength $ports] != [llength $nodes]} {
        ::boxrip::fail "boot: $subckt has [llength $ports] ports in the netlist, not [llength $nodes]"
    }
    set out [open_subckt $all $top $instance "" [lmap p $ports n $nodes {list $p $n}]]
    if {![llength $out]} { ::boxrip::fail "boot: $subckt holds no MOSFET" }
    return $out
}

# The MOSFETs of subcircuit NAME of ALL (see subckts), its ports bound to nets by BOUND ({port net} pairs),
# its inner nets under PATH, its devices named with PREFIX
proc ::boxrip::boot::open_subckt {all name path prefix bound} {
    set map [dict create]
    foreach pn $bound { dict set map [lindex $pn 0] [lindex $pn 1] }
    set out {}
    foreach line [lindex [dict get $all $name] 1] {
        if {![string match -nocase x* $line]} { continue }
        set words [lmap w [split $line] {expr {$w eq "" || [string match *=* $w] ? [continue] : $w}}]
        set model [string tolower [lindex $words end]]
        set net {}
        foreach node [lrange $words 1 end-1] {
            lappend net [expr {[dict exists $map $node] ? [dict get $map $node] : "$path.[string tolower $node]"}]
        }
        if {[regexp {^sky130_fd_pr__([np])fet_01v8$} $model -> kind]} {
            if {![regexp {^([Xx]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet_01v8\s} "$line " -> dev]} {
                ::boxrip::fail "boot: cannot read the device line '$line'"
            }
            lappend out [list $prefix$dev $kind {*}$net]
        } elseif {[dict exists $all $model]} {
            set inner [lindex [dict get $all $model] 0]
            if {[llength $inner] != [llength $net]} { ::boxrip::fail "boot: '$line' does not match the ports of $model" }
            set dev [lindex $words 0]
            lappend out {*}[open_subckt $all $model "$path.[string tolower $dev]" "$prefix$dev." [lmap p $inner n $net {list $p $n}]]
        } elseif {[regexp {sky130_fd_pr__[np]fet_01v8} $line]} {
            ::boxrip::fail "boot: cannot read the device line '$line'"
        } elseif {![string match sky130_fd_pr__* $model]} {
            ::boxrip::fail "boot: '$line' places $model, which is neither in the netlist nor the kit's"
        }
    }
    return $out
}

# The gate-oxide pairs of FETS as {name kind device a b}: gate to source and gate to drain (kind pair, A the
# gate), and gate to bulk (kind n or p) where the bulk is neither source nor drain. A pair of one net and a
# repeat of a pair are left out.
proc ::boxrip::boot::oxide_pairs {fets} {
    set seen {}
    set out {}
    set k 0
    foreach f $fets {
        lassign $f dev kind d g s b
        foreach {other as} [list $s pair $d pair $b $kind] {
            if {$other eq $g || ($as ne "pair" && $other in [list $s $d])} { continue }
            set key [list $as {*}[expr {$as eq "pair" ? [lsort [list $g $other]] : [list $g $other]}]]
            if {$key in $seen} { continue }
            lappend seen $key
            lappend out [list ox[incr k] $as $dev $g $other]
        }
    }
    return $out
}

# Control lines that print, for each pair of PAIRS, the largest voltage across it over the run as NAME =
# value. Gate to bulk counts only in accumulation, an nfet's gate below its bulk or a pfet's above it,
# where no channel forms and the surface sits at the bulk. Otherwise the depletion layer or the channel
# takes the bulk's side, and the oxide sees gate to source or drain, which the other pairs hold.
proc ::boxrip::boot::oxide_lines {pairs} {
    set lines {}
    foreach p $pairs {
        lassign $p name kind dev a b
        switch -- $kind {
            pair { lappend lines "let $name = vecmax(abs([voltage $a] - [voltage $b]))" }
            n    { lappend lines "let $name = vecmax(([voltage $b] - [voltage $a]) * (([voltage $b] - [voltage $a]) gt 0))" }
            p    { lappend lines "let $name = vecmax(([voltage $a] - [voltage $b]) * (([voltage $a] - [voltage $b]) gt 0))" }
            default { ::boxrip::fail "boot: oxide pair $name is of kind '$kind'" }
        }
        lappend lines "print $name"
    }
    return $lines
}

# {name value} of the largest voltage of FIGURES (name -> volts) over PAIRS; a pair without a number fails
proc ::boxrip::boot::oxide {figures pairs} {
    set values [dict create]
    foreach p $pairs {
        set name [lindex $p 0]
        if {![dict exists $figures $name]} { ::boxrip::fail "boot: no figure $name for the oxide pair [lrange $p 2 4]" }
        dict set values $name [dict get $figures $name]
    }
    return [largest $values]
}

# the pair of PAIRS named NAME in words
proc ::boxrip::boot::describe {pairs name} {
    set p [lsearch -inline -index 0 $pairs $name]
    if {$p eq ""} { ::boxrip::fail "boot: no oxide pair $name" }
    lassign $p name kind dev a b
    set to [dict get {pair {} n { (bulk)} p { (bulk)}} $kind]
    return "$dev gate $a to $b$to"
}
