# ----------------------------------------------------------------------------
# layout.test  layout generators' arithmetic, without Magic
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::layouttest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach f {rules.tcl draw.tcl strip.tcl domino_cell.tcl} {
    source [file join $::layouttest::root layout $f]
}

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

cleanupTests
