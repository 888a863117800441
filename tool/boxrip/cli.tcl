# tool/boxrip/cli.tcl: boxrip's command line: the verbs, the usage text, and dispatch.
# bin/boxrip sources this file and calls ::boxrip::cli::dispatch, whose result is the exit code:
#   0  usage printed (boxrip -h, boxrip help, no arguments)
#   2  a verb that is not built yet, an unknown verb or option: one line on stderr, nothing written
#   1  an error inside boxrip itself (its trace goes to stderr)

namespace eval ::boxrip::cli {
    # verb, its arguments as typed, what it does: one row a verb, in the order the usage lists them
    variable verbs {
        size    {domino|boot}                  {picks device sizes from a specification by hand equations; writes design/params/NAME.tcl}
        char    {}                             {writes per-corner device tables models/sky130/CORNER.tcl from ngspice runs}
        bench   {NAME -corner tt,ss,ff}        {renders and runs a bench}
        mc      {-bench NAME -n 30 -seed 11}   {runs a bench over fixed-seed mismatch samples}
        signoff {[-extracted]}                 {execs signoff run signoff/adc6.toml (without -extracted: --only drc,lvs,pex)}
    }
    # verbs whose code is not written yet; each answers with one line on stderr and exit 2
    variable unbuilt {size char bench mc signoff}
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
    refuse "$verb has no code; type boxrip -h"
}

# dispatch: the whole command line; returns the exit code
proc ::boxrip::cli::dispatch {argv} {
    set arguments [lassign $argv verb]
    if {[llength $argv] == 0 || $verb in {-h --help help}} {
        puts stdout [usage]
        return 0
    }
    try {
        route $verb $arguments
    } trap {BOXRIP USAGE} {message} {
        puts stderr "boxrip: $message"
        return 2
    } on error {message options} {
        puts stderr [dict get $options -errorinfo]
        puts stderr "boxrip: internal error: $message"
        return 1
    }
    return 0
}
