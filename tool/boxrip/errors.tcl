# ----------------------------------------------------------------------------
# errors.tcl  how boxrip stops, and its checked file reads
# ----------------------------------------------------------------------------
namespace eval ::boxrip {}

# the user's input is wrong or missing (exit 2)
proc ::boxrip::refuse {message} {
    return -code error -level 1 -errorcode {BOXRIP USAGE} $message
}

# a run could not finish (exit 1)
proc ::boxrip::fail {message} {
    return -code error -level 1 -errorcode {BOXRIP FAIL} $message
}

# the text of the file PATH; a file that cannot be read is refused, naming it as WHAT
proc ::boxrip::text_of {path what} {
    if {![file readable $path]} { ::boxrip::refuse "cannot read $what '$path'" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# The set VAR of the data file PATH (design/params, device and arrival tables), or "" where the file does not
# set it and OPTIONAL is 1. MISSING is the message where PATH cannot be read, WHAT names the data.
# The file is Tcl. It is evaluated in a safe interpreter, so that it cannot reach files or run programs.
proc ::boxrip::data_file {path var missing what {optional 0}} {
    if {![file readable $path]} { ::boxrip::refuse $missing }
    set text [text_of $path $what]
    set interp [interp create -safe]
    set failed [catch {$interp eval $text} err]
    set value ""
    if {!$failed} {
        if {[$interp eval [list info exists $var]]} {
            set failed [catch {$interp eval [list set $var]} value]
            set err $value
        } elseif {!$optional} {
            set failed 1
            set err "it sets no $var"
        }
    }
    interp delete $interp
    if {$failed} { ::boxrip::refuse "$path cannot be read as $what ($err)" }
    return $value
}
