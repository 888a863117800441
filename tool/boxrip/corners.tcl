# ----------------------------------------------------------------------------
# corners.tcl  corners of the locked specification
# ----------------------------------------------------------------------------
namespace eval ::boxrip::corners {
    variable file signoff/adc6.limits.toml
}

# Every [[corner]] table as a dict name -> {process P vdd V temp T res R cap C}, in file order. Inside a
# corner, a line that is not key = value (a quoted string or a number) is an error.
proc ::boxrip::corners::read {root} {
    variable file
    set path [file join $root $file]
    if {![file readable $path]} {
        ::boxrip::refuse "cannot read the corners: $file is missing (the locked specification)"
    }
    set fh [open $path]
    set lines [split [::read $fh] \n]
    close $fh
    set corners [dict create]
    set cur {}
    set incorner 0
    set n 0
    foreach line $lines {
        incr n
        set t [string trim [regsub {#.*$} $line {}]]
        if {$t eq ""} { continue }
        if {[regexp {^\[\[(\w+)\]\]$} $t -> table] || [regexp {^\[(\w+)\]$} $t -> table]} {
            set corners [close_corner $corners $cur $incorner]
            set incorner [expr {$t eq {[[corner]]}}]
            set cur {}
            continue
        }
        if {!$incorner} { continue }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $t -> key value]} {
            dict set cur $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(-?[0-9.eE+-]+)$} $t -> key value] && [string is double -strict $value]} {
            dict set cur $key $value
        } else {
            ::boxrip::refuse "$file line $n: cannot read '$t' in a \[\[corner\]\] table"
        }
    }
    set corners [close_corner $corners $cur $incorner]
    if {[dict size $corners] == 0} { ::boxrip::refuse "$file holds no \[\[corner\]\] table" }
    return $corners
}

# adds corner CUR to CORNERS; res and cap default to nom
proc ::boxrip::corners::close_corner {corners cur incorner} {
    variable file
    if {!$incorner} { return $corners }
    foreach key {name process vdd temp} {
        if {![dict exists $cur $key]} {
            ::boxrip::refuse "$file: a \[\[corner\]\] has no $key"
        }
    }
    set name [dict get $cur name]
    dict unset cur name
    foreach key {res cap} {
        if {![dict exists $cur $key]} { dict set cur $key nom }
    }
    dict set corners $name $cur
    return $corners
}

# dict of corner NAME
proc ::boxrip::corners::get {corners name} {
    if {![dict exists $corners $name]} {
        ::boxrip::refuse "no corner '$name'; corners: [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# the corners named in TEXT, comma-separated, or every corner where TEXT is empty; each must exist, once
proc ::boxrip::corners::chosen {corners text} {
    set want [expr {$text eq "" ? [dict keys $corners] : [split $text ,]}]
    set seen {}
    foreach corner $want {
        get $corners $corner
        if {$corner in $seen} { ::boxrip::refuse "corner '$corner' is named twice in '$text'" }
        lappend seen $corner
    }
    return $want
}
