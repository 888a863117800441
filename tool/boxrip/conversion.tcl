# ----------------------------------------------------------------------------
# conversion.tcl  resolution and clock of one adc6 conversion
# ----------------------------------------------------------------------------
namespace eval ::boxrip::conversion {
    # resolution and sample rate (Hz) at 50 % duty
    variable bits     6
    variable fs       20e6

    # EVAL, the chains' start edge, after CLK falls (s)
    variable eval_gap 0.5e-9

    # PRE, the pre-discharge pulse, from and to these times after CLK rises (s)
    variable pre      {1e-9 4e-9}
}

# cells of a signal chain, 2^bits - 1, which is also the highest code
proc ::boxrip::conversion::cells {} {
    variable bits
    return [expr {(1 << $bits) - 1}]
}

# CLK's half period (s): reset and sampling while CLK is high, evaluation while it is low
proc ::boxrip::conversion::half_period {} {
    variable fs
    return [expr {1.0 / (2.0 * $fs)}]
}

# CLK rising after the start edge (s), where the chains freeze at the latest, rounded to a femtosecond
proc ::boxrip::conversion::clk_rise {} {
    variable eval_gap
    return [expr {double([format %.6e [expr {[half_period] - $eval_gap}]])}]
}

# the rest of reset after PRE (s), in which the diode presets every cell's Mp gate, rounded to a femtosecond
proc ::boxrip::conversion::preset_time {} {
    variable pre
    return [expr {double([format %.6e [expr {[half_period] - [lindex $pre 1]}]])}]
}

# Refuses a resolution BITS or a sample rate FS that the arrival tables and the code model do not hold. The
# tables were made with CLK high for the half period of fs, and the chains have 2^bits - 1 cells.
proc ::boxrip::conversion::check {verb want_bits want_fs} {
    variable bits
    variable fs
    set word [lindex $verb 0]
    if {$want_bits != $bits} {
        ::boxrip::refuse "$word: -bits $want_bits: the chains, the arrival tables and the code model hold $bits bits only; type boxrip $verb -h"
    }
    set half [expr {1.0 / (2.0 * $want_fs)}]
    if {abs($half - [half_period]) > 1e-15} {
        ::boxrip::refuse [format "%s: -fs %s gives a %.6g ns evaluation window; the arrival tables were made for %.6g ns (%g MS/s) only; type boxrip %s -h" \
            $word $want_fs [expr {$half * 1e9}] [expr {[half_period] * 1e9}] [expr {$fs / 1e6}] $verb]
    }
}
