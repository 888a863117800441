# ----------------------------------------------------------------------------
# cli.tcl  command line of boxrip
# ----------------------------------------------------------------------------
namespace eval ::boxrip::cli {
    # verb, arguments, description, in usage order
    variable verbs {
        size    {domino|boot}                    {picks device sizes from a specification by hand equations; writes design/params/NAME.tcl}
        char    {[-corner tt,...]}               {writes per-corner device tables models/sky130/CORNER.tcl from ngspice runs}
        arrival {[-corner tt,...] [-jobs N]}     {writes chain63 arrival tables models/sky130/arrival/CORNER.tcl from ngspice runs}
        code    {[-scheme H] [-m M] [-vcm V]}    {code transfer from the arrival tables: DNL, INL, missing codes, ends}
        bench   {NAME -corner tt,ss,ff}          {renders and runs a bench}
        mc      {-bench NAME -n 30 -seed 11}     {runs a bench over fixed-seed mismatch samples}
        signoff {[-extracted]}                   {execs signoff run signoff/adc6.toml (without -extracted: --only drc,lvs,pex)}
    }

    variable unbuilt {bench mc signoff}

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join [file dirname [file normalize [info script]]] load.tcl]

proc ::boxrip::cli::usage {} {
    variable verbs
    variable unbuilt
    set lines [list \
        "usage: boxrip VERB \[ARGUMENTS\]" \
        "sizing of SKY130 1.8 V devices (nfet_01v8, pfet_01v8, cap_mim_m3_1); boxrip -h prints this" \
        ""]
    foreach {verb arguments what} $verbs {
        lappend lines [format "  %-35s %s" [string trim "$verb $arguments"] $what]
    }
    lappend lines "" "not built yet: [join $unbuilt {, }] (each says so and exits 2)" "" \
        "exit codes" \
        "  0  done, or this text printed" \
        "  1  a run that could not finish, or an error inside boxrip (with its trace)" \
        "  2  a verb not built yet, an unknown verb or option, a bad value, or an input file that is missing" \
        "     or cannot be read (nothing written)"
    return [join $lines \n]
}

# runs one verb and returns its exit code
proc ::boxrip::cli::route {verb arguments} {
    variable verbs
    variable unbuilt
    if {[string match -* $verb]} {
        ::boxrip::refuse "no option '$verb'; type boxrip -h"
    }
    if {$verb ni [lmap {name arguments_typed what} $verbs {set name}]} {
        ::boxrip::refuse "no verb '$verb'; type boxrip -h"
    }
    if {$verb in $unbuilt} {
        ::boxrip::refuse "$verb is not built yet"
    }
    variable root
    return [::boxrip::${verb}::main $root $arguments]
}

# runs the command line and returns the exit code the usage lists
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
