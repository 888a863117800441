# ----------------------------------------------------------------------------
# mismatch.tcl  mismatch through the code model
# ----------------------------------------------------------------------------
namespace eval ::boxrip::mismatch {}

# the mismatch runs (tt_mm.tcl of boxrip arrival -seeds): a dict with inputs and seeds -> rows
proc ::boxrip::mismatch::read {path} {
    set runs [::boxrip::data_file $path mismatch "no mismatch runs $path; type boxrip arrival -seeds 1-12" "mismatch runs"]
    foreach key {inputs seeds} {
        if {![dict exists $runs $key]} { ::boxrip::refuse "$path has no $key" }
    }
    if {![dict exists $runs seeds 0]} { ::boxrip::refuse "$path has no seed 0 (the chain without mismatch)" }
    if {[dict size [dict get $runs seeds]] < 2} { ::boxrip::refuse "$path holds no seed with mismatch" }
    dict for {seed rows} [dict get $runs seeds] {
        ::boxrip::table::prepare [dict create corner tt_mm inputs [dict get $runs inputs] rows $rows window 1] "$path seed $seed"
    }
    return $runs
}

# Per-cell delay errors of every mismatch seed against seed 0: one entry a cell of a seed, holding its
# relative delay error at each input, or none where either chain had no arrival
proc ::boxrip::mismatch::cell_errors {runs} {
    set nominal [dict get $runs seeds 0]
    set pool {}
    dict for {seed rows} [dict get $runs seeds] {
        if {$seed == 0} { continue }
        set per {}
        foreach row $rows nominal_row $nominal {
            set errors {}
            set previous 0.0
            set nominal_previous 0.0
            foreach a $row n $nominal_row {
                if {$a eq "none" || $n eq "none"} { lappend errors none; set previous none; continue }
                if {$previous eq "none"} { lappend errors none; continue }
                lappend errors [expr {($a - $previous) / ($n - $nominal_previous) - 1.0}]
                set previous $a
                set nominal_previous $n
            }
            lappend per $errors
        }
        # per holds inputs x cells; the pool wants cells x inputs
        set cells [llength [lindex $per 0]]
        for {set k 0} {$k < $cells} {incr k} { lappend pool [lmap e $per {lindex $e $k}] }
    }
    return $pool
}

# mean and standard deviation of the defined values of XS
proc ::boxrip::mismatch::spread {xs} {
    set values [lmap x $xs {expr {$x eq "none" || $x eq "" ? [continue] : $x}}]
    set n [llength $values]
    if {$n < 2} { ::boxrip::fail "too few values for a spread ($n)" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set squares 0.0
    foreach x $values { set squares [expr {$squares + ($x - $mean) ** 2}] }
    return [list $mean [expr {sqrt($squares / ($n - 1))}]]
}

# ERRORS (one cell's errors at INPUTS) at V: linear between inputs, the nearest defined value outside them
proc ::boxrip::mismatch::error_at {inputs errors v} {
    set points {}
    foreach x $inputs e $errors { if {$e ne "none"} { lappend points $x $e } }
    if {![llength $points]} { return 0.0 }
    if {$v <= [lindex $points 0]} { return [lindex $points 1] }
    foreach {x0 e0} $points {
        if {[info exists x_before] && $v <= $x0} {
            return [expr {$e_before + ($e0 - $e_before) * ($v - $x_before) / ($x0 - $x_before)}]
        }
        set x_before $x0
        set e_before $e0
    }
    return $e_before
}

# TABLE with each cell's delay scaled by (1 + error) of one cell drawn from POOL (indices PICKS)
proc ::boxrip::mismatch::perturb {table pool inputs picks} {
    set rows {}
    foreach v [dict get $table inputs] row [dict get $table rows] {
        set out {}
        set previous 0.0
        set nominal_previous 0.0
        foreach a $row j $picks {
            if {$a eq "none"} { lappend out none; continue }
            set e [error_at $inputs [lindex $pool $j] $v]
            set previous [expr {$previous + ($a - $nominal_previous) * (1.0 + $e)}]
            set nominal_previous $a
            lappend out $previous
        }
        lappend rows $out
    }
    return [::boxrip::table::prepare [dict merge $table [dict create rows $rows]]]
}

# N model samples with fixed SEED: chains P, N and the replica each with cells drawn independently from the
# measured pool; scheme H at M, VCM
proc ::boxrip::mismatch::samples {table runs n seed m vcm delta clk} {
    set cells [::boxrip::conversion::cells]
    set pool [cell_errors $runs]
    set inputs [dict get $runs inputs]
    expr {srand($seed)}
    set out {}
    for {set i 1} {$i <= $n} {incr i} {
        set chains {}
        foreach role {p n r} {
            set picks {}
            for {set k 0} {$k < $cells} {incr k} { lappend picks [expr {int(rand() * [llength $pool])}] }
            lappend chains [perturb $table $pool $inputs $picks]
        }
        lassign $chains chain_p chain_n replica
        lappend out [::boxrip::transfer::run H $chain_p $chain_n $replica $m $vcm $delta $clk]
    }
    return $out
}
