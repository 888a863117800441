# ----------------------------------------------------------------------------
# options.tcl  a verb's -option value pairs: usage and parsing
# ----------------------------------------------------------------------------
namespace eval ::boxrip::options {}

# the usage text of VERB: HEAD lines, then each of OPTIONS (name, default, description)
proc ::boxrip::options::usage {verb head options} {
    set lines [concat [list "usage: boxrip $verb \[-option value ...\]"] $head]
    foreach {name def what} $options {
        lappend lines [format "  -%-7s %-8s %s" $name [expr {$def eq "" ? "-" : $def}] $what]
    }
    lappend lines "  -h               print this"
    return [join $lines \n]
}

# ARGV over the defaults of OPTIONS, as a dict name -> value; {help 1} where -h is asked for
proc ::boxrip::options::parse {verb options argv} {
    set opts [dict create]
    foreach {name def what} $options { dict set opts $name $def }
    while {[llength $argv]} {
        set argv [lassign $argv opt]
        if {$opt in {-h --help}} { return [dict create help 1] }
        set name [string range $opt 1 end]
        if {[string index $opt 0] ne "-" || ![dict exists $opts $name]} {
            ::boxrip::refuse "$verb: no option '$opt'; type boxrip $verb -h"
        }
        if {![llength $argv]} { ::boxrip::refuse "$verb: $opt needs a value; type boxrip $verb -h" }
        set argv [lassign $argv val]
        dict set opts $name $val
    }
    return $opts
}
