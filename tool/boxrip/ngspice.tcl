# ----------------------------------------------------------------------------
# ngspice.tcl  ngspice runs: settings, step control, batches
# ----------------------------------------------------------------------------
namespace eval ::boxrip::ngspice {
    # Every run starts in the compatibility mode that the sign-off command's runs set: it expands the kit's
    # subcircuits and parameters about 29 times faster, with the same results.
    variable spiceinit {
        set num_threads=1
        set ngbehavior=hsa
    }

    # Step control of every transient: the step set by truncation error with a tight charge tolerance, and
    # no largest step of its own in the chain benches. It held frozen counts and arrivals within 0.34 % of a
    # 5 ps run on two chains and the replica, where a fixed 50 ps step moved arrivals by up to 2.6 % and a
    # count by one.
    variable options {klu chgtol=3e-17}
}

# the control lines that open every transient's .control block
proc ::boxrip::ngspice::control {} {
    variable options
    return [concat [list "set num_threads=1"] [lmap option $options {string cat "option " $option}]]
}

# a transient to STOP with first step STEP and largest step LARGEST (default STOP, none of its own); each is
# seconds or an ngspice value (10p)
proc ::boxrip::ngspice::tran {step stop {largest ""}} {
    if {$largest eq ""} { set largest $stop }
    set values [lmap v [list $step $stop $largest] {expr {[string is double -strict $v] ? [format %.6g $v] : $v}}]
    return "tran [lindex $values 0] [lindex $values 1] 0 [lindex $values 2]"
}

# BODY, a deck whose .control block opens with one line 'tran STEP STOP' or 'tran STEP STOP 0 LARGEST', with
# that line replaced by the control lines and a step-controlled transient, whose largest step is the deck's
# LARGEST where it gives one and none otherwise. A body without exactly one such line fails.
proc ::boxrip::ngspice::stepped {body what} {
    set opening {^\.control[ \t]*\ntran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+0[ \t]+(\S+))?[ \t]*$}
    set found [regexp -all -line {^tran[ \t]} $body]
    if {$found != 1 || ![regexp -line $opening $body -> step stop largest]} {
        ::boxrip::fail "$what: its .control block must open with one line 'tran STEP STOP' or 'tran STEP STOP 0 LARGEST' ($found tran lines)"
    }
    set lines [concat [list .control] [control] [list [tran $step $stop $largest]]]
    return [regsub -line $opening $body [string map {& \\& \\ \\\\} [join $lines \n]]]
}

# the value of NAME, a variable that the sign-off command sets for bench BENCH; unset or empty fails through
# HOW (fail, or refuse for a bench that counts it as bad input)
proc ::boxrip::ngspice::signoff_env {name bench {how fail}} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        ::boxrip::$how "$name is not set: the sign-off command runs this bench (signoff sim signoff/adc6.toml $bench)"
    }
    return $::env($name)
}

# The leaf deck benches/BENCH.spice of the project ROOT run by the sign-off command: the kit's header and the
# extracted netlist that it sets included, the transient step-controlled. Returns ngspice's log.
proc ::boxrip::ngspice::leaf_bench {root bench} {
    set file benches/$bench.spice
    set body [::boxrip::text_of [file join $root $file] "the $bench deck"]
    set deck [join [list "* $bench bench at [signoff_env SIGNOFF_CORNER $bench] (benches/$bench.tcl)" \
        ".include [signoff_env SIGNOFF_HEADER $bench]" ".include [signoff_env SIGNOFF_NETLIST $bench]" \
        [stepped $body $file]] \n]
    return [run [signoff_env SIGNOFF_DIR $bench] $bench $deck]
}

# figures NAMES from lines 'name = number' of ngspice's output TEXT, each there once
proc ::boxrip::ngspice::figures {text names} {
    set out [dict create]
    foreach name $names {
        set hits [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $text]
        if {[llength $hits] == 0} { ::boxrip::fail "the simulation printed no $name" }
        if {[llength $hits] > 2} { ::boxrip::fail "the simulation printed $name more than once" }
        set v [lindex $hits 1]
        if {![string is double -strict $v]} { ::boxrip::fail "the simulation printed $name = '$v', not a number" }
        dict set out $name $v
    }
    return $out
}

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
    variable spiceinit
    foreach r $runs {
        lassign $r dir name deck
        file mkdir $dir
        set dir [file normalize $dir]
        set fh [open [file join $dir $name.sp] w]
        puts $fh $deck
        close $fh
        set fh [open [file join $dir .spiceinit] w]
        puts $fh [join [lmap line [split [string trim $spiceinit] \n] {string trim $line}] \n]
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
            # it prints ngspice's exit status, which is 128 plus the signal where ngspice was killed. Standard
            # error goes to its own file: written into the log, the models' warnings split printed figures.
            set chan [open "|sh -c [list "cd '$dir' && ngspice -b '$name.sp' < /dev/null > '$name.log' 2> '$name.err'; echo \"ended \$?\""]" r]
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
        set err [file rootname $log].err
        set missing [lmap f [list $log $err] {expr {[file readable $f] ? [continue] : [file tail $f]}}]
        if {[llength $missing]} {
            lappend stopped "the run in [file dirname $log] wrote no [lindex $missing 0]"
            lappend out ""
            continue
        }
        lassign [lmap f [list $log $err] {set fh [open $f]; set t [read $fh]; close $fh; set t}] text said
        set stop {^.*(could not find a valid modelname|Error on line|[Ii]ncomplete or empty netlist|Simulation interrupted).*$}
        if {[regexp -line $stop $text line]} {
            lappend stopped "[string trim $line] (see $log)"
        } elseif {[regexp -line $stop $said line]} {
            lappend stopped "[string trim $line] (see $err)"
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
