# benches/delay.tcl: the delay bench, run by the sign-off command once a corner (a command bench).
#   signoff sets SIGNOFF_HEADER (models, temperature, .param vdd), SIGNOFF_NETLIST (the cells under test) and
#   SIGNOFF_DIR (this run's folder), SIGNOFF_CORNER. The deck is benches/delay.spice; the prediction is
#   tool/boxrip/domino.tcl, sourced now, at design/params/domino.tcl's sizes and models/sky130/CORNER.tcl.
# Prints every figure as 'name = value'; exits 1 when the simulation or the prediction cannot finish.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {errors kit corners params devices geometry ngspice char domino size delaybench} {
    source [file join $root tool boxrip $f.tcl]
}

proc env_of {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        ::boxrip::fail "$name is not set: the sign-off command runs this bench (signoff sim signoff/adc6.toml delay)"
    }
    return $::env($name)
}

proc run_bench {root} {
    set dir [env_of SIGNOFF_DIR]
    set corner [env_of SIGNOFF_CORNER]
    set fh [open [file join $root benches delay.spice]]
    set body [read $fh]
    close $fh
    set vins [::boxrip::delaybench::vin_points $body]
    set deck [join [list "* delay bench at $corner (benches/delay.tcl)" ".include [env_of SIGNOFF_HEADER]" \
        ".include [env_of SIGNOFF_NETLIST]" $body] \n]
    set text [::boxrip::ngspice::run $dir delay $deck]
    set fig [::boxrip::delaybench::figures $text [concat $::boxrip::delaybench::names frz_fired]]
    set pred [::boxrip::delaybench::predict $root sky130 $corner $vins]
    puts [::boxrip::delaybench::report $vins $pred $fig]
    puts "frz_fired = [dict get $fig frz_fired]"
}

if {[catch {run_bench $root} err]} {
    puts stderr "delay bench: $err"
    exit 1
}
