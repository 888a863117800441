# ----------------------------------------------------------------------------
# sampler.tcl  sampler THD, settling and pedestal
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool boxrip load.tcl]

# THD and the LSB, where load.tcl does not list them
foreach file {spectrum boot} {
    if {$file ni $::boxrip::files} { source [file join $root tool boxrip $file.tcl] }
}
unset file

namespace eval ::sampbench {
    # THD record: SAMPLES held values holding CYCLES whole periods of the sine, after WARM periods of it.
    # The sine sits just under Nyquist (31/64 of fs, 9.6875 MHz), where the switch's signal-dependent
    # turn-off and the hold node's full swing between samples distort most. At 64 samples a run costs about
    # 25 CPU-s on the drawn schematic, and 27 bins are left for the coherence check against 11 at 32.
    variable samples 64
    variable cycles  31
    variable warm    4

    # sine on each side, 0.6 Vpp (V)
    variable amplitude 0.3

    # first SAMP rise, after a short hold (s)
    variable t_first 5e-9

    # reads this long before a SAMP edge, and the pedestal's this long after SAMP's fall has ended (s)
    variable t_read  0.2e-9
    variable t_after 1e-9

    # Step control beyond the project's. With KLU the bootstrapped switches took about 40 Newton iterations
    # a time point while tracking a high input: 141 CPU-s for the run against 1.5 s with Sparse, the
    # pedestals equal within 1 uV. At reltol 1e-3 without a largest step the record's other bins rose to
    # -71 dBc, near the coherence limit, and THD moved by 0.5 dB. These settings hold THD within 0.01 dB and
    # each harmonic within 0.2 dB of a run at 20 ps and chgtol 1e-17, at tt and at ss_1v62_85c.
    variable solver  {sparse reltol=1e-4}
    variable largest 100e-12

    # the bench's nodes on the sampler's ports, in their order
    variable nodes {vinp vinn inp inn inra inrb samp sampb shrt vsupply 0}

    # Step periods, ahead of the sine: the level VINP takes at the period's start (VINN mirrored about Vcm)
    # and the figure read in it. Each pedestal is read a period after its level arrived.
    variable steps {
        low  {}
        low  pedestal_low
        high settle_rise
        high pedestal_high
        low  settle_fall
        mid  {}
        mid  pedestal_mid
    }
}

# a variable that the sign-off command sets
proc ::sampbench::env_of {name} { ::boxrip::ngspice::signoff_env $name sampler refuse }

# ---- clock ---------------------------------------------------------------------

# sampling period (s)
proc ::sampbench::period {} {
    return [expr {1.0 / $::boxrip::conversion::fs}]
}

# start of SAMP's rise in period P, where tracking begins (s)
proc ::sampbench::rise {p} {
    variable t_first
    return [expr {$t_first + $p * [period]}]
}

# start of SAMP's fall in period P, where the value is taken (s)
proc ::sampbench::fall {p} {
    return [expr {[rise $p] + [period] / 2.0}]
}

# the period of held value K of the record
proc ::sampbench::record_period {k} {
    variable steps
    variable warm
    return [expr {[llength $steps] / 2 + $warm + $k}]
}

# sine frequency (Hz)
proc ::sampbench::fin {} {
    variable samples
    variable cycles
    return [expr {double($cycles) / $samples * $::boxrip::conversion::fs}]
}

# a time in the deck, to nine digits
proc ::sampbench::t {value} {
    return [format %.9g $value]
}

# ---- the deck ------------------------------------------------------------------

# the levels {low high mid} of VINP about VCM (V): the range's ends and Vcm
proc ::sampbench::levels {vcm} {
    return [concat [::boxrip::boot::range $vcm] $vcm]
}

# piecewise-linear source of the step periods, VINP's where SIDE is p and VINN's (mirrored) where n
proc ::sampbench::step_source {vcm side} {
    variable steps
    set edge $::boxrip::arrival::t_edge
    lassign [levels $vcm] low high mid
    set value [dict create low $low high $high mid $mid]
    set level {}
    foreach {name tag} $steps {
        set v [dict get $value $name]
        lappend level [format %.6g [expr {$side eq "p" ? $v : 2.0 * $vcm - $v}]]
    }
    set pts [list 0 [lindex $level 0]]
    for {set p 1} {$p < [llength $level]} {incr p} {
        if {[lindex $level $p] == [lindex $level $p-1]} { continue }
        lappend pts [t [rise $p]] [lindex $level $p-1] [t [expr {[rise $p] + $edge}]] [lindex $level $p]
    }
    return "pwl([join $pts])"
}

# The measures as {name time node}: each held value of the record (inp_K, inn_K) just before SAMP rises
# again, INP and VINP just before SAMP falls in each settling period (TAG_inp, TAG_vinp), and INP just
# before and after SAMP falls in each pedestal period (TAG_before, TAG_after).
proc ::sampbench::measures {} {
    variable steps
    variable samples
    variable t_read
    variable t_after
    set edge $::boxrip::arrival::t_edge
    set out {}
    set p 0
    foreach {name tag} $steps {
        set before [expr {[fall $p] - $t_read}]
        if {[string match settle_* $tag]} {
            lappend out [list ${tag}_inp $before inp] [list ${tag}_vinp $before vinp]
        } elseif {[string match pedestal_* $tag]} {
            lappend out [list ${tag}_before $before inp] [list ${tag}_after [expr {[fall $p] + $edge + $t_after}] inp]
        }
        incr p
    }
    for {set k 0} {$k < $samples} {incr k} {
        set at [expr {[rise [expr {[record_period $k] + 1}]] - $t_read}]
        lappend out [list inp_$k $at inp] [list inn_$k $at inn]
    }
    return $out
}

# the end of the transient, where the last held value's period ends (s)
proc ::sampbench::stop {} {
    variable samples
    return [rise [record_period $samples]]
}

# The deck: the sampler on the supply node vsupply, SAMP at 50 % duty with SAMPB its complement and SHRT low,
# the step periods, then Vcm with the sine added from the start of the period after them. OXIDE holds the
# control lines of the gate-oxide pairs and SAVED the nodes they read.
proc ::sampbench::deck {header netlist vdd vcm {oxide {}} {saved {}}} {
    variable steps
    variable amplitude
    variable t_first
    variable solver
    variable largest
    set edge $::boxrip::arrival::t_edge
    set half [expr {[period] / 2.0}]
    set t_sine [rise [expr {[llength $steps] / 2}]]
    set clock "[t $t_first] [t $edge] [t $edge] [t [expr {$half - $edge}]] [t [period]]"
    set fin [format %.10g [fin]]
    set lines [list "* sampler: THD, settling and pedestal" ".include $header" ".include $netlist" "" \
        "* clocks: SAMP high tracks" \
        "Vdd    vsupply 0 $vdd" \
        "Vsamp  samp    0 pulse(0 $vdd $clock)" \
        "Vsampb sampb   0 pulse($vdd 0 $clock)" \
        "Vshrt  shrt    0 0" "" \
        "* inputs: the steps, then the sine about Vcm" \
        "Vpstep vps     0 [step_source $vcm p]" \
        "Vpsine vinp    vps sin(0 $amplitude $fin [t $t_sine])" \
        "Vnstep vns     0 [step_source $vcm n]" \
        "Vnsine vinn    vns sin(0 -$amplitude $fin [t $t_sine])" "" \
        "Xs     vinp vinn inp inn inra inrb samp sampb shrt vsupply 0 sampler" "" \
        ".control" {*}[::boxrip::ngspice::control] {*}[lmap option $solver {string cat "option " $option}] \
        "save v(inp) v(inn) v(vinp) [join [lmap n $saved {string cat v( $n )}]]" [::boxrip::ngspice::tran 10e-12 [stop] $largest]]
    foreach m [measures] {
        lassign $m name at node
        lappend lines "meas tran $name find v($node) at=[t $at]"
    }
    lappend lines {*}$oxide
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# ---- gate oxide ----------------------------------------------------------------

# The gate-oxide pairs of every MOSFET of the sampler netlist at PATH (see ::boxrip::boot::oxide_pairs)
proc ::sampbench::oxide_pairs {path} {
    variable nodes
    if {![file readable $path]} { ::boxrip::fail "sampler bench: cannot read the netlist '$path'" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return [::boxrip::boot::oxide_pairs [::boxrip::boot::fets $text sampler xs $nodes]]
}

# every node that PAIRS read, but ground
proc ::sampbench::oxide_nodes {pairs} {
    set out {}
    foreach p $pairs {
        foreach n [lrange $p 3 4] { if {$n ne "0" && $n ni $out} { lappend out $n } }
    }
    return $out
}

# The lines of the largest gate-oxide voltage of FIGURES over PAIRS, in volts, and the pair that holds it
proc ::sampbench::oxide_report {figures pairs} {
    lassign [::boxrip::boot::oxide $figures $pairs] name value
    return [list [format "oxide_v = %.4f" $value] "largest gate oxide: [::boxrip::boot::describe $pairs $name]"]
}

# ---- the figures ---------------------------------------------------------------

# VALUE in FMT, without the sign of a value that rounds to zero
proc ::sampbench::signed {fmt value} {
    set text [format $fmt $value]
    if {[string trimleft $text -] eq [format $fmt 0.0]} { return [format $fmt 0.0] }
    return $text
}

# every figure that the run must print, name -> value; a missing, repeated or garbled one fails
proc ::sampbench::figures {text} {
    return [::boxrip::ngspice::figures $text [lmap m [measures] {lindex $m 0}]]
}

# {name value} of the value of VALUES (name -> number) largest in size, the first of equals
proc ::sampbench::worst {values} {
    set pick {}
    dict for {name v} $values {
        if {![string is double -strict $v]} { ::boxrip::fail "sampler bench: $name is '$v', not a number" }
        if {$pick eq "" || abs($v) > abs([lindex $pick 1])} { set pick [list $name $v] }
    }
    if {$pick eq ""} { ::boxrip::fail "sampler bench: no value to pick the worst of" }
    return $pick
}

# an error of ERROR volts in LSBs of LSB volts
proc ::sampbench::in_lsb {error lsb} {
    if {![string is double -strict $lsb] || $lsb <= 0} { ::boxrip::fail "sampler bench: the LSB '$lsb' is not a positive number" }
    return [expr {abs($error) / $lsb}]
}

# lines of the THD of RECORD as NAME and each harmonic's level as PREFIXhK_dbc, with the largest other
# bin as PREFIXspur_dbc
proc ::sampbench::thd_lines {record name prefix} {
    variable samples
    variable cycles
    set r [::boxrip::spectrum::thd $record $samples $cycles]
    set out [list [format "%s = %.2f" $name [dict get $r thd_db]]]
    dict for {k h} [dict get $r harmonics] {
        lappend out [format "%sh%d_dbc = %.2f" $prefix $k [dict get $h dbc]]
    }
    lappend out [format "%sspur_dbc = %.2f" $prefix [dict get $r other dbc]]
    return [list $out [dict get $r fundamental]]
}

# The report of FIGURES (name -> value) against LSB volts: THD of INP and of INP - INN, the settling error
# of each step and the worse in mV and LSBs, and the pedestal of each level and the largest in size (mV)
proc ::sampbench::report {figures lsb} {
    variable samples
    variable steps
    set inp {}
    set diff {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend inp [dict get $figures inp_$k]
        lappend diff [expr {[dict get $figures inp_$k] - [dict get $figures inn_$k]}]
    }
    lassign [thd_lines $inp thd_db ""] out a1
    lappend out [format "amplitude_mv = %.2f" [expr {$a1 * 1e3}]]
    lassign [thd_lines $diff thd_diff_db diff_] lines
    lappend out {*}$lines

    # settling and pedestal
    set settle [dict create]
    set pedestal [dict create]
    foreach {name tag} $steps {
        if {[string match settle_* $tag]} {
            dict set settle $tag [expr {([dict get $figures ${tag}_inp] - [dict get $figures ${tag}_vinp]) * 1e3}]
        } elseif {[string match pedestal_* $tag]} {
            dict set pedestal $tag [expr {([dict get $figures ${tag}_after] - [dict get $figures ${tag}_before]) * 1e3}]
        }
    }
    dict for {tag v} $settle { lappend out "${tag}_mv = [signed %.4f $v]" }
    set error [lindex [worst $settle] 1]
    lappend out [format "settle_mv = %.4f" [expr {abs($error)}]] [format "settle_lsb = %.4f" [in_lsb [expr {$error * 1e-3}] $lsb]] \
        [format "lsb_mv = %.3f" [expr {$lsb * 1e3}]]
    dict for {tag v} $pedestal { lappend out "${tag}_mv = [signed %.3f $v]" }
    lappend out [format "pedestal_mv = %.3f" [expr {abs([lindex [worst $pedestal] 1])}]]
    return [join $out \n]
}

# ---- the bench -----------------------------------------------------------------

# The settling error is counted in the smallest LSB of the corners, as the code model forms it, so that
# every corner is held to the same volts.
proc ::sampbench::run {root argv} {
    variable samples
    variable cycles
    if {[llength $argv]} { ::boxrip::refuse "takes no arguments, got '[join $argv]'" }
    set vdd [env_of SIGNOFF_VDD]
    set header [env_of SIGNOFF_HEADER]
    set netlist [env_of SIGNOFF_NETLIST]
    set dir [env_of SIGNOFF_DIR]
    set vcm [dict get [::boxrip::params::read $root domino code] vcm]
    set corners [dict keys [::boxrip::corners::read $root]]
    set lsb [lindex [::boxrip::boot::smallest [::boxrip::boot::lsbs $root sky130 $corners]] 1]
    set pairs [oxide_pairs $netlist]
    set oxide [::boxrip::boot::oxide_lines $pairs]
    set text [::boxrip::ngspice::run $dir sampler [deck $header $netlist $vdd $vcm $oxide [oxide_nodes $pairs]]]
    puts "vcm = $vcm"
    puts [format "fin_mhz = %.6g" [expr {[fin] / 1e6}]]
    puts "samples = $samples"
    puts "cycles = $cycles"
    puts [report [figures $text] $lsb]
    puts [join [oxide_report [::boxrip::ngspice::figures $text [lmap p $pairs {lindex $p 0}]] $pairs] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sampbench::run $root $argv} err options]} {
        puts stderr "sampler bench: $err"
        exit [expr {[dict get $options -errorcode] eq {BOXRIP USAGE} ? 2 : 1}]
    }
}
