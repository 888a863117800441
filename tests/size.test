# ----------------------------------------------------------------------------
# size.test  refusals of boxrip size domino
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::sizetest {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable launcher [file join $root bin boxrip]
    variable params   [file join $root design params domino.tcl]
}

# {exit lines} of bin/boxrip ARGS, stderr and stdout together
proc ::sizetest::boxrip {args} {
    variable launcher
    set code [catch {exec [info nameofexecutable] $launcher {*}$args << {} 2>@1} out options]
    set status 0
    if {$code} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} { return -code error "could not run boxrip: $out" }
        # exec appends its own note on a non-zero exit
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $status [split [string trimright $out \n] \n]]
}

# the params file's content and time, to see that nothing was written
proc ::sizetest::stamp {} {
    variable params
    set fh [open $params]
    set text [read $fh]
    close $fh
    return [list $text [file mtime $params]]
}

set ::sizetest::before [::sizetest::stamp]

foreach {name args line} {
    option-unknown  {-speed 3}            {boxrip: size: no option '-speed'; type boxrip size domino -h}
    value-missing   {-fs}                 {boxrip: size: -fs needs a value; type boxrip size domino -h}
    number-garbled  {-fs 20M}             {boxrip: size: -fs '20M' is not a positive number; type boxrip size domino -h}
    number-negative {-vdd -1.8}           {boxrip: size: -vdd '-1.8' is not a positive number; type boxrip size domino -h}
    bits-fraction   {-bits 6.5}           {boxrip: size: -bits '6.5' is not a whole number from 1 to 10; type boxrip size domino -h}
    bits-past       {-bits 11}            {boxrip: size: -bits '11' is not a whole number from 1 to 10; type boxrip size domino -h}
    temp-garbled    {-temp hot}           {boxrip: size: -temp 'hot' is not a number; type boxrip size domino -h}
    kit-unknown     {-kit nokit}          {boxrip: no kit 'nokit' on this machine; kits: sky130}
    corner-unknown  {-corner ss_2v0}      {boxrip: no corner 'ss_2v0'; corners: tt, ss, ff, ss_1v62_85c}
    vdd-not-corner  {-corner ss -vdd 1.62} {boxrip: size: corner ss is at 1.8 V, not 1.62 V; type boxrip size domino -h}
    temp-not-corner {-corner tt -temp 85} {boxrip: size: corner tt is at 27 C, not 85 C; type boxrip size domino -h}
    extra-word      {extra}               {boxrip: size: unexpected 'extra'; type boxrip size domino -h}
    delta-garbled   {-delta tt=0.39n}     {boxrip: size: -delta 'tt=0.39n' is not CORNER=SECONDS with 0 < SECONDS < 5e-9; type boxrip size domino -h}
    delta-past      {-delta tt=5e-9}      {boxrip: size: -delta 'tt=5e-9' is not CORNER=SECONDS with 0 < SECONDS < 5e-9; type boxrip size domino -h}
    delta-short     {-delta tt=3.9e-10,ss=4e-10,ff=3e-10} {boxrip: size: -delta has no value for corner ss_1v62_85c; type boxrip size domino -h}
} {
    test size-$name "size domino $args: one line, exit 2" -body {
        ::sizetest::boxrip size domino {*}$args
    } -result [list 2 [list $line]]
}

test size-cell-unknown {a cell the sizer does not know} -body {
    ::sizetest::boxrip size inverter
} -result {2 {{boxrip: size: no cell 'inverter'; type boxrip size domino -h}}}

test size-boot {size boot is not built yet} -body {
    ::sizetest::boxrip size boot
} -result {2 {{boxrip: size boot is not built yet}}}

test size-help {size domino -h prints the options and exits 0} -body {
    lassign [::sizetest::boxrip size domino -h] status lines
    list $status [lindex $lines 0] [llength [lsearch -all -regexp $lines {^  -(bits|fs|vdd|corner|temp|kit|vref) }]]
} -result {0 {usage: boxrip size domino [-option value ...]} 7}

test size-nothing-written {no refused run wrote design/params/domino.tcl} -body {
    expr {[::sizetest::stamp] eq $::sizetest::before}
} -result 1

cleanupTests
namespace delete ::sizetest
