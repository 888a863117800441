# ----------------------------------------------------------------------------
# cli.test  bin/boxrip as a user runs it
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::clitest {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable launcher [file join $root bin boxrip]
    variable verbs    {size char bench mc signoff}
    # verbs not built yet
    variable unbuilt  {bench mc signoff}
    # arguments as the usage shows them, so each verb is refused with real arguments too
    variable typical  {
        size    {domino}
        char    {}
        bench   {delay -corner tt,ss,ff}
        mc      {-bench delay -n 30 -seed 11}
        signoff {-extracted}
    }
    # the folders boxrip will write into once its verbs are built
    variable outputs  {design/params models}
}

# {exit stderr stdout} of COMMAND (a list) with stdin empty, stdout without its last newline
proc ::clitest::run {command} {
    lassign [chan pipe] outRead outWrite
    lassign [chan pipe] errRead errWrite
    set code [catch {exec {*}$command << {} >@ $outWrite 2>@ $errWrite} message options]
    close $outWrite
    close $errWrite
    set out [read $outRead]
    set err [read $errRead]
    close $outRead
    close $errRead
    set status 0
    if {$code} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return -code error "could not run $command: $message"
        }
    }
    return [list $status $err [string trimright $out \n]]
}

# bin/boxrip ARGS through the tclsh that runs these tests
proc ::clitest::boxrip {args} {
    variable launcher
    run [list [info nameofexecutable] $launcher {*}$args]
}

# every file and folder under the output folders, as paths relative to the root
proc ::clitest::files {} {
    variable root
    variable outputs
    set found {}
    foreach folder $outputs {
        set pending [list [file join $root $folder]]
        while {[llength $pending]} {
            set pending [lassign $pending here]
            if {![file exists $here]} continue
            lappend found $here
            if {[file isdirectory $here]} {
                lappend pending {*}[entries $here]
            }
        }
    }
    return [lsort [lmap path $found {string range $path [string length $root]+1 end}]]
}

# files and folders in FOLDER, hidden ones too, without . and ..
proc ::clitest::entries {folder} {
    lmap path [glob -nocomplain -directory $folder * .*] {
        if {[file tail $path] in {. ..}} continue
        set path
    }
}

# a new empty folder outside the tree, for the caller to delete
proc ::clitest::scratch {} {
    close [file tempfile path boxrip]
    file delete $path
    file mkdir $path
    return $path
}

# what boxrip -h prints
proc ::clitest::usagetext {} {
    lindex [boxrip -h] 2
}

set ::clitest::before [::clitest::files]

test usage-1 {boxrip -h exits 0, prints on stdout only, and lists each verb on a line of its own} -body {
    lassign [::clitest::boxrip -h] status err out
    set listed [lmap verb $::clitest::verbs {regexp -line "^  $verb\[ \\\[\].*\\S" $out}]
    list $status $err $listed
} -result {0 {} {1 1 1 1 1}}

test usage-2 {boxrip help prints the same as boxrip -h} -body {
    expr {[::clitest::boxrip help] eq [list 0 {} [::clitest::usagetext]]}
} -result 1

test usage-3 {boxrip with no arguments prints the same as boxrip -h} -body {
    expr {[::clitest::boxrip] eq [list 0 {} [::clitest::usagetext]]}
} -result 1

test usage-4 {boxrip --help prints the same as boxrip -h} -body {
    expr {[::clitest::boxrip --help] eq [list 0 {} [::clitest::usagetext]]}
} -result 1

test usage-5 {the usage says which verbs are not built yet} -body {
    regexp -line {^not built yet: bench, mc, signoff } [::clitest::usagetext]
} -result 1

foreach verb $::clitest::unbuilt {
    test unbuilt-$verb-1 "boxrip $verb alone: one line on stderr, exit 2" -body {
        ::clitest::boxrip $verb
    } -result [list 2 "boxrip: $verb is not built yet\n" {}]

    test unbuilt-$verb-2 "boxrip $verb with the arguments of the usage: one line on stderr, exit 2" -body {
        ::clitest::boxrip $verb {*}[dict get $::clitest::typical $verb]
    } -result [list 2 "boxrip: $verb is not built yet\n" {}]

    test unbuilt-$verb-3 "boxrip $verb -h: still not built, one line, exit 2" -body {
        ::clitest::boxrip $verb -h
    } -result [list 2 "boxrip: $verb is not built yet\n" {}]
}

test unknown-1 {an unknown verb: one line naming it and what to type, exit 2} -body {
    ::clitest::boxrip frob
} -result [list 2 "boxrip: no verb 'frob'; type boxrip -h\n" {}]

test unknown-2 {a verb's prefix is not the verb} -body {
    ::clitest::boxrip siz domino
} -result [list 2 "boxrip: no verb 'siz'; type boxrip -h\n" {}]

test unknown-3 {verbs are lower case: Size is no verb} -body {
    ::clitest::boxrip Size domino
} -result [list 2 "boxrip: no verb 'Size'; type boxrip -h\n" {}]

test unknown-4 {a verb with a letter more is no verb} -body {
    ::clitest::boxrip sizes
} -result [list 2 "boxrip: no verb 'sizes'; type boxrip -h\n" {}]

test unknown-5 {an unknown option before any verb: one line, exit 2} -body {
    ::clitest::boxrip -x size
} -result [list 2 "boxrip: no option '-x'; type boxrip -h\n" {}]

test unknown-6 {an empty verb is no verb} -body {
    ::clitest::boxrip {}
} -result [list 2 "boxrip: no verb ''; type boxrip -h\n" {}]

test launcher-1 {bin/boxrip is executable and runs through its own #! line} -constraints unix -body {
    list [file executable $::clitest::launcher] [::clitest::run [list $::clitest::launcher frob]]
} -result [list 1 [list 2 "boxrip: no verb 'frob'; type boxrip -h\n" {}]]

test launcher-2 {bin/boxrip finds tool/boxrip from another folder, and writes nothing there} -setup {
    set here [pwd]
    set away [::clitest::scratch]
    cd $away
} -body {
    list [::clitest::boxrip size domino -kit nokit] [::clitest::entries $away]
} -cleanup {
    cd $here
    file delete -force $away
} -result [list [list 2 "boxrip: no kit 'nokit' on this machine; kits: sky130\n" {}] {}]

test launcher-3 {bin/boxrip run through a symbolic link finds tool/boxrip beside the real script} -constraints unix -setup {
    set away [::clitest::scratch]
    file link -symbolic [file join $away boxrip] $::clitest::launcher
} -body {
    lindex [::clitest::run [list [info nameofexecutable] [file join $away boxrip] -h]] 0
} -cleanup {
    file delete -force $away
} -result 0

test launcher-4 {a launcher whose tool/boxrip is missing says so in one line and exits 1} -constraints unix -setup {
    set away [::clitest::scratch]
    file mkdir [file join $away bin]
    file copy $::clitest::launcher [file join $away bin boxrip]
} -body {
    lassign [::clitest::run [list [info nameofexecutable] [file join $away bin boxrip] -h]] status err out
    list $status [llength [split [string trimright $err \n] \n]] [string match "boxrip: cannot load *cli.tcl: *" $err] $out
} -cleanup {
    file delete -force $away
} -result {1 1 1 {}}

test writes-1 {no run above wrote a file or folder under design/params or models/} -body {
    set after [::clitest::files]
    list [lmap path $after {if {$path in $::clitest::before} continue; set path}] \
         [lmap path $::clitest::before {if {$path in $after} continue; set path}]
} -result {{} {}}

cleanupTests
namespace delete ::clitest
