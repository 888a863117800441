# ----------------------------------------------------------------------------
# sampler.test  the sampler bench's deck, figures and report
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::samplertest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $::samplertest::root benches sampler.tcl]

# the deck at 1.8 V about Vcm 0.652 V
proc ::samplertest::deck {} {
    return [::sampbench::deck header.spice sampler.spice 1.8 0.652]
}

# the numbers inside the parentheses of source NAME's waveform in DECK
proc ::samplertest::waveform {deck name} {
    if {![regexp -line "^$name +\\S+ +\\S+ +\\w+\\((\[^)\]*)\\)\$" $deck -> values]} { return "" }
    return $values
}

# the time of measure NAME in DECK
proc ::samplertest::at {deck name} {
    if {![regexp -line "^meas tran $name find v\\(\\w+\\) at=(\\S+)\$" $deck -> t]} { return "" }
    return $t
}

# {start edge high period} of SAMP's pulse in DECK (s), read from the deck
proc ::samplertest::clock {deck} {
    lassign [waveform $deck Vsamp] v0 v1 start rise fall width period
    return [list $start $rise [expr {$rise + $width}] $period]
}

# 1 where A and B agree within a femtosecond
proc ::samplertest::same {a b} {
    return [expr {abs($a - $b) < 1e-15}]
}

# The value of an ngspice figure as the figures of the run: DC plus tones {cycles amplitude phase} at
# sample K of 64, for the record of the deck's J and N
proc ::samplertest::sample {k tones dc} {
    set pi [expr {acos(-1.0)}]
    set x $dc
    foreach tone $tones {
        lassign $tone cycles amplitude phase
        set x [expr {$x + $amplitude * sin(2.0 * $pi * $cycles * $k / $::sampbench::samples + $phase)}]
    }
    return [format %.9e $x]
}

# ngspice's output of a run, as meas prints it: INP holds 0.3 V at the deck's J cycles with harmonics 2 and 3
# at A2 and A3 of it, INN the same with the sine and harmonic 3 inverted, so that INP - INN holds harmonic 3
# alone; SETS overrides name -> value, and DROP leaves names out
proc ::samplertest::text {{a2 0.003} {a3 0.001} {sets {}} {drop {}}} {
    set j $::sampbench::cycles
    set fig [dict create]
    for {set k 0} {$k < $::sampbench::samples} {incr k} {
        dict set fig inp_$k [sample $k [list [list $j 0.3 0.4] [list [expr {2 * $j}] [expr {0.3 * $a2}] 1.0] [list [expr {3 * $j}] [expr {0.3 * $a3}] -0.5]] 0.651]
        dict set fig inn_$k [sample $k [list [list $j -0.3 0.4] [list [expr {2 * $j}] [expr {0.3 * $a2}] 1.0] [list [expr {3 * $j}] [expr {-0.3 * $a3}] -0.5]] 0.651]
    }
    foreach {name v} {
        settle_rise_inp 1.253000e+00 settle_rise_vinp 1.254000e+00
        settle_fall_inp 5.200000e-02 settle_fall_vinp 5.000000e-02
        pedestal_low_before 5.000000e-02 pedestal_low_after 4.900000e-02
        pedestal_high_before 1.254000e+00 pedestal_high_after 1.252500e+00
        pedestal_mid_before 6.520000e-01 pedestal_mid_after 6.508000e-01
    } { dict set fig $name $v }
    set fig [dict merge $fig $sets]
    set lines {"No. of Data Rows : 50000"}
    dict for {name v} $fig {
        if {$name in $drop} { continue }
        lappend lines [format "%-20s=  %s" $name $v]
    }
    return [join $lines \n]
}

# the value printed under NAME in a report
proc ::samplertest::figure {report name} {
    if {![regexp -line "^$name = (.*)\$" $report -> v]} { return "" }
    return $v
}

# ---- the netlist ------------------------------------------------------------------

# design/NAME.spice
proc ::samplertest::netlist {name} {
    variable root
    set fh [open [file join $root design $name.spice]]
    set text [read $fh]
    close $fh
    return $text
}

test netlist-1 {Cs_p and Cs_n on bootsw, the halves of Cs_r on bootsw_r, and one dummy of Mn's size on INRB for each of the replica's M + 4 leaves} -body {
    set text [::samplertest::netlist sampler]
    set leaf [::boxrip::params::read $::samplertest::root domino]
    set m [dict get [::boxrip::params::read $::samplertest::root domino code] m]
    set cells {}
    foreach name {XSp XSra XSrb XSn} {
        regexp -line "^$name\\s.*\\s(\\S+)\$" $text -> cell
        lappend cells $cell
    }
    set dummies [regexp -all -line "^XMd\\d+\\s+VSS\\s+VSS\\s+INRB\\s+VSS\\s+sky130_fd_pr__nfet_01v8 W=[dict get $leaf wn] L=[dict get $leaf l]\$" $text]
    list $cells [expr {$dummies == $m + 4}] [expr {[regexp -all -line {^XMd} $text] == $dummies}]
} -result {{bootsw bootsw_r bootsw_r bootsw} 1 1}

test netlist-2 {the bench reads every MOSFET of the schematic sampler, both switch cells opened in place} -body {
    set text [join [lmap n {sampler bootsw bootsw_r} {::samplertest::netlist $n}] \n]
    set fets [::boxrip::boot::fets $text sampler xs $::sampbench::nodes]
    list [llength $fets] [lsearch -inline -index 0 $fets XSra.XMsw] [lsearch -inline -index 0 $fets XSp.XMsw]
} -result {83 {XSra.XMsw n inra xs.xsra.g vinp 0} {XSp.XMsw n inp xs.xsp.g vinp 0}}

# ---- the deck: clock and reads ---------------------------------------------------

test deck-1 {SAMP is a 20 MS/s pulse of 50 % duty with 100 ps edges, SAMPB its complement, SHRT low} -body {
    set d [::samplertest::deck]
    lassign [::samplertest::waveform $d Vsamp] v0 v1 start rise fall width period
    lassign [::samplertest::waveform $d Vsampb] b0 b1 bstart brise bfall bwidth bperiod
    regexp -line {^Vshrt +shrt +0 +(\S+)$} $d -> shrt
    list $v0 $v1 $b0 $b1 [expr {$start == $bstart && $width == $bwidth && $period == $bperiod}] \
        [format %g $period] [format %g $rise] [format %g $fall] [format %.4f [expr {($rise + $width) / $period}]] $shrt
} -result {0 1.8 1.8 0 1 5e-08 1e-10 1e-10 0.5000 0}

test deck-2 {every held value of INP and INN is read 0.2 ns before SAMP rises again, after the hold began} -body {
    set d [::samplertest::deck]
    lassign [::samplertest::clock $d] start edge high period
    set good 0
    set first ""
    for {set k 0} {$k < $::sampbench::samples} {incr k} {
        foreach node {inp inn} {
            set t [::samplertest::at $d ${node}_$k]
            # the SAMP rise that follows the read, and the fall before it
            set m [expr {int(ceil(($t - $start) / $period))}]
            set next [expr {$start + $m * $period}]
            set fell [expr {$next - $period + $high + $edge}]
            if {[::samplertest::same [expr {$next - $t}] 0.2e-9] && $t > $fell} { incr good }
            if {$first eq ""} { set first [list $m $t] }
        }
    }
    list $good $first
} -result {128 {12 6.048e-07}}

test deck-3 {the record's reads are one period apart, after the step periods and four periods of sine} -body {
    set d [::samplertest::deck]
    lassign [::samplertest::clock $d] start edge high period
    regexp -line {^Vpsine +vinp +vps +sin\((\S+) (\S+) (\S+) (\S+)\)$} $d -> vo va fin td
    set gaps {}
    for {set k 1} {$k < $::sampbench::samples} {incr k} {
        lappend gaps [format %.6g [expr {[::samplertest::at $d inp_$k] - [::samplertest::at $d inp_[expr {$k - 1}]]}]]
    }
    # the first held value is taken as SAMP falls in period m, whose sine has run m - 7 periods
    set m [expr {int(round(([::samplertest::at $d inp_0] + 0.2e-9 - $start) / $period)) - 1}]
    list [lsort -unique $gaps] [format %.6g [expr {($td - $start) / $period}]] [expr {$m - 7}]
} -result {5e-08 7 4}

test deck-4 {each step on VINP starts with SAMP's rise, and the settling read is 0.2 ns before SAMP falls in that period} -body {
    set d [::samplertest::deck]
    lassign [::samplertest::clock $d] start edge high period
    set pts [::samplertest::waveform $d Vpstep]
    set out {}
    foreach {t0 v0 t1 v1} [lrange $pts 2 end] {
        set p [expr {($t0 - $start) / $period}]
        lappend out [format "%.6g %s>%s %d" $p $v0 $v1 [::samplertest::same [expr {$t1 - $t0}] $edge]]
    }
    foreach tag {settle_rise settle_fall} p {2 4} {
        foreach node {inp vinp} {
            lappend out [::samplertest::same [::samplertest::at $d ${tag}_$node] [expr {$start + $p * $period + $high - 0.2e-9}]]
        }
    }
    set out
} -result {{2 0.05>1.254 1} {4 1.254>0.05 1} {5 0.05>0.652 1} 1 1 1 1}

test deck-5 {VINN steps mirrored about Vcm, from the other end of the range} -body {
    lrange [::samplertest::waveform [::samplertest::deck] Vnstep] 0 5
} -result {0 1.254 1.05e-07 1.254 1.051e-07 0.05}

test deck-6 {each pedestal is read 0.2 ns before SAMP falls and 1 ns after its fall ends, a period after its level arrived} -body {
    set d [::samplertest::deck]
    lassign [::samplertest::clock $d] start edge high period
    set out {}
    foreach tag {pedestal_low pedestal_high pedestal_mid} p {1 3 6} {
        set fall [expr {$start + $p * $period + $high}]
        lappend out [::samplertest::same [::samplertest::at $d ${tag}_before] [expr {$fall - 0.2e-9}]] \
            [::samplertest::same [::samplertest::at $d ${tag}_after] [expr {$fall + $edge + 1e-9}]]
    }
    set out
} -result {1 1 1 1 1 1}

test deck-7 {the sampler is on the supply node vsupply, with the bench's step control} -body {
    set d [::samplertest::deck]
    list [lsearch -inline -regexp [split $d \n] {^Xs }] [regexp -all -line {^option sparse$} $d] \
        [regexp -all -line {^option reltol=1e-4$} $d] [lsearch -inline -regexp [split $d \n] {^tran }]
} -result {{Xs     vinp vinn inp inn inra inrb samp sampb shrt vsupply 0 sampler} 1 1 {tran 1e-11 3.755e-6 0 1e-10}}

# ---- the sine's coherence --------------------------------------------------------

test coherent-1 {the deck's fin equals J/N fs: 31/64 of 20 MHz, on both inputs, VINN's inverted, from a period start} -body {
    set d [::samplertest::deck]
    lassign [::samplertest::clock $d] start edge high period
    regexp -line {^Vpsine +vinp +vps +sin\((\S+) (\S+) (\S+) (\S+)\)$} $d -> po pa pf pd
    regexp -line {^Vnsine +vinn +vns +sin\((\S+) (\S+) (\S+) (\S+)\)$} $d -> no na nf nd
    set j $::sampbench::cycles
    set n $::sampbench::samples
    list $j $n [expr {$pf == double($j) / $n * 20e6}] [expr {$nf == $pf}] $pa $na [expr {$pd == $nd}] \
        [format %.9g [expr {$pf * $n * $period}]]
} -result {31 64 1 1 0.3 -0.3 1 31}

test coherent-2 {J and N are coprime and place harmonics 2 to 5 on their own bins} -body {
    dict get [::boxrip::spectrum::bins $::sampbench::samples $::sampbench::cycles] harmonics
} -result {2 2 3 29 4 4 5 27}

# ---- the figures of a run ---------------------------------------------------------

test figures-1 {a whole run's figures are read, 128 held values and ten settling and pedestal reads} -body {
    set f [::sampbench::figures [::samplertest::text]]
    list [dict size $f] [dict get $f pedestal_high_after]
} -result {138 1.252500e+00}

test figures-2 {a missing held value fails} -body {
    ::sampbench::figures [::samplertest::text 0.003 0.001 {} inn_40]
} -returnCodes error -result {the simulation printed no inn_40}

test figures-3 {a missing settling read fails} -body {
    ::sampbench::figures [::samplertest::text 0.003 0.001 {} settle_fall_vinp]
} -returnCodes error -result {the simulation printed no settle_fall_vinp}

test figures-4 {a garbled held value fails} -body {
    ::sampbench::figures [::samplertest::text 0.003 0.001 {inp_7 6.52e-0l}]
} -returnCodes error -result {the simulation printed inp_7 = '6.52e-0l', not a number}

test figures-5 {a pedestal read printed twice fails} -body {
    ::sampbench::figures "[::samplertest::text]\npedestal_mid_after  =  6.500000e-01"
} -returnCodes error -result {the simulation printed pedestal_mid_after more than once}

# ---- THD ---------------------------------------------------------------------

# INP: THD = 10 log10(0.003^2 + 0.001^2) = -50.0 dB, H2 20 log10(0.003) = -50.46 dBc, H3 -60.00 dBc.
# INP - INN = 0.6 V sine and 0.0006 V of harmonic 3: THD -60.00 dB, H2 cancelled.
test thd-1 {THD of INP and of INP - INN on a hand record, with each harmonic's level} -body {
    set r [::sampbench::report [::sampbench::figures [::samplertest::text]] 0.0187]
    set out {}
    foreach name {thd_db h2_dbc h3_dbc amplitude_mv thd_diff_db diff_h3_dbc} { lappend out [::samplertest::figure $r $name] }
    lappend out [expr {[::samplertest::figure $r diff_h2_dbc] < -150}] [expr {[::samplertest::figure $r spur_dbc] < -150}]
} -result {-50.00 -50.46 -60.00 300.00 -60.00 -60.00 1 1}

test thd-2 {harmonics 2 and 3 swapped in size: THD of INP the same, the levels swapped, INP - INN at -50.46 dB} -body {
    set r [::sampbench::report [::sampbench::figures [::samplertest::text 0.001 0.003]] 0.0187]
    lmap name {thd_db h2_dbc h3_dbc thd_diff_db} { ::samplertest::figure $r $name }
} -result {-50.00 -60.00 -50.46 -50.46}

test thd-3 {a held value off the record's sine by 10 mV is not coherent, and fails} -body {
    set v [expr {[::samplertest::sample 9 [list [list $::sampbench::cycles 0.3 0.4]] 0.651] + 0.010}]
    ::sampbench::report [::sampbench::figures [::samplertest::text 0.003 0.001 [list inp_9 $v]]] 0.0187
} -returnCodes error -match glob -result {THD: not coherent: bin * dBc limit}

# ---- settling and LSB --------------------------------------------------------

test lsb-1 {4.675 mV of error in LSBs of 18.7 mV is 0.25, in either sign} -body {
    list [::sampbench::in_lsb 4.675e-3 18.7e-3] [::sampbench::in_lsb -4.675e-3 18.7e-3]
} -result {0.25 0.25}

test lsb-2 {just past a quarter LSB: 4.6751 mV is over 0.25, 4.6749 mV under} -body {
    list [expr {[::sampbench::in_lsb 4.6751e-3 18.7e-3] > 0.25}] [expr {[::sampbench::in_lsb 4.6749e-3 18.7e-3] < 0.25}]
} -result {1 1}

test lsb-3 {an LSB that is zero or not a number fails} -body {
    list [catch {::sampbench::in_lsb 1e-3 0} a] $a [catch {::sampbench::in_lsb 1e-3 18.7m} b] $b
} -result {1 {sampler bench: the LSB '0' is not a positive number} 1 {sampler bench: the LSB '18.7m' is not a positive number}}

test settle-1 {the falling step worse: INP 2 mV over VINP against 1 mV under, 2 mV is 0.1070 LSB of 18.7 mV} -body {
    set r [::sampbench::report [::sampbench::figures [::samplertest::text]] 0.0187]
    lmap name {settle_rise_mv settle_fall_mv settle_mv settle_lsb lsb_mv} { ::samplertest::figure $r $name }
} -result {-1.0000 2.0000 2.0000 0.1070 18.700}

test settle-2 {the rising step worse: 3 mV under VINP against 2 mV over} -body {
    set r [::sampbench::report [::sampbench::figures [::samplertest::text 0.003 0.001 {settle_rise_inp 1.251000e+00}]] 0.0187]
    lmap name {settle_rise_mv settle_fall_mv settle_mv settle_lsb} { ::samplertest::figure $r $name }
} -result {-3.0000 2.0000 3.0000 0.1604}

test settle-3 {a settling error that rounds to zero prints without a sign, a larger one keeps it} -body {
    set r [::sampbench::report [::sampbench::figures [::samplertest::text 0.003 0.001 {settle_fall_inp 4.999999e-02}]] 0.0187]
    list [::samplertest::figure $r settle_fall_mv] [::sampbench::signed %.4f -0.00004] [::sampbench::signed %.4f -0.00006]
} -result {0.0000 0.0000 -0.0001}

# ---- pedestal ----------------------------------------------------------------

test pedestal-1 {each level's step as SAMP falls, and the largest in size: the high end's -1.5 mV} -body {
    set r [::sampbench::report [::sampbench::figures [::samplertest::text]] 0.0187]
    lmap name {pedestal_low_mv pedestal_high_mv pedestal_mid_mv pedestal_mv} { ::samplertest::figure $r $name }
} -result {-1.000 -1.500 -1.200 1.500}

test pedestal-2 {the worst in the other order: the low end's +1.6 mV over the high end's -1.5 mV} -body {
    set r [::sampbench::report [::sampbench::figures [::samplertest::text 0.003 0.001 {pedestal_low_after 5.160000e-02}]] 0.0187]
    lmap name {pedestal_low_mv pedestal_high_mv pedestal_mv} { ::samplertest::figure $r $name }
} -result {1.600 -1.500 1.600}

test worst-1 {the worst of unequal values by size, in both orders, a negative one the larger} -body {
    list [::sampbench::worst {a 1.0 b -2.0}] [::sampbench::worst {b -2.0 a 1.0}] [::sampbench::worst {a 3.0 b -2.0}]
} -result {{b -2.0} {b -2.0} {a 3.0}}

test worst-2 {a value that is not a number fails, and so does an empty set} -body {
    list [catch {::sampbench::worst {a 1.0 b x}} m1] $m1 [catch {::sampbench::worst {}} m2] $m2
} -result {1 {sampler bench: b is 'x', not a number} 1 {sampler bench: no value to pick the worst of}}

# ---- the command ---------------------------------------------------------------

# the exit code and standard error of the bench run with the sign-off variables ENV and arguments ARGS
proc ::samplertest::command {env args} {
    variable root
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $env
    set code 0
    if {[catch {exec tclsh [file join $root benches sampler.tcl] {*}$args 2>@1} out options]} {
        set code [lindex [dict get $options -errorcode] 2]
        # Tcl adds this line of its own where the command exits non-zero.
        regsub {\nchild process exited abnormally$} $out {} out
    }
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    return [list $code $out]
}

test command-1 {a sign-off variable left unset is refused with exit 2 and one line} -body {
    ::samplertest::command {SIGNOFF_VDD 1.8}
} -result {2 {sampler bench: SIGNOFF_HEADER is not set: the sign-off command runs this bench (signoff sim signoff/adc6.toml sampler)}}

test command-2 {an argument is refused with exit 2} -body {
    ::samplertest::command {SIGNOFF_VDD 1.8} -corner tt
} -result {2 {sampler bench: takes no arguments, got '-corner tt'}}

cleanupTests
