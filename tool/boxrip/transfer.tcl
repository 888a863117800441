# ----------------------------------------------------------------------------
# transfer.tcl  code transfer of two chains and the replica
# ----------------------------------------------------------------------------
namespace eval ::boxrip::transfer {
    # steps of the race scheme's scan over the differential range, before bisection
    variable race_steps  2000
    variable race_bisect 30

    # end conditions of scheme H (cells): chain P's count where N reaches its last cell, and N's where P does
    variable top_np_limit 1
    variable bot_nn_limit 2

    # corners of the dnl rows
    variable dnl_corners {tt ss ff}
}

# ---- replica and freeze -----------------------------------------------------

# the replica's STOP: cell M's arrival at the common mode VCM (seconds, or none where it stalls)
proc ::boxrip::transfer::stop_time {table m vcm} {
    return [::boxrip::table::arrival $table $m $vcm]
}

# freeze time: STOP plus the STOP-to-FREEZE delay, or CLK rising (CLK after the start) where STOP comes later
proc ::boxrip::transfer::freeze_time {stop delta clk} {
    if {$stop eq "none"} { return $clk }
    return [expr {min($stop + $delta, $clk)}]
}

# ---- schemes H and W ---------------------------------------------------------

# differential range in which both single-ended inputs stay inside both tables
proc ::boxrip::transfer::vd_range {chain_p chain_n vcm} {
    lassign [::boxrip::table::range $chain_p] p_low p_high
    lassign [::boxrip::table::range $chain_n] n_low n_high
    set half [expr {min($vcm - $p_low, $p_high - $vcm, $vcm - $n_low, $n_high - $vcm)}]
    if {$half <= 0} { ::boxrip::refuse "common mode $vcm V lies outside the arrival tables" }
    return [list [expr {-2.0 * $half}] [expr {2.0 * $half}]]
}

# Nn - Np against Vd as a start level and the sorted Vd of its unit steps. P cell k fires for
# Vd <= 2 (Vk - Vcm), N cell k for Vd >= 2 (Vcm - Vk).
proc ::boxrip::transfer::steps {edges_p edges_n vcm low high} {
    set np 0
    set nn 0
    set at {}
    foreach edge $edges_p {
        if {$edge eq "above"} { incr np; continue }
        if {$edge eq "below"} { continue }
        set vd [expr {2.0 * ($edge - $vcm)}]
        if {$vd >= $high} { incr np } elseif {$vd >= $low} { incr np; lappend at $vd }
    }
    foreach edge $edges_n {
        if {$edge eq "above"} { incr nn; continue }
        if {$edge eq "below"} { continue }
        set vd [expr {2.0 * ($vcm - $edge)}]
        if {$vd <= $low} { incr nn } elseif {$vd <= $high} { lappend at $vd }
    }
    return [list [expr {$nn - $np}] [lsort -real $at]]
}

# code of Nn - Np under scheme H or W
proc ::boxrip::transfer::code_of {scheme difference} {
    set top [::boxrip::conversion::cells]
    switch -- $scheme {
        H { return [expr {max(0, min($top, int(floor(($difference + $top) / 2.0))))}] }
        W { return [expr {max(0, min($top, $difference + ($top + 1) / 2))}] }
        default { ::boxrip::refuse "no scheme '$scheme' (H, W or race)" }
    }
}

# {low high transitions} of a code staircase: START the level at the range's low end, AT its unit steps
proc ::boxrip::transfer::transitions {scheme start at} {
    set out [dict create]
    set code [code_of $scheme $start]
    set level $start
    foreach vd $at {
        incr level
        set next [code_of $scheme $level]
        for {set j [expr {$code + 1}]} {$j <= $next} {incr j} { dict set out $j $vd }
        set code $next
    }
    return [list [code_of $scheme $start] $code $out]
}

# ---- the race ------------------------------------------------------------------

# race code at VD: freeze DELTA after the firing that makes both chains together count one chain's cells, code Nn
proc ::boxrip::transfer::race_code {chain_p chain_n vcm vd delta clk} {
    set top [::boxrip::conversion::cells]
    set speeds_p [::boxrip::table::speeds_at $chain_p [expr {$vcm + $vd / 2.0}]]
    set speeds_n [::boxrip::table::speeds_at $chain_n [expr {$vcm - $vd / 2.0}]]
    set all {}
    foreach speed [concat $speeds_p $speeds_n] { if {$speed > 0} { lappend all [expr {1.0 / $speed}] } }
    set all [lsort -real $all]
    set tf $clk
    if {[llength $all] >= $top} { set tf [expr {min($clk, [lindex $all [expr {$top - 1}]] + $delta)}] }
    set nn 0
    foreach speed $speeds_n {
        if {$speed <= 0 || 1.0 / $speed > $tf} { break }
        incr nn
    }
    return [expr {min($nn, $top)}]
}

# Race transitions by a scan over the range, each step refined by bisection; a code that falls back as Vd
# rises is counted as backward. Returns {low high transitions backward}.
proc ::boxrip::transfer::race_transitions {chain_p chain_n vcm low high delta clk} {
    variable race_steps
    variable race_bisect
    set out [dict create]
    set first [race_code $chain_p $chain_n $vcm $low $delta $clk]
    set code $first
    set x $low
    set backward 0
    for {set i 1} {$i <= $race_steps} {incr i} {
        set next_x [expr {$low + ($high - $low) * $i / double($race_steps)}]
        set next [race_code $chain_p $chain_n $vcm $next_x $delta $clk]
        if {$next < $code} { incr backward }
        if {$next > $code} {
            for {set j [expr {$code + 1}]} {$j <= $next} {incr j} {
                set a $x
                set b $next_x
                for {set r 0} {$r < $race_bisect} {incr r} {
                    set mid [expr {($a + $b) / 2.0}]
                    if {[race_code $chain_p $chain_n $vcm $mid $delta $clk] >= $j} { set b $mid } else { set a $mid }
                }
                if {![dict exists $out $j]} { dict set out $j $b }
            }
        }
        set code $next
        set x $next_x
    }
    return [list $first $code $out $backward]
}

# ---- one operating point ----------------------------------------------------

# The transfer of SCHEME (H, W or race) with chains CHAIN_P, CHAIN_N and REPLICA (arrival tables), stop cell
# M at common mode VCM, STOP-to-FREEZE delay DELTA and CLK rising at CLK after the start
proc ::boxrip::transfer::run {scheme chain_p chain_n replica m vcm delta clk} {
    lassign [vd_range $chain_p $chain_n $vcm] low high
    set out [dict create scheme $scheme vcm $vcm m $m lo $low hi $high]
    if {$scheme eq "race"} {
        lassign [race_transitions $chain_p $chain_n $vcm $low $high $delta $clk] code_low code_high trans backward
        dict set out backward $backward
        dict set out tstop none
        dict set out tfreeze none
    } else {
        set stop [stop_time $replica $m $vcm]
        set tf [freeze_time $stop $delta $clk]
        lassign [steps [::boxrip::table::edges $chain_p $tf] [::boxrip::table::edges $chain_n $tf] $vcm $low $high] start at
        lassign [transitions $scheme $start $at] code_low code_high trans
        dict set out tstop $stop
        dict set out tfreeze $tf
        dict set out ends [ends $chain_p $chain_n $vcm $tf $low $high]
    }
    dict set out clo $code_low
    dict set out chi $code_high
    dict set out trans $trans
    return [dict merge $out [::boxrip::linearity::of $code_low $code_high $trans]]
}

# scheme H's two ends: at the top, Np where Nn reaches the last cell (none where it never does inside the
# range); at the bottom, Nn where Np reaches it
proc ::boxrip::transfer::ends {chain_p chain_n vcm tf low high} {
    set last [expr {[::boxrip::conversion::cells] - 1}]
    set top none
    set edge_n [lindex [::boxrip::table::edges $chain_n $tf] $last]
    if {$edge_n ne "below"} {
        set vd [expr {$edge_n eq "above" ? $low : max($low, 2.0 * ($vcm - $edge_n))}]
        if {$vd <= $high} { set top [::boxrip::table::count_cont $chain_p [expr {$vcm + $vd / 2.0}] $tf] }
    }
    set bottom none
    set edge_p [lindex [::boxrip::table::edges $chain_p $tf] $last]
    if {$edge_p ne "below"} {
        set vd [expr {$edge_p eq "above" ? $high : min($high, 2.0 * ($edge_p - $vcm))}]
        if {$vd >= $low} { set bottom [::boxrip::table::count_cont $chain_n [expr {$vcm - $vd / 2.0}] $tf] }
    }
    return [dict create top_np $top bottom_nn $bottom]
}

# 1 where scheme H's ends meet: Np below the top limit and Nn below the bottom limit, both reached
proc ::boxrip::transfer::ends_ok {ends} {
    variable top_np_limit
    variable bot_nn_limit
    set top [dict get $ends top_np]
    set bottom [dict get $ends bottom_nn]
    if {$top eq "none" || $bottom eq "none"} { return 0 }
    return [expr {$top < $top_np_limit && $bottom < $bot_nn_limit}]
}

# SCHEME at common mode VCM and stop cell M over every corner of TABLES; PASS is 1 where |DNL| meets its
# bound with no code missing and both ends meet at each corner of DNL_CORNERS, and every corner's replica
# freezes the chains by CLK
proc ::boxrip::transfer::point {tables deltas m vcm clk dnl_corners {scheme H}} {
    set out [dict create pass 1]
    dict for {corner table} $tables {
        set r [run $scheme $table $table $table $m $vcm [dict get $deltas $corner] $clk]
        dict set out $corner $r
        set stop [dict get $r tstop]
        if {$scheme ne "race" && ($stop eq "none" || $stop + [dict get $deltas $corner] > $clk)} { dict set out pass 0 }
        if {$corner in $dnl_corners && ![::boxrip::linearity::dnl_ok $r]} { dict set out pass 0 }
        if {$corner in $dnl_corners && $scheme eq "H" && ![ends_ok [dict get $r ends]]} { dict set out pass 0 }
    }
    return $out
}

# the widest run of passing common modes among VCMS (rising): {lo hi} or {} where none passes
proc ::boxrip::transfer::widest {vcms passes} {
    set best {}
    set start {}
    set previous {}
    foreach v $vcms pass $passes {
        if {$pass} {
            if {$start eq ""} { set start $v }
            set previous $v
        }
        if {!$pass || $v eq [lindex $vcms end]} {
            if {$start ne "" && ($best eq "" || $previous - $start > [lindex $best 1] - [lindex $best 0])} {
                set best [list $start $previous]
            }
            if {!$pass} { set start {} }
        }
    }
    return $best
}

# Scheme H's search: for each stop cell M from FIRST to LAST the widest run of common modes of VCMS that pass
# (point), the replica checked first because it is cheap. Returns {M {lo hi}} pairs; {} where none passes.
proc ::boxrip::transfer::search {tables deltas clk first last vcms dnl_corners} {
    set out {}
    for {set m $first} {$m <= $last} {incr m} {
        set passes {}
        foreach v $vcms {
            set pass 1
            dict for {corner table} $tables {
                lassign [::boxrip::table::range $table] low high
                if {$v <= $low || $v >= $high} { set pass 0; break }
                set stop [stop_time $table $m $v]
                if {$stop eq "none" || $stop + [dict get $deltas $corner] > $clk} { set pass 0; break }
            }
            if {$pass} { set pass [dict get [point $tables $deltas $m $v $clk $dnl_corners] pass] }
            lappend passes $pass
        }
        lappend out $m [widest $vcms $passes]
    }
    return $out
}

# the M of the widest window in a search's answer, and that window: {M lo hi}, or {} where none passes
proc ::boxrip::transfer::best {found} {
    set best {}
    foreach {m window} $found {
        if {$window eq ""} { continue }
        if {$best eq "" || [lindex $window 1] - [lindex $window 0] > [lindex $best 2] - [lindex $best 1] + 1e-9} {
            set best [list $m {*}$window]
        }
    }
    return $best
}
