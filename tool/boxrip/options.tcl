# ----------------------------------------------------------------------------
# options.tcl  a verb's -option value pairs: usage and parsing
# ----------------------------------------------------------------------------
namespace eval ::boxrip::options {
    # what each kind of value must be, as the refusal words it
    variable kinds {
        text     {}
        number   {a number}
        positive {a positive number}
        whole    {a whole number}
        count    {a whole number from 1}
        bit      {0 or 1}
    }
}

# The usage text of VERB: HEAD lines, then each of OPTIONS (name, default, kind, description) with its
# default as written, then TAIL lines.
proc ::boxrip::options::usage {verb head options {tail {}}} {
    set lines [concat [list "usage: boxrip $verb \[-option value ...\]"] $head]
    foreach {name def kind what} $options {
        # The default is printed as written: an expr would print 20e6 as 20000000.0.
        if {$def eq ""} { set def - }
        lappend lines [format "  -%-8s %-8s %s" $name $def $what]
    }
    lappend lines "  -h                 print this"
    if {[llength $tail]} { lappend lines "" {*}$tail }
    return [join $lines \n]
}

# 1 where VALUE is of KIND
proc ::boxrip::options::is {kind value} {
    switch -- $kind {
        text     { return 1 }
        number   { return [string is double -strict $value] }
        positive { return [expr {[string is double -strict $value] && $value > 0}] }
        whole    { return [expr {[string is integer -strict $value] && $value >= 0}] }
        count    { return [expr {[string is integer -strict $value] && $value >= 1}] }
        bit      { return [expr {$value in {0 1}}] }
    }
    error "no option kind '$kind'"
}

# refuses VALUE of option NAME of VERB, which is not WHAT
proc ::boxrip::options::bad {verb name value what} {
    ::boxrip::refuse "[lindex $verb 0]: -$name '$value' is not $what; type boxrip $verb -h"
}

# ARGV over the defaults of OPTIONS, as a dict name -> value, each value checked against its kind (an empty
# default stays empty until given); {help 1} where -h is asked for
proc ::boxrip::options::parse {verb options argv} {
    variable kinds
    set word [lindex $verb 0]
    set opts [dict create]
    set kind [dict create]
    foreach {name def k what} $options {
        dict set opts $name $def
        dict set kind $name $k
    }
    while {[llength $argv]} {
        set argv [lassign $argv opt]
        if {$opt in {-h --help}} { return [dict create help 1] }
        if {[string index $opt 0] ne "-"} { ::boxrip::refuse "$word: unexpected '$opt'; type boxrip $verb -h" }
        set name [string range $opt 1 end]
        if {![dict exists $opts $name]} { ::boxrip::refuse "$word: no option '$opt'; type boxrip $verb -h" }
        if {![llength $argv]} { ::boxrip::refuse "$word: $opt needs a value; type boxrip $verb -h" }
        set argv [lassign $argv val]
        set k [dict get $kind $name]
        if {![is $k $val]} { bad $verb $name $val [dict get $kinds $k] }
        dict set opts $name $val
    }
    return $opts
}

# LO:HI:STEP of option NAME as a list of values from LO to HI, with HI at least LO and STEP above 0
proc ::boxrip::options::sweep {verb name text {digits %.4f}} {
    set parts [split $text :]
    if {[llength $parts] != 3 || ![string is double -strict [lindex $parts 0]] ||
        ![string is double -strict [lindex $parts 1]] || ![string is double -strict [lindex $parts 2]]} {
        bad $verb $name $text "LO:HI:STEP"
    }
    lassign $parts lo hi step
    if {$step <= 0 || $hi < $lo} { bad $verb $name $text "LO:HI:STEP with HI at least LO and STEP above 0" }
    set out {}
    for {set i 0} {$lo + $i * $step <= $hi + 1e-9} {incr i} { lappend out [format $digits [expr {$lo + $i * $step}]] }
    return $out
}
