# ----------------------------------------------------------------------------
# bootsw_r.tcl  Magic generator of the replica's sampling switch
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] bootsw.tcl]

namespace eval bootsw_r {}

# bootsw's drawing at the replica's sizes, which build.tcl reads from design/params/boot.tcl's set replica
proc bootsw_r::draw {args} {
    return [bootsw::draw {*}$args]
}
