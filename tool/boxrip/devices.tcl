# ----------------------------------------------------------------------------
# devices.tcl  device tables and their look-ups
# ----------------------------------------------------------------------------
namespace eval ::boxrip::devices {}

# checked table of CORNER from models/KIT/CORNER.tcl
proc ::boxrip::devices::load {root kitname corner} {
    set kit [::boxrip::kit::get $kitname]
    set path [file join $root [dict get $kit tables] $corner.tcl]
    set table [::boxrip::data_file $path table \
        "no device table for corner $corner ([dict get $kit tables]/$corner.tcl); type boxrip char" "a device table"]
    check $table $path
    return $table
}

# refuses the table at PATH, naming WHAT, unless VALUE is a number (positive where POSITIVE is 1)
proc ::boxrip::devices::number {path what value {positive 0}} {
    if {![string is double -strict $value] || ($positive && $value <= 0)} {
        ::boxrip::refuse "$path: $what is '$value', not a[expr {$positive ? " positive" : ""}] number; type boxrip char"
    }
}

# refuses the table at PATH unless every part the equations use is there in the grid's shape
proc ::boxrip::devices::check {table path} {
    foreach key {corner vdd temp grid mim wiring loads contacts dev} {
        if {![dict exists $table $key]} { ::boxrip::refuse "$path has no $key; type boxrip char" }
    }
    number $path vdd [dict get $table vdd] 1
    number $path temp [dict get $table temp]

    # grids: rising in equal steps, as the look-ups assume
    foreach axis {vg vd} {
        if {![dict exists $table grid $axis]} { ::boxrip::refuse "$path has no grid $axis; type boxrip char" }
        set grid [dict get $table grid $axis]
        if {[llength $grid] < 2} { ::boxrip::refuse "$path: grid $axis holds fewer than two values; type boxrip char" }
        foreach v $grid { number $path "a value of grid $axis" $v }
        set step [expr {[lindex $grid 1] - [lindex $grid 0]}]
        for {set i 1} {$i < [llength $grid]} {incr i} {
            set d [expr {[lindex $grid $i] - [lindex $grid [expr {$i - 1}]]}]
            if {$step <= 0 || abs($d - $step) > 1e-6 * abs($step)} {
                ::boxrip::refuse "$path: grid $axis does not rise in equal steps at '[lindex $grid $i]'; type boxrip char"
            }
        }
    }
    set nvg [llength [dict get $table grid vg]]
    set nvd [llength [dict get $table grid vd]]

    # scalars
    foreach key {w l c} {
        if {![dict exists $table mim $key]} { ::boxrip::refuse "$path has no mim $key; type boxrip char" }
        number $path "mim $key" [dict get $table mim $key] 1
    }
    dict for {layer d} [dict get $table wiring] {
        foreach key {area perim} {
            if {![dict exists $d $key]} { ::boxrip::refuse "$path has no wiring $layer $key; type boxrip char" }
            number $path "wiring $layer $key" [dict get $d $key] 1
        }
    }
    dict for {name qs} [dict get $table loads] {
        if {[llength $qs] != 4} { ::boxrip::refuse "$path: load $name holds [llength $qs] charges, not 4; type boxrip char" }
        foreach q $qs { number $path "a charge of load $name" $q }
    }
    dict for {name r} [dict get $table contacts] { number $path "contact $name" $r 1 }

    # devices
    foreach {name d} [dict get $table dev] {
        foreach key {type w l vsb vth cgg_on cgg_off cgdo cj_area cj_perim id} {
            if {![dict exists $d $key]} { ::boxrip::refuse "$path: device $name has no $key; type boxrip char" }
        }
        foreach key {w l} { number $path "device $name's $key" [dict get $d $key] 1 }
        foreach key {cgg_on cgg_off cgdo cj_area cj_perim} { number $path "device $name's $key" [dict get $d $key] }
        foreach key {vsb vth} {
            foreach v [dict get $d $key] { number $path "a value of device $name's $key" $v }
        }
        if {[llength [dict get $d id]] != [llength [dict get $d vsb]] ||
            [llength [dict get $d vth]] != [llength [dict get $d vsb]]} {
            ::boxrip::refuse "$path: device $name's tables do not match its Vsb list; type boxrip char"
        }
        foreach slice [dict get $d id] {
            if {[llength $slice] != $nvd} { ::boxrip::refuse "$path: device $name has [llength $slice] Vd rows, not $nvd; type boxrip char" }
            foreach row $slice {
                if {[llength $row] != $nvg} { ::boxrip::refuse "$path: device $name has a row of [llength $row] Vg values, not $nvg; type boxrip char" }
                foreach v $row {
                    if {![string is double -strict $v]} { ::boxrip::refuse "$path: device $name holds '$v', not a number; type boxrip char" }
                }
            }
        }
    }
}

# linear position {index fraction} of V on a uniform GRID, held at the grid's edges
proc ::boxrip::devices::locate {grid v} {
    set n [llength $grid]
    set g0 [lindex $grid 0]
    set step [expr {[lindex $grid 1] - $g0}]
    set x [expr {($v - $g0) / $step}]
    if {$x <= 0} { return [list 0 0.0] }
    if {$x >= $n - 1} { return [list [expr {$n - 2}] 1.0] }
    set i [expr {int($x)}]
    return [list $i [expr {$x - $i}]]
}

# bilinear current in one Vsb slice
proc ::boxrip::devices::slice_id {slice grid vg vd} {
    lassign [locate [dict get $grid vg] $vg] i fx
    lassign [locate [dict get $grid vd] $vd] j fy
    set r0 [lindex $slice $j]
    set r1 [lindex $slice [expr {$j + 1}]]
    set a [expr {[lindex $r0 $i] * (1 - $fx) + [lindex $r0 [expr {$i + 1}]] * $fx}]
    set b [expr {[lindex $r1 $i] * (1 - $fx) + [lindex $r1 [expr {$i + 1}]] * $fx}]
    return [expr {$a * (1 - $fy) + $b * $fy}]
}

# Drain current (A, >= 0) of DEV at gate-source VG, drain-source VD and source-body VSB, each of the
# device's own sign (Vsg and Vsd for a pfet). The caller swaps source and drain of a reversed device.
proc ::boxrip::devices::id {table dev vg vd {vsb 0}} {
    set d [dict get $table dev $dev]
    set vsbs [dict get $d vsb]
    set slices [dict get $d id]
    set grid [dict get $table grid]
    if {[llength $vsbs] == 1} { return [slice_id [lindex $slices 0] $grid $vg $vd] }
    lassign [locate $vsbs $vsb] k f
    set a [slice_id [lindex $slices $k] $grid $vg $vd]
    set b [slice_id [lindex $slices [expr {$k + 1}]] $grid $vg $vd]
    return [expr {$a * (1 - $f) + $b * $f}]
}

# model's Vth of DEV at source-body VSB
proc ::boxrip::devices::vth {table dev {vsb 0}} {
    set d [dict get $table dev $dev]
    set vsbs [dict get $d vsb]
    set vths [dict get $d vth]
    if {[llength $vsbs] == 1} { return [lindex $vths 0] }
    lassign [locate $vsbs $vsb] k f
    return [expr {[lindex $vths $k] * (1 - $f) + [lindex $vths [expr {$k + 1}]] * $f}]
}

# scalar KEY of DEV (cgg_on cgg_off cgdo cj_area cj_perim w l)
proc ::boxrip::devices::get {table dev key} {
    return [dict get $table dev $dev $key]
}

# junction capacitance (F) of a region of DEV's type with area A (um2) and perimeter P (um)
proc ::boxrip::devices::junction {table dev a p} {
    set d [dict get $table dev $dev]
    return [expr {$a * [dict get $d cj_area] + $p * [dict get $d cj_perim]}]
}
