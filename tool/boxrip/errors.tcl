# tool/boxrip/errors.tcl: the two ways boxrip stops. Both print one line 'boxrip: MESSAGE' (cli.tcl).
#   refuse  the user's input is wrong (unknown option, missing value, bad number, unknown kit or corner): exit 2
#   fail    a run could not finish (ngspice failed, a table is missing or garbled): exit 1
namespace eval ::boxrip {}

proc ::boxrip::refuse {message} {
    return -code error -level 1 -errorcode {BOXRIP USAGE} $message
}

proc ::boxrip::fail {message} {
    return -code error -level 1 -errorcode {BOXRIP FAIL} $message
}
