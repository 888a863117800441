# ----------------------------------------------------------------------------
# ngspice.tcl  one ngspice batch run
# ----------------------------------------------------------------------------
namespace eval ::boxrip::ngspice {}

# Runs DECK as DIR/NAME.sp and returns the text of DIR/NAME.log. A run that finishes but leaves a figure
# out is not caught here. It fails later, where the figure is read.
proc ::boxrip::ngspice::run {dir name deck} {
    return [lindex [batch [list [list $dir $name $deck]] 1] 0]
}

# Runs every {DIR NAME DECK} of RUNS, at most JOBS at a time, each in its own folder, and returns their logs
# in the order given. Any run that was killed or stopped fails the whole batch, after every run has ended.
proc ::boxrip::ngspice::batch {runs jobs {progress {}}} {
    variable done
    variable status
    set pending {}
    set i 0
    foreach r $runs {
        lassign $r dir name deck
        file mkdir $dir
        set dir [file normalize $dir]
        set fh [open [file join $dir $name.sp] w]
        puts $fh $deck
        close $fh
        lappend pending [list $i $dir $name]
        incr i
    }
    set total [llength $pending]
    set done 0
    array unset status
    set started 0
    set logs [dict create]
    while {$done < $total} {
        while {$started - $done < $jobs && [llength $pending]} {
            set pending [lassign $pending job]
            lassign $job k dir name
            set log [file join $dir $name.log]
            # The shell stays between Tcl and ngspice, so that the pipe ends only when ngspice has ended, and
            # it prints ngspice's exit status, which is 128 plus the signal where ngspice was killed.
            set chan [open "|sh -c [list "cd '$dir' && ngspice -b '$name.sp' < /dev/null > '$name.log' 2>&1; echo \"ended \$?\""]" r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list ::boxrip::ngspice::ended $chan $k]
            dict set logs $k $log
            incr started
        }
        vwait ::boxrip::ngspice::done
        if {$progress ne ""} { {*}$progress $done $total }
    }
    set out {}
    set stopped {}
    for {set k 0} {$k < $total} {incr k} {
        set log [dict get $logs $k]
        set code [expr {[info exists status($k)] ? $status($k) : "unknown"}]
        if {![string is integer -strict $code] || $code > 128} {
            set signal [expr {[string is integer -strict $code] ? " by signal [expr {$code - 128}]" : ""}]
            lappend stopped "the run in [file dirname $log] was killed$signal (by the system for memory, or from outside)"
            lappend out ""
            continue
        }
        if {![file readable $log]} {
            lappend stopped "the run in [file dirname $log] wrote no log"
            lappend out ""
            continue
        }
        set fh [open $log]
        set text [read $fh]
        close $fh
        if {[regexp -line {^.*(could not find a valid modelname|Error on line|[Ii]ncomplete or empty netlist|Simulation interrupted).*$} $text line]} {
            lappend stopped "[string trim $line] (see $log)"
        } elseif {$code != 0} {
            lappend stopped "the run in [file dirname $log] ended with status $code (see $log)"
        }
        lappend out $text
    }
    if {[llength $stopped]} {
        ::boxrip::fail "ngspice stopped in [llength $stopped] of $total runs: [lindex $stopped 0]"
    }
    return $out
}

# reads a run's pipe; at its end, records the exit status that the shell printed for run K
proc ::boxrip::ngspice::ended {chan k} {
    variable done
    variable status
    variable said
    append said($k) [read $chan]
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    catch {close $chan}
    set status($k) [expr {[regexp {ended (\d+)} $said($k) -> code] ? $code : "unknown"}]
    unset said($k)
    incr done
}
