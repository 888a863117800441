# ----------------------------------------------------------------------------
# inputs.test  bad input: one line on stderr, exit 2
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::inputstest {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable launcher [file join $root bin boxrip]
    variable tables   [file join $root models sky130 arrival]
}

# {exit stderr stdout} of bin/boxrip ARGS run from the launcher LAUNCHER (default: this tree's)
proc ::inputstest::run {args} {
    variable launcher
    set use $launcher
    if {[lindex $args 0] eq "-launcher"} { set args [lassign $args - use] }
    lassign [chan pipe] out_read out_write
    lassign [chan pipe] err_read err_write
    set code [catch {exec [info nameofexecutable] $use {*}$args << {} >@ $out_write 2>@ $err_write} message options]
    close $out_write
    close $err_write
    set out [read $out_read]
    set err [read $err_read]
    close $out_read
    close $err_read
    set status 0
    if {$code} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} { return -code error "could not run boxrip: $message" }
    }
    return [list $status $err $out]
}

# {exit lines-on-stderr stdout-empty first-line} of a run
proc ::inputstest::refused {args} {
    lassign [run {*}$args] status err out
    set lines [split [string trimright $err \n] \n]
    return [list $status [llength $lines] [expr {$out eq ""}] [lindex $lines 0]]
}

# a folder of copies of the arrival tables, with the text of TABLE's file (as NAME.tcl) changed by MAP
proc ::inputstest::tables_with {name table map} {
    variable tables
    set dir [file join [::tcltest::temporaryDirectory] tables_$name]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -directory $tables *.tcl] { file copy $f $dir }
    set fh [open [file join $tables $table.tcl]]
    set text [string map $map [read $fh]]
    close $fh
    set fh [open [file join $dir $name.tcl] w]
    puts -nonewline $fh $text
    close $fh
    return $dir
}

# a copy of the tree's sources with the text of FILE (a path under the root) changed by MAP
proc ::inputstest::tree_with {file map} {
    variable root
    set dir [file join [::tcltest::temporaryDirectory] inputs_tree]
    file delete -force $dir
    file mkdir $dir [file join $dir signoff]
    foreach folder {bin tool layout models design} { file copy [file join $root $folder] [file join $dir $folder] }
    file copy [file join $root signoff adc6.limits.toml] [file join $dir signoff adc6.limits.toml]
    set fh [open [file join $root $file]]
    set text [read $fh]
    close $fh
    set changed [string map $map $text]
    if {$changed eq $text} { error "the map changed nothing in $file" }
    set fh [open [file join $dir $file] w]
    puts -nonewline $fh $changed
    close $fh
    return $dir
}

# ---- options of code and arrival ------------------------------------------------------

foreach {name arguments line} {
    code-mc-corner     {code -mc 3 -corner ss}      {boxrip: code: -mc runs at tt only, on the mismatch runs of tt; -corner ss is not tt; type boxrip code -h}
    code-codes         {code -codes 2}              {boxrip: code: -codes '2' is not 0 or 1; type boxrip code -h}
    code-m-past        {code -m 63}                 {boxrip: code: -m '63' is not a cell from 1 to 62; type boxrip code -h}
    code-sweep-down    {code -sweep 0.7:0.6:0.005}  {boxrip: code: -sweep '0.7:0.6:0.005' is not LO:HI:STEP with HI at least LO and STEP above 0; type boxrip code -h}
    code-corner-twice  {code -corner ss,tt,ss}      {boxrip: corner 'ss' is named twice in 'ss,tt,ss'}
    arrival-seeds-down {arrival -seeds 5-1}         {boxrip: arrival: -seeds '5-1' is not FIRST-LAST with 1 <= FIRST <= LAST; type boxrip arrival -h}
    arrival-seeds-zero {arrival -seeds 0-3}         {boxrip: arrival: -seeds '0-3' is not FIRST-LAST with 1 <= FIRST <= LAST; type boxrip arrival -h}
    arrival-mcinputs   {arrival -mcinputs 1:0:0}    {boxrip: arrival: -mcinputs '1:0:0' is not LO:HI:STEP with HI at least LO and STEP above 0; type boxrip arrival -h}
    arrival-mc-step    {arrival -mcinputs 0.1:1:0}  {boxrip: arrival: -mcinputs '0.1:1:0' is not LO:HI:STEP with HI at least LO and STEP above 0; type boxrip arrival -h}
    arrival-mc-corner  {arrival -seeds 1-2 -corner ff} {boxrip: arrival: -seeds runs at tt only; -corner ff is not tt; type boxrip arrival -h}
    arrival-corners    {arrival -corner tt,tt}      {boxrip: corner 'tt' is named twice in 'tt,tt'}
    char-corners       {char -corner ff,ff}         {boxrip: corner 'ff' is named twice in 'ff,ff'}
    char-option        {char -corners ff}           {boxrip: char: no option '-corners'; type boxrip char -h}
    char-word          {char ff}                    {boxrip: char: unexpected 'ff'; type boxrip char -h}
} {
    test $name "boxrip $arguments: one line, exit 2, nothing on stdout" -body {
        ::inputstest::refused {*}$arguments
    } -result [list 2 1 1 $line]
}

test help-defaults {each verb's -h prints its defaults as they are written in its option table} -body {
    set size [lindex [::inputstest::run size domino -h] 2]
    set arrival [lindex [::inputstest::run arrival -h] 2]
    set code [lindex [::inputstest::run code -h] 2]
    list [regexp -line {^  -fs +20e6 } $size] [regexp -line {^  -window +40e-9 } $arrival] \
        [regexp -line {^  -tstep +50e-12 } $arrival] [regexp -line {^  -delta +auto } $code] [regexp -line {^  -mcinputs 0.05:1.05:0.1 } $arrival]
} -result {1 1 1 1 1}

# ---- values the arrival tables cannot serve ---------------------------------------------

test code-clk-past {CLK rising past the tables' 40 ns window is refused} -body {
    ::inputstest::refused code -clk 1
} -match glob -result {2 1 1 {boxrip: code: -clk 1 lies past the window of the arrival table of tt (40e-9 s in *tt.tcl)}}

test code-clk-just-past {CLK rising just past the window is refused, at the window it runs} -body {
    list [lrange [::inputstest::refused code -clk 40.001e-9 -corner tt] 0 1] [lindex [::inputstest::run code -clk 40e-9 -corner tt] 0]
} -result {{2 1} 0}

test code-vcm-outside {a common mode outside the tables is refused before any transfer} -body {
    ::inputstest::refused code -vcm 5
} -match glob -result {2 1 1 {boxrip: code: common mode 5 V lies outside the arrival table of tt (0.0500 to 1.1750 V in *tt.tcl)}}

test code-vcm-just-outside {a common mode just above the lowest table top (1.025 V at ss_1v62_85c) is refused} -body {
    ::inputstest::refused code -vcm 1.0251
} -match glob -result {2 1 1 {boxrip: code: common mode 1.0251 V lies outside the arrival table of ss_1v62_85c *}}

test code-sweep-outside {a sweep that leaves the tables is refused} -body {
    ::inputstest::refused code -sweep 0.02:0.6:0.01 -corner tt
} -match glob -result {2 1 1 {boxrip: code: common mode 0.0200 V lies outside the arrival table of tt *}}

# ---- arrival tables checked against what they are read as -----------------------------

test table-corner {a table labelled ss read as tt is refused, naming the file and the field} -setup {
    set dir [::inputstest::tables_with tt ss {}]
} -body {
    ::inputstest::refused code -corner tt -tables $dir
} -cleanup { file delete -force $dir } -match glob -result {2 1 1 {boxrip: *tables_tt/tt.tcl: field corner is 'ss', but the table is read as corner tt}}

test table-vdd {a table made at 1.62 V read as ss at 1.8 V is refused on its vdd} -setup {
    set dir [::inputstest::tables_with ss ss_1v62_85c {{corner  ss_1v62_85c} {corner  ss}}]
} -body {
    ::inputstest::refused code -corner ss -tables $dir
} -cleanup { file delete -force $dir } -match glob -result {2 1 1 {boxrip: *tables_ss/ss.tcl: field vdd is '1.62', but corner ss of the specification has 1.8}}

test table-temp {a table at another temperature is refused on its temp} -setup {
    set dir [::inputstest::tables_with ff ff {{temp    27} {temp    85}}]
} -body {
    ::inputstest::refused code -corner ff -tables $dir
} -cleanup { file delete -force $dir } -match glob -result {2 1 1 {boxrip: *tables_ff/ff.tcl: field temp is '85', but corner ff of the specification has 27}}

test table-process {a table of another process is refused on its process} -setup {
    set dir [::inputstest::tables_with tt tt {{process tt} {process ff}}]
} -body {
    ::inputstest::refused code -corner tt -tables $dir
} -cleanup { file delete -force $dir } -match glob -result {2 1 1 {boxrip: *tables_tt/tt.tcl: field process is 'ff', but corner tt of the specification has tt}}

test table-sizes {a table of other leaf sizes is refused on its sizes} -setup {
    set dir [::inputstest::tables_with tt tt {{wn 0.83} {wn 0.84}}]
} -body {
    ::inputstest::refused code -corner tt -tables $dir
} -cleanup { file delete -force $dir } -match glob -result {2 1 1 {boxrip: *tables_tt/tt.tcl: field sizes is 'wn 0.84 *', not the leaf of design/params/domino.tcl (wn 0.83 *); type make arrival}}

test table-garbled {a table that does not parse is refused in one line} -setup {
    set dir [::inputstest::tables_with tt tt [list "rows \{" "rows \{\{"]]
} -body {
    ::inputstest::refused code -corner tt -tables $dir
} -cleanup { file delete -force $dir } -match glob -result {2 1 1 {boxrip: *tt.tcl cannot be read as an arrival table (*)}}

test table-missing {a missing table is refused in one line} -body {
    ::inputstest::refused code -corner tt -tables [file join [::tcltest::temporaryDirectory] nokit_tables]
} -match glob -result {2 1 1 {boxrip: no arrival table *tt.tcl; type make arrival}}

# ---- garbled device tables -------------------------------------------------------------

test device-grid {a garbled grid vg in a device table is refused in one line, before any work} -setup {
    set dir [::inputstest::tree_with models/sky130/ss.tcl [list "grid \{vg \{0 0.05 " "grid \{vg \{0 0.O5 "]]
} -body {
    ::inputstest::refused -launcher [file join $dir bin boxrip] size domino
} -cleanup { file delete -force $dir } -match glob -result {2 1 1 {boxrip: *ss.tcl: a value of grid vg is '0.O5', not a number; type boxrip char}}

test device-grid-uneven {a grid that does not rise in equal steps is refused} -setup {
    set dir [::inputstest::tree_with models/sky130/tt.tcl [list "grid \{vg \{0 0.05 0.1 " "grid \{vg \{0 0.05 0.11 "]]
} -body {
    ::inputstest::refused -launcher [file join $dir bin boxrip] size domino
} -cleanup { file delete -force $dir } -match glob -result {2 1 1 {boxrip: *tt.tcl: grid vg does not rise in equal steps at '0.11'; type boxrip char}}

test device-mim {a garbled mim c in a device table is refused in one line} -setup {
    set dir [::inputstest::tree_with models/sky130/ff.tcl [list "mim \{w 31.5 l 31.5 c " "mim \{w 31.5 l 31.5 c x"]]
} -body {
    ::inputstest::refused -launcher [file join $dir bin boxrip] size domino
} -cleanup { file delete -force $dir } -match glob -result {2 1 1 {boxrip: *ff.tcl: mim c is 'x*', not a positive number; type boxrip char}}

test device-mim-zero {a MIM capacitance of zero is refused} -setup {
    set dir [::inputstest::tree_with models/sky130/ff.tcl [list "mim \{w 31.5 l 31.5 c " "mim \{w 31.5 l 31.5 c 0 c0 "]]
} -body {
    ::inputstest::refused -launcher [file join $dir bin boxrip] size domino
} -cleanup { file delete -force $dir } -match glob -result {2 1 1 {boxrip: *ff.tcl: *not a positive number; type boxrip char}}

test device-contact {a garbled contact resistance is refused} -setup {
    set dir [::inputstest::tree_with models/sky130/tt.tcl [list "contacts \{ndc 185.0" "contacts \{ndc 185,0"]]
} -body {
    ::inputstest::refused -launcher [file join $dir bin boxrip] size domino
} -cleanup { file delete -force $dir } -match glob -result {2 1 1 {boxrip: *tt.tcl: contact ndc is '185,0', not a positive number; type boxrip char}}

cleanupTests
namespace delete ::inputstest
