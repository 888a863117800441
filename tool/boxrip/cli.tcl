# tool/boxrip/cli.tcl: boxrip's command line: the verbs, the usage text, and dispatch.
# bin/boxrip sources this file and calls ::boxrip::cli::dispatch, whose result is the exit code:
#   0  usage printed (boxrip -h, boxrip help, no arguments)
#   2  a verb that is not built yet, an unknown verb or option, a bad value: one line on stderr, nothing written
#   1  a run that could not finish (one line on stderr), or an error inside boxrip itself (its trace too)

namespace eval ::boxrip::cli {
    # verb, its arguments as typed, what it does: one row a verb, in the order the usage lists them
    variable verbs {
        size    {domino|boot}                  {picks device sizes from a specification by hand equations; writes design/params/NAME.tcl}
        char    {[-kit sky130] [-corner tt,...]}   {writes per-corner device tables models/sky130/CORNER.tcl from ngspice runs}
        bench   {NAME -corner tt,ss,ff}        {renders and runs a bench}
        mc      {-bench NAME -n 30 -seed 11}   {runs a bench over fixed-seed mismatch samples}
        signoff {[-extracted]}                 {execs signoff run signoff/adc6.toml (without -extracted: --only drc,lvs,pex)}
    }
    # verbs whose code is not written yet; each answers with one line on stderr and exit 2
    variable unbuilt {bench mc signoff}
    # the verbs that are built: the files they need, from tool/boxrip
    variable built {
        size {errors kit corners params devices geometry ngspice char domino size}
        char {errors kit corners params ngspice char}
    }
    # the repository: two folders above this file's
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# usage: the text boxrip -h prints
proc ::boxrip::cli::usage {} {
    variable verbs
    variable unbuilt
    set lines [list \
        "usage: boxrip VERB \[ARGUMENTS\]" \
        "sizing of SKY130 1.8 V devices (nfet_01v8, pfet_01v8, cap_mim_m3_1); boxrip -h prints this" \
        ""]
    foreach {verb arguments what} $verbs {
        lappend lines [format "  %-30s %s" [string trim "$verb $arguments"] $what]
    }
    lappend lines "" "not built yet: [join $unbuilt {, }] (each says so and exits 2)"
    return [join $lines \n]
}

# refuse: stop with a message for the user (printed as 'boxrip: MESSAGE', exit 2)
proc ::boxrip::cli::refuse {message} {
    return -code error -errorcode {BOXRIP USAGE} $message
}

# unbuilt: the answer of a verb whose code is not written yet
proc ::boxrip::cli::unbuilt {verb arguments} {
    refuse "$verb is not built yet"
}

# route: runs one verb; refuses an unknown one
proc ::boxrip::cli::route {verb arguments} {
    variable verbs
    variable unbuilt
    if {[string match -* $verb]} {
        refuse "no option '$verb'; type boxrip -h"
    }
    if {$verb ni [lmap {name arguments_typed what} $verbs {set name}]} {
        refuse "no verb '$verb'; type boxrip -h"
    }
    if {$verb in $unbuilt} {
        unbuilt $verb $arguments
    }
    variable built
    variable root
    foreach f [dict get $built $verb] { source [file join $root tool boxrip $f.tcl] }
    return [::boxrip::${verb}::main $root $arguments]
}

# dispatch: the whole command line; returns the exit code
proc ::boxrip::cli::dispatch {argv} {
    set arguments [lassign $argv verb]
    if {[llength $argv] == 0 || $verb in {-h --help help}} {
        puts stdout [usage]
        return 0
    }
    try {
        set code [route $verb $arguments]
    } trap {BOXRIP USAGE} {message} {
        puts stderr "boxrip: $message"
        return 2
    } trap {BOXRIP FAIL} {message} {
        puts stderr "boxrip: $message"
        return 1
    } on error {message options} {
        puts stderr [dict get $options -errorinfo]
        puts stderr "boxrip: internal error: $message"
        return 1
    }
    return $code
}
