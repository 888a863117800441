# ----------------------------------------------------------------------------
# replica.tcl  Magic generator of the replica chain
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] chain63.tcl]

namespace eval replica {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The replica in its own cell from the saved leaf LEAF: M signal cells, the last one the stop cell, so
# that STOP is the OUT of cell M as in chain63, and no tap is a port.
proc replica::tiled {leaf} {
    variable root
    set m [dict get [::boxrip::params::read $root domino code] m]
    load replica -silent
    return [chain::tile $m $m "" $leaf]
}

proc replica::draw {args} {
    # The leaf is drawn first, in this session, so that its size, shapes and port boxes are known.
    return [tiled [domino_cell::leaf {*}$args]]
}
