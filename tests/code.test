# ----------------------------------------------------------------------------
# code.test  code model: counts, transfers, DNL and INL
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::codetest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $::codetest::root tool boxrip load.tcl]

proc ::codetest::near {a b tol} { expr {abs($a - $b) <= $tol} }

# a chain whose cell delay is TAU / (VC - V)^2 (speed square in the distance to the cut-off VC), no kickback
proc ::codetest::square {vc tau {window 200e-9}} {
    set inputs {}
    set rows {}
    for {set i 0} {$i <= 44} {incr i} {
        set v [expr {0.05 + 0.025 * $i}]
        lappend inputs [format %.4f $v]
        set row {}
        for {set k 1} {$k <= 63} {incr k} {
            if {$v >= $vc} { lappend row none; continue }
            set a [expr {$k * $tau / pow($vc - $v, 2)}]
            lappend row [expr {$a > $window ? "none" : $a}]
        }
        lappend rows $row
    }
    return [::boxrip::table::prepare [dict create corner sq inputs $inputs rows $rows window $window]]
}

# a chain of equal delays T at every input
proc ::codetest::uniform {t} {
    set row {}
    for {set k 1} {$k <= 63} {incr k} { lappend row [expr {$k * $t}] }
    return [::boxrip::table::prepare [dict create corner u inputs {0.1 0.9} rows [list $row $row] window 1e-6]]
}

# transitions 1..TOP at Vd = c, with the given codes' edges moved: EDGES is a dict c -> Vd
proc ::codetest::trans {edges {top 63}} {
    set t [dict create]
    for {set c 1} {$c <= $top} {incr c} { dict set t $c [expr {double($c)}] }
    return [dict merge $t $edges]
}

# transitions 1..63 from code widths: 1 LSB each but those of WIDTHS, a dict c -> width
proc ::codetest::widths {widths} {
    set t [dict create 1 1.0]
    for {set c 1} {$c < 63} {incr c} {
        set w [expr {[dict exists $widths $c] ? [dict get $widths $c] : 1.0}]
        dict set t [expr {$c + 1}] [expr {[dict get $t $c] + $w}]
    }
    return $t
}

# ---- DNL and missing codes ---------------------------------------------------

test dnl-1 {a code 1.91 LSB wide beside one 0.09 wide: DNL 0.91, past the bound} -body {
    set r [::boxrip::linearity::of 0 63 [::codetest::trans {11 11.91}]]
    list [::codetest::near [dict get $r dnl_abs] 0.91 1e-9] [::boxrip::linearity::dnl_ok $r] [dict get $r missing]
} -result {1 0 {}}

test dnl-2 {a code 1.89 LSB wide: DNL 0.89, inside the bound} -body {
    set r [::boxrip::linearity::of 0 63 [::codetest::trans {11 11.89}]]
    list [::codetest::near [dict get $r dnl_abs] 0.89 1e-9] [::boxrip::linearity::dnl_ok $r]
} -result {1 1}

test dnl-3 {a code of no width is missing, DNL -1} -body {
    set r [::boxrip::linearity::of 0 63 [::codetest::trans {21 20.0}]]
    list [dict get $r missing] [dict get $r dnl 20] [dict get $r dnl_abs] [::boxrip::linearity::dnl_ok $r]
} -result {20 -1.0 1.0 0}

test dnl-4 {code 63 never reached is missing and counts as DNL -1, though end widths are excluded} -body {
    set r [::boxrip::linearity::of 0 62 [::codetest::trans {} 62]]
    list [dict get $r missing] [dict get $r dnl_abs] [dict get $r dnl_min] [::boxrip::linearity::dnl_ok $r]
} -result {63 1.0 -1.0 0}

test dnl-4b {with code 63 missing there is no end-point fit: INL and the offset are not formed, and print as -} -body {
    set r [::boxrip::linearity::of 0 62 [::codetest::trans {} 62]]
    set line [::boxrip::code::line tt [dict merge $r {scheme H m 18 vcm 0.657 tstop 6.2e-9}]]
    list [dict get $r inl] [dict get $r inl_abs] [dict get $r offset] [regexp {\| 1\.000 +\| - +\| 63 +\| - +\| - +\| - +\|$} $line]
} -result {{} {} {} 1}

test dnl-4c {an interior code of no width leaves INL and the offset unformed too} -body {
    set r [::boxrip::linearity::of 0 63 [::codetest::trans {21 20.0}]]
    list [dict get $r missing] [dict get $r inl_abs] [dict get $r offset]
} -result {20 {} {}}

test dnl-4d {with every code present INL and the offset are numbers} -body {
    set r [::boxrip::linearity::of 0 63 [::codetest::trans {}]]
    list [expr {[dict get $r inl_abs] == 0}] [::codetest::near [dict get $r offset] 32.0 1e-9]
} -result {1 1}

test dnl-5 {code 0 never reached is missing too} -body {
    set r [::boxrip::linearity::of 1 63 [dict remove [::codetest::trans {}] 1]]
    list [dict get $r missing] [dict get $r dnl_abs]
} -result {0 1.0}

test dnl-6 {widths 1.5 at code 10 and 0.3 at code 30: the worst is code 30, DNL -0.7} -body {
    set r [::boxrip::linearity::of 0 63 [::codetest::widths {10 1.5 30 0.3 50 1.2}]]
    list [dict get $r worst_code] [::codetest::near [dict get $r dnl_abs] 0.7 1e-9] \
        [::codetest::near [dict get $r dnl 10] 0.5 1e-9]
} -result {30 1 1}

test dnl-7 {the same widths in the other order: the worst is code 10} -body {
    set r [::boxrip::linearity::of 0 63 [::codetest::widths {10 0.3 30 1.5 50 1.2}]]
    list [dict get $r worst_code] [::codetest::near [dict get $r dnl_abs] 0.7 1e-9]
} -result {10 1}

test inl-1 {INL after an end-point fit: one edge moved by 0.4 LSB} -body {
    set r [::boxrip::linearity::of 0 63 [::codetest::trans {32 32.4}]]
    list [::codetest::near [dict get $r inl_abs] 0.4 1e-9] [::codetest::near [dict get $r inl 1] 0 1e-12] \
        [::codetest::near [dict get $r inl 63] 0 1e-12]
} -result {1 1 1}

test offset-1 {mid-scale offset from the transitions either side of code 31} -body {
    # code 31 spans Vd 31 ... 32 with LSB 1; an ideal transfer puts it at -1 ... 0, so the offset is 32 LSB
    set r [::boxrip::linearity::of 0 63 [::codetest::trans {}]]
    ::codetest::near [dict get $r offset] 32.0 1e-9
} -result 1

# ---- counts and the freeze -------------------------------------------------------

test count-1 {a freeze delta later adds delta / t to a count} -body {
    # 200 ps a cell: 5 ns gives 25 cells, 5.1 ns 25.5
    set t [::codetest::uniform 200e-12]
    list [::codetest::near [::boxrip::table::count_cont $t 0.5 5e-9] 25.0 1e-9] \
        [::codetest::near [::boxrip::table::count_cont $t 0.5 5.1e-9] 25.5 1e-9] \
        [::boxrip::table::count $t 0.5 5.1e-9]
} -result {1 1 25}

test count-2 {a chain that stalls counts the cells before the first that never arrives} -body {
    set row [lrepeat 63 none]
    foreach k {0 1 2} { lset row $k [expr {($k + 1) * 1e-9}] }
    set t [::boxrip::table::prepare [dict create corner x inputs {0.1 0.9} rows [list $row $row] window 40e-9]]
    list [::boxrip::table::count $t 0.5 20e-9] [::boxrip::table::count_cont $t 0.5 20e-9]
} -result {3 3}

test count-3 {a replica that never reaches its stop cell freezes at CLK rising} -body {
    set row [lrepeat 63 none]
    foreach k {0 1 2} { lset row $k [expr {($k + 1) * 1e-9}] }
    set t [::boxrip::table::prepare [dict create corner x inputs {0.1 0.9} rows [list $row $row] window 40e-9]]
    set ts [::boxrip::transfer::stop_time $t 20 0.5]
    list $ts [::codetest::near [::boxrip::transfer::freeze_time $ts 100e-12 24.5e-9] 24.5e-9 1e-18] \
        [::codetest::near [::boxrip::transfer::freeze_time 10e-9 100e-12 24.5e-9] 10.1e-9 1e-18]
} -result {none 1 1}

# a leaf netlist with one FREEZE gate (Xc) and two FREEZEB gates (Xa, Xb continued), drains on both nets
proc ::codetest::leaf_net {} {
    set net "* a \"quoted\", comment\n.subckt c IN FREEZE FREEZEB VDD VSS\nXa H FREEZEB X1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
    append net "Xb FB FREEZEB VSS\n+ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\nXc H FREEZE X2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n"
    append net "Xd FREEZE IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\nXe FREEZEB IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n.ends\n"
    return $net
}

test freeze-1 {each net's gates are counted apart, drains and comment lines with quotes skipped, continuations joined} -body {
    ::boxrip::freeze::gates [::codetest::leaf_net]
} -result {FREEZE {n 0 p 1} FREEZEB {n 2 p 0}}

test freeze-2 {a leaf without a gate on FREEZE fails} -body {
    ::boxrip::freeze::gates [string map {"Xc H FREEZE X2" "Xc H OUT X2"} [::codetest::leaf_net]]
} -returnCodes error -match glob -result {*no gate on FREEZE}

test freeze-3 {a leaf without a gate on FREEZEB fails} -body {
    ::boxrip::freeze::gates [string map {"H FREEZEB X1" "H OUT X1" "FB FREEZEB VSS" "FB OUT VSS"} [::codetest::leaf_net]]
} -returnCodes error -match glob -result {*no gate on FREEZEB}

test freeze-4 {a device line on a net that is cut short fails} -body {
    ::boxrip::freeze::gates [string map {"X1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15" "X1"} [::codetest::leaf_net]]
} -returnCodes error -match glob -result {*'Xa H FREEZEB X1' is cut short*}

test freeze-5 {a gate on a net whose model is neither nfet nor pfet fails} -body {
    ::boxrip::freeze::gates [string map {"X2 VDD sky130_fd_pr__pfet_01v8" "X2 VDD sky130_fd_pr__res_generic_po"} [::codetest::leaf_net]]
} -returnCodes error -match glob -result {*FREEZE device 'Xc' is neither nfet nor pfet}

test freeze-6 {the leaf has one gate on each net; the nets reach two chains of 67 leaves and a replica of M + 4} -body {
    set sizes [::boxrip::params::read $::codetest::root domino]
    lassign [::boxrip::freeze::net [::boxrip::netlist::domino_cell $sizes] 6.245 18] gates wire
    list $gates [format %.2f $wire]
} -result {{FREEZE {n 0 p 156} FREEZEB {n 156 p 0}} 1034.22}

test freeze-7 {a garbled stop cell fails} -body {
    ::boxrip::freeze::net [::codetest::leaf_net] 6.245 18x
} -returnCodes error -match glob -result {*stop cell M '18x'*}

test freeze-8 {the final stages are mirrored and sized for the larger load} -body {
    set tab [::boxrip::devices::load $::codetest::root sky130 tt]
    set a [dict get [::boxrip::freeze::sizes $tab {FREEZE 150e-15 FREEZEB 140e-15}] sizes]
    set b [dict get [::boxrip::freeze::sizes $tab {FREEZE 140e-15 FREEZEB 150e-15}] sizes]
    list [expr {$a eq $b}] [expr {[dict get $a inv3 wp] > 2 * [dict get $a inv3 wn]}] \
        [expr {[dict get $a inv4 wn] > [dict get $a inv3 wn] && [dict get $a inv4 wp] < [dict get $a inv3 wp]}]
} -result {1 1 1}

# a copy of design/params/domino.tcl with LINES added, in a temporary root
proc ::codetest::params_root {lines} {
    set dir [file join [::tcltest::temporaryDirectory] params_root]
    file delete -force $dir
    file mkdir [file join $dir design params]
    set fh [open [file join $::codetest::root design params domino.tcl]]
    set text [read $fh]
    close $fh
    set fh [open [file join $dir design params domino.tcl] w]
    puts $fh $text
    puts $fh [join $lines \n]
    close $fh
    return $dir
}

test delta-1 {measured deltas in the params replace the estimate, corner by corner} -body {
    set dir [::codetest::params_root {{set delta {tt 3.9e-10 ss 4.1e-10}}}]
    ::boxrip::freeze::recorded_or_estimate $dir sky130 {ss tt}
} -cleanup { file delete -force $dir } -result {{ss 4.1e-10 tt 3.9e-10} recorded}

test delta-2 {a measured delta missing for a corner fails} -body {
    set dir [::codetest::params_root {{set delta {tt 3.9e-10}}}]
    ::boxrip::freeze::recorded_or_estimate $dir sky130 {tt ff}
} -cleanup { file delete -force $dir } -returnCodes error -match glob -result {*no measured delta of corner ff}

test delta-3 {a garbled measured delta fails} -body {
    set dir [::codetest::params_root {{set delta {tt 390ps}}}]
    ::boxrip::freeze::recorded_or_estimate $dir sky130 {tt}
} -cleanup { file delete -force $dir } -returnCodes error -match glob -result {*'390ps', is not a positive number}

test edge-1 {a cell's edge lies where its speed meets 1 / TF, interpolated in speed} -body {
    # cell 1 at 1 ns at 0.1 V and 3 ns at 0.9 V: speeds 1 and 1/3 per ns; 1/2 per ns lies at 0.1 + 0.8 * 0.75
    set row1 [list 1e-9 {*}[lrepeat 62 none]]
    set row2 [list 3e-9 {*}[lrepeat 62 none]]
    set t [::boxrip::table::prepare [dict create corner x inputs {0.1 0.9} rows [list $row1 $row2] window 40e-9]]
    lassign [::boxrip::table::edges $t 2e-9] e1 e2
    list [::codetest::near $e1 0.7 1e-12] $e2 [lindex [::boxrip::table::edges $t 5e-9] 0] [lindex [::boxrip::table::edges $t 0.5e-9] 0]
} -result {1 below above below}

# ---- schemes on an ideal square-law chain --------------------------------------------

test scheme-1 {H on a square-law chain, M 20: every code, |DNL| under the 0.45 floor of integer edges} -body {
    set t [::codetest::square 1.0 0.25e-9]
    set r [::boxrip::transfer::run H $t $t $t 20 0.5 0.0 1.0]
    list [dict get $r missing] [expr {[dict get $r dnl_abs] < 0.45}]
} -result {{} 1}

test scheme-2 {H whose slow chain still holds a cell when the fast one reaches 63 fails its top end} -body {
    # M 20 at Vcm 0.5: Np is 1.03 where Nn reaches 63
    set t [::codetest::square 1.0 0.25e-9]
    set r [::boxrip::transfer::run H $t $t $t 20 0.5 0.0 1.0]
    set top [dict get $r ends top_np]
    list [expr {$top >= 1}] [::boxrip::transfer::ends_ok [dict get $r ends]]
} -result {1 0}

test scheme-3 {H with M 16 at Vcm 0.55 meets both ends, as the ideal square law has it} -body {
    set t [::codetest::square 1.0 0.25e-9]
    set r [::boxrip::transfer::run H $t $t $t 16 0.55 0.0 1.0]
    list [expr {[dict get $r ends top_np] < 1}] [expr {[dict get $r ends bottom_nn] < 2}] [::boxrip::transfer::ends_ok [dict get $r ends]]
} -result {1 1 1}

test scheme-4 {W with identical chains and no freeze delay: both cell-M edges meet at Vd 0, code 32 is missing} -body {
    set t [::codetest::square 1.0 0.25e-9]
    dict get [::boxrip::transfer::run W $t $t $t 20 0.5 0.0 1.0] missing
} -result 32

test scheme-5 {the race compresses toward the ends: its DNL is well past H's} -body {
    set t [::codetest::square 1.0 0.25e-9]
    set r [::boxrip::transfer::run race $t $t $t 20 0.5 0.0 1.0]
    list [dict get $r missing] [expr {[dict get $r dnl_abs] > 1.5}] [dict get $r backward]
} -result {{} 1 0}

test window-1 {the widest run of passing common modes, longer run first or last} -body {
    list [::boxrip::transfer::widest {0.1 0.2 0.3 0.4 0.5 0.6} {1 1 1 0 1 1}] \
        [::boxrip::transfer::widest {0.1 0.2 0.3 0.4 0.5 0.6} {1 1 0 1 1 1}] \
        [::boxrip::transfer::widest {0.1 0.2 0.3} {0 0 0}]
} -result {{0.1 0.3} {0.4 0.6} {}}

test best-1 {the widest window wins, whichever M comes first} -body {
    list [::boxrip::transfer::best {18 {0.60 0.70} 19 {0.61 0.72}}] [::boxrip::transfer::best {18 {0.61 0.72} 19 {0.60 0.70}}] \
        [::boxrip::transfer::best {18 {} 19 {}}]
} -result {{19 0.61 0.72} {18 0.61 0.72} {}}

test columns-1 {the printed table's header and rows come from one column list and line up} -body {
    set r [::boxrip::transfer::run H [::codetest::square 1.0 0.25e-9] [::codetest::square 1.0 0.25e-9] [::codetest::square 1.0 0.25e-9] 16 0.55 0.0 1.0]
    lassign [::boxrip::code::header] head rule
    set row [::boxrip::code::line ss_1v62_85c $r]
    list [expr {[string length $head] == [string length $row]}] [llength [split $head |]] [llength [split $row |]] [llength [split $rule |]]
} -result {1 14 14 14}

test every-1 {every 4th input of 10, and the highest, kept in order; every 1st keeps all} -body {
    set rows {}
    set inputs {}
    for {set i 0} {$i < 10} {incr i} {
        lappend inputs [expr {0.1 + 0.1 * $i}]
        set row {}
        for {set k 1} {$k <= 63} {incr k} { lappend row [expr {$k * (1 + $i) * 1e-10}] }
        lappend rows $row
    }
    set t [::boxrip::table::prepare [dict create corner x inputs $inputs rows $rows window 40e-9]]
    set e [::boxrip::table::every $t 4]
    list [dict get $e inputs] [lindex [dict get $e rows] 2 0] [llength [dict get [::boxrip::table::every $t 1] inputs]] \
        [dict get [::boxrip::table::every $t 20] inputs]
} -result {{0.1 0.5 0.9 1.0} 9e-10 10 {0.1 1.0}}

# ---- garbled tables ---------------------------------------------------------------

test table-1 {a missing table fails} -body {
    ::boxrip::table::read [file join [::tcltest::temporaryDirectory] nokit_tt.tcl]
} -returnCodes error -match glob -result {no arrival table *}

test table-2 {a table that does not parse fails} -body {
    set p [makeFile "set arrival \{corner tt" garbled.tcl]
    ::boxrip::table::read $p
} -returnCodes error -match glob -result {*cannot be read as an arrival table*}

foreach {n what rows inputs} {
    3 {a row of 62 arrivals}                 {{1e-9} {}}                 {0.1 0.9}
    4 {an arrival that is not a number}      {{x} {}}                    {0.1 0.9}
    5 {arrivals that fall along the chain}   {{decreasing} {}}           {0.1 0.9}
    6 {a cell that arrives after a none}     {{gap} {}}                  {0.1 0.9}
    7 {inputs that do not rise}              {{} {}}                     {0.9 0.1}
} {
    test table-$n "a table with $what fails" -body {
        set good {}
        for {set k 1} {$k <= 63} {incr k} { lappend good [expr {$k * 1e-10}] }
        set r1 $good
        switch -- [lindex $rows 0] {
            1e-9       { set r1 [lrange $good 0 end-1] }
            x          { lset r1 5 x }
            decreasing { lset r1 5 1e-12 }
            gap        { lset r1 5 none }
        }
        ::boxrip::table::prepare [dict create corner x inputs $inputs rows [list $r1 $good] window 40e-9]
    } -returnCodes error -result [dict get {
        3 {the arrival table: 62 arrivals at 0.1 V, not 63}
        4 {the arrival table: arrival 'x' at 0.1 V is not a time}
        5 {the arrival table: arrivals at 0.1 V fall along the chain}
        6 {the arrival table: a cell arrives at 0.1 V after one that never did}
        7 {the arrival table: inputs do not rise at 0.1 V}
    } $n]
}

test table-8 {a table without rows fails} -body {
    ::boxrip::table::prepare [dict create corner x inputs {0.1 0.9} window 40e-9]
} -returnCodes error -result {the arrival table has no rows}

# ---- the delay model near the cut-off ------------------------------------------------

# the highest input of CORNER's arrival table at which cell 5 arrives within 20 ns, and cell 5's delay there
proc ::codetest::near_cutoff {corner} {
    set t [::boxrip::table::read [file join $::codetest::root models sky130 arrival $corner.tcl]]
    set pick {}
    foreach v [dict get $t inputs] row [dict get $t rows] {
        set a4 [lindex $row 3]
        set a5 [lindex $row 4]
        if {$a5 ne "none" && $a5 <= 20e-9} { set pick [list $v [expr {$a5 - $a4}]] }
    }
    return $pick
}

foreach corner {tt ss ff ss_1v62_85c} {
    test cutoff-$corner "the delay model within 30 % of cell 5's delay in the chain near the cut-off, $corner" -body {
        lassign [::codetest::near_cutoff $corner] v measured
        set sizes [::boxrip::params::read $::codetest::root domino]
        set tab [::boxrip::devices::load $::codetest::root sky130 $corner]
        set geo [::boxrip::geometry::leaf $::codetest::root $sizes]
        set m [::boxrip::domino::model $tab $geo $sizes 8 [dict get $tab mim c] 21e-9]
        set predicted [::boxrip::domino::delay $tab $m $v 5 25e-9]
        set err [expr {$predicted eq "never" ? "never" : abs($predicted - $measured) / $measured * 100}]
        list [expr {$err ne "never" && $err <= 30}] [format "Vin %s V: predicted %s ps, chain %.1f ps" $v \
            [expr {$predicted eq "never" ? "never" : [format %.1f [expr {$predicted * 1e12}]]}] [expr {$measured * 1e12}]]
    } -match glob -result {1 *}
}

# ---- mismatch through the model -----------------------------------------------------

test mm-1 {cell errors against seed 0: a seed with every delay 10 % longer gives +0.1 everywhere} -body {
    set t [::codetest::uniform 200e-12]
    set slow [lmap a [lindex [dict get $t rows] 0] {expr {$a * 1.1}}]
    set mm [dict create inputs {0.1 0.9} seeds [dict create 0 [dict get $t rows] 1 [list $slow $slow]]]
    set pool [::boxrip::mismatch::cell_errors $mm]
    list [llength $pool] [::codetest::near [lindex $pool 0 0] 0.1 1e-9] [::codetest::near [lindex $pool 62 1] 0.1 1e-9]
} -result {63 1 1}

test mm-2 {a table perturbed by +10 % a cell arrives 10 % later, and by 0 is unchanged} -body {
    set t [::codetest::uniform 200e-12]
    set pool [list {0.1 0.1} {0.0 0.0}]
    set slow [::boxrip::mismatch::perturb $t $pool {0.1 0.9} [lrepeat 63 0]]
    set same [::boxrip::mismatch::perturb $t $pool {0.1 0.9} [lrepeat 63 1]]
    list [::codetest::near [lindex [dict get $slow rows] 0 62] [expr {63 * 220e-12}] 1e-18] \
        [::codetest::near [lindex [dict get $same rows] 1 10] [expr {11 * 200e-12}] 1e-18]
} -result {1 1}

test mm-3 {a cell's error between two inputs is interpolated, held at the nearest outside them} -body {
    list [::codetest::near [::boxrip::mismatch::error_at {0.1 0.5} {0.02 0.06} 0.3] 0.04 1e-12] \
        [::boxrip::mismatch::error_at {0.1 0.5} {0.02 0.06} 0.9] [::boxrip::mismatch::error_at {0.1 0.5 0.9} {0.02 none 0.06} 0.05]
} -result {1 0.06 0.02}

test mm-4 {mismatch runs without seed 0 fail} -body {
    set p [makeFile "set mismatch \{inputs \{0.1 0.9\} seeds \{1 \{\}\}\}" mm.tcl]
    ::boxrip::mismatch::read $p
} -returnCodes error -match glob -result {*has no seed 0*}

test mm-5 {missing mismatch runs fail} -body {
    ::boxrip::mismatch::read [file join [::tcltest::temporaryDirectory] nokit_tt_mm.tcl]
} -returnCodes error -match glob -result {no mismatch runs *}

# ---- options --------------------------------------------------------------------------

test options-1 {an unknown scheme is refused} -body {
    ::boxrip::code::parse {-scheme V}
} -returnCodes error -result {code: no scheme 'V'; type boxrip code -h}

test options-2 {a stop cell past the chain is refused} -body {
    ::boxrip::code::parse {-m 63}
} -returnCodes error -result {code: -m '63' is not a cell from 1 to 62; type boxrip code -h}

test options-3 {a search needs a sweep} -body {
    ::boxrip::code::parse {-search 10:30}
} -returnCodes error -result {code: -search needs -sweep; type boxrip code -h}

test options-4 {a sweep must be LO:HI:STEP} -body {
    ::boxrip::code::parse {-sweep 0.2:0.8}
} -returnCodes error -result {code: -sweep '0.2:0.8' is not LO:HI:STEP; type boxrip code -h}

cleanupTests
