# ----------------------------------------------------------------------------
# errors.tcl  the two ways boxrip stops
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
