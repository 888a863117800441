# ----------------------------------------------------------------------------
# errors.tcl  how boxrip stops, and a checked file read
# ----------------------------------------------------------------------------
namespace eval ::boxrip {}

# the user's input is wrong (exit 2)
proc ::boxrip::refuse {message} {
    return -code error -level 1 -errorcode {BOXRIP USAGE} $message
}

# a run could not finish (exit 1)
proc ::boxrip::fail {message} {
    return -code error -level 1 -errorcode {BOXRIP FAIL} $message
}

# the text of the file PATH; a file that cannot be read fails, naming it as WHAT
proc ::boxrip::text_of {path what} {
    if {![file readable $path]} { ::boxrip::fail "cannot read $what '$path'" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}
