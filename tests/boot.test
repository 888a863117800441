# ----------------------------------------------------------------------------
# boot.test  bootstrapped switch: equations, refusals, netlist, simulation
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::boottest {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable params [file join $root design params boot.tcl]
}
source [file join $::boottest::root tool boxrip load.tcl]
# tool/boxrip/load.tcl does not list boot yet, so it is loaded here.
source [file join $::boottest::root tool boxrip boot.tcl]

# 1 where A lies within FRACTION of B
proc ::boottest::near {a b fraction} {
    return [expr {abs($a - $b) <= $fraction * abs($b)}]
}

# the params file's content and time, to see that nothing was written
proc ::boottest::stamp {} {
    variable params
    set fh [open $params]
    set text [read $fh]
    close $fh
    return [list $text [file mtime $params]]
}

# {errorcode message} of ::boxrip::size::main on ARGS
proc ::boottest::size {args} {
    variable root
    if {[catch {::boxrip::size::main $root $args} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return [list ok $message]
}

proc ::boottest::read_text {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

set ::boottest::before [::boottest::stamp]

# ---- the equations on hand values --------------------------------------------------

test ratio-1 {30 fF against 5 fF shares 30 / 35 of VDD, within 0.1 %} -body {
    set r [::boxrip::boot::ratio 30e-15 5e-15]
    list [::boottest::near $r [expr {30.0 / 35.0}] 1e-3] \
        [::boottest::near [::boxrip::boot::vgs {{part 5e-15 G vin 0}} 30e-15 1.8 0.5] [expr {1.8 * 30.0 / 35.0}] 1e-3]
} -result {1 1}

test ratio-2 {a C_b of zero has no ratio} -body {
    ::boxrip::boot::ratio 0 5e-15
} -returnCodes error -result {boot: no ratio of C_b 0 F and C_par 5e-15 F}

test vgs-1 {parts of every kind, by hand: (30 x 1.8 - 5 x 0.6) / 35, (30 x 1.8 + 5 x 1.8 - 5 x 0.6) / 35, 1.8 - 5 x 1.8 / 30, 1.8 - 3 x 1.0 / 30} -body {
    list [::boottest::near [::boxrip::boot::vgs {{a 5e-15 G vss 0}} 30e-15 1.8 0.6] [expr {(54.0 - 3.0) / 35.0}] 1e-3] \
        [::boottest::near [::boxrip::boot::vgs {{a 5e-15 T vdd 0}} 30e-15 1.8 0.6] [expr {(54.0 + 9.0 - 3.0) / 35.0}] 1e-3] \
        [::boottest::near [::boxrip::boot::vgs {{a 5e-15 G released 0}} 30e-15 1.8 0.6] 1.5 1e-3] \
        [::boottest::near [::boxrip::boot::vgs {{a 3e-15 G charged 1.0}} 30e-15 1.8 0.6] 1.7 1e-3] \
        [::boottest::near [::boxrip::boot::vgs {{a 5e-15 G diffusion 0}} 30e-15 1.8 0.6] [expr {(54.0 - 3.0) / 35.0}] 1e-3] \
        [::boottest::near [::boxrip::boot::vgs {{a 5e-15 T x 0}} 30e-15 1.8 0.6] [expr {54.0 / 35.0}] 1e-3]
} -result {1 1 1 1 1 1}

test vgs-2 {a part of a kind the charge balance does not know fails} -body {
    ::boxrip::boot::vgs {{odd 5e-15 G bulk 0}} 30e-15 1.8 0.6
} -returnCodes error -result {boot: part 'odd' is of kind 'bulk', not one the charge balance knows}

test settle-1 {a step of 1.2 V after five time constants leaves 1.2 e^-5; an open switch leaves the step} -body {
    list [::boottest::near [::boxrip::boot::held_error 1.2 1e-9 5e-9] [expr {1.2 * exp(-5.0)}] 1e-9] \
        [::boxrip::boot::held_error 1.2 open 5e-9]
} -result {1 1.2}

test settle-2 {the time-constant limit, and an error at or above the step fails} -body {
    list [::boottest::near [::boxrip::boot::tau_limit 1.2 0.0047 23.4e-9] [expr {23.4e-9 / log(1.2 / 0.0047)}] 1e-9] \
        [catch {::boxrip::boot::tau_limit 1.2 1.2 23.4e-9}] [catch {::boxrip::boot::tau_limit 1.2 0 23.4e-9}]
} -result {1 1 1}

test timing-1 {20 MS/s tracks 25 ns less 0.5 ns before reset ends and one 0.1 ns edge, 5 ns of it for the boost} -body {
    list [format %.4g [expr {[::boxrip::boot::track_time 20e6] * 1e9}]] [format %.4g [expr {[::boxrip::boot::settle_time 20e6] * 1e9}]]
} -result {24.4 19.4}

test range-1 {the range runs from 0.05 V to 2 Vcm - 0.05 V, and the quoted inputs include the sine's peaks} -body {
    list [::boxrip::boot::range 0.652] [::boxrip::boot::points 0.652 0.6]
} -result {{0.05 1.254} {0.050 0.352 0.652 0.952 1.254}}

test mim-1 {the 31.5 um square gives the table's MIM back} -body {
    set tab [::boxrip::devices::load $::boottest::root sky130 tt]
    ::boottest::near [::boxrip::boot::mim $tab 31.5] [dict get $tab mim c] 1e-9
} -result 1

test ron-1 {R_on rises with the input past the tables' last Vsb, and halves with twice the width} -body {
    set tab [::boxrip::devices::load $::boottest::root sky130 ss_1v62_85c]
    set r10 [::boxrip::boot::ron $tab 2.0 1.3 1.0]
    set r125 [::boxrip::boot::ron $tab 2.0 1.3 1.25]
    list [expr {$r125 > $r10}] [::boottest::near [::boxrip::boot::ron $tab 4.0 1.3 0.5] [expr {[::boxrip::boot::ron $tab 2.0 1.3 0.5] / 2.0}] 1e-9]
} -result {1 1}

test need-1 {a resistance no Vgs of the table reaches needs none; a loose one needs less Vgs than a tight one} -body {
    set tab [::boxrip::devices::load $::boottest::root sky130 tt]
    set loose [::boxrip::boot::vgs_need $tab 2.0 0.6 5000]
    set tight [::boxrip::boot::vgs_need $tab 2.0 0.6 1000]
    list [::boxrip::boot::vgs_need $tab 2.0 0.6 1.0] [expr {$loose < $tight}] \
        [expr {[::boxrip::boot::ron $tab 2.0 $tight 0.6] <= 1000}] [expr {[::boxrip::boot::ron $tab 2.0 [expr {$tight - 0.01}] 0.6] > 1000}]
} -result {{} 1 1 1}

test smallest-1 {the smallest LSB, whichever order the corners come in} -body {
    list [::boxrip::boot::smallest {tt 0.0277 ss_1v62_85c 0.0187}] [::boxrip::boot::smallest {ss_1v62_85c 0.0187 tt 0.0277}]
} -result {{ss_1v62_85c 0.0187} {ss_1v62_85c 0.0187}}

test smallest-2 {an LSB that is not a number, or none, fails} -body {
    list [catch {::boxrip::boot::smallest {tt 0.0277 ss {}}} m1] $m1 [catch {::boxrip::boot::smallest {}} m2] $m2
} -result {1 {boot: the LSB of corner ss is '', not a positive number} 1 {boot: no LSB to pick from}}

test largest-1 {the largest terminal voltage, whichever order the pairs come in} -body {
    list [::boxrip::boot::largest {msw_gs 1.5 mcas_db 2.7}] [::boxrip::boot::largest {mcas_db 2.7 msw_gs 1.5}]
} -result {{mcas_db 2.7} {mcas_db 2.7}}

test largest-2 {a garbled figure, or none, fails} -body {
    list [catch {::boxrip::boot::largest {msw_gs 1.5 mon_ds x}} m1] $m1 [catch {::boxrip::boot::largest {}} m2] $m2
} -result {1 {boot: mon_ds is 'x', not a number} 1 {boot: no terminal voltage to pick from}}

# ---- the netlist and its pairs ------------------------------------------------------

test netlist-1 {the committed bootsw equals a fresh render of design/params/boot.tcl, in process and from the command line} -body {
    set committed [string trimright [::boottest::read_text [file join $::boottest::root design bootsw.spice]] \n]
    set fresh [exec [info nameofexecutable] [file join $::boottest::root tool boxrip netlist.tcl] bootsw]
    list [expr {$committed eq [::boxrip::netlist::bootsw [::boxrip::boot::read_params $::boottest::root]]}] \
        [expr {$committed eq [string trimright $fresh \n]}]
} -result {1 1}

test netlist-2 {C_b's bottom plate (met3, the second terminal) is on B, its top plate on T, Mon fed through Mslow, and only kit devices are used} -body {
    set text [::boottest::read_text [file join $::boottest::root design bootsw.spice]]
    set devices [lsearch -all -inline -regexp [split $text \n] {^X}]
    list [regexp -line {^XCb\s+T\s+B\s+sky130_fd_pr__cap_mim_m3_1\s} $text] [llength $devices] \
        [llength [lsearch -all -regexp $devices {sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1)\s}]] \
        [regexp -line {^XMtop\s+T\s+G\s+VDD\s+T\s} $text] [regexp -line {^XMon\s+G\s+X\s+M\s+T\s} $text] \
        [regexp -line {^XMslow\s+M\s+B\s+T\s+T\s.* L=1\.0 } $text]
} -result {1 16 16 1 1 1}

test pairs-1 {five pairs of every MOSFET, ports as the bench names them and inner nets under the instance} -body {
    set text [::boottest::read_text [file join $::boottest::root design bootsw.spice]]
    set pairs [::boxrip::boot::pairs $text xsw {vin vout ck ckb vsupply 0}]
    list [llength $pairs] [lsearch -inline -index 0 $pairs msw_gs] [lsearch -inline -index 0 $pairs mtop_db]
} -result {75 {msw_gs xsw.g vin} {mtop_db xsw.t xsw.t}}

test pairs-2 {a device line that does not read, or no subcircuit, fails} -body {
    list [catch {::boxrip::boot::pairs ".subckt bootsw VIN VOUT CK CKB VDD VSS\nXMsw VOUT G VIN sky130_fd_pr__nfet_01v8 W=1\n.ends" x {a b c d e f}} m1] $m1 \
        [catch {::boxrip::boot::pairs "XMsw VOUT G VIN VSS sky130_fd_pr__nfet_01v8 W=1\n" x {a b c d e f}} m2] $m2
} -result {1 {boot: cannot read the device line 'XMsw VOUT G VIN sky130_fd_pr__nfet_01v8 W=1'} 1 {boot: device line before .subckt bootsw: 'XMsw VOUT G VIN VSS sky130_fd_pr__nfet_01v8 W=1'}}

test params-1 {missing sizes are refused, and a size that is not positive too} -setup {
    set dir [file join [temporaryDirectory] boot_params]
    file delete -force $dir
    file mkdir [file join $dir design params]
} -body {
    set m1 [list [catch {::boxrip::boot::read_params $dir} m] $m]
    set fh [open [file join $dir design params boot.tcl] w]
    puts $fh "set boot {wsw 0 wbot 1.68 l 0.15 wmin 0.42 cb 4 diffusion 0.29}"
    close $fh
    list {*}$m1 [catch {::boxrip::boot::read_params $dir} m] $m
} -cleanup { file delete -force $dir } -result {1 {no sizes for boot (design/params/boot.tcl); type boxrip size boot} 1 {design/params/boot.tcl has no positive wsw; type boxrip size boot}}

# ---- the replica's switch -----------------------------------------------------------

# 1 where G of the switch of SIZES with C_b side SIDE and WIRING stands at least as high above VIN as in
# the full switch of design/params/boot.tcl, at every corner and at the inputs the sizer quotes
proc ::boottest::as_high {sizes wiring} {
    variable root
    set full [::boxrip::boot::read_params $root]
    set vcm [dict get [::boxrip::params::read $root domino code] vcm]
    set specs [::boxrip::corners::read $root]
    dict for {corner c} $specs {
        set tab [::boxrip::devices::load $root sky130 $corner]
        set vdd [dict get $c vdd]
        foreach vin [::boxrip::boot::points $vcm 0.6] {
            set level [::boxrip::boot::vgs [::boxrip::boot::parts $tab $full] [::boxrip::boot::mim $tab [dict get $full cb]] $vdd $vin]
            set own [::boxrip::boot::vgs [::boxrip::boot::parts $tab $sizes $wiring] [::boxrip::boot::mim $tab [dict get $sizes cb]] $vdd $vin]
            if {$own < $level} { return 0 }
        }
    }
    return 1
}

test replica-1 {bootsw_r's Msw is bootsw's times the capacitance of a half of Cs_r against Cs (0.5031, the MIM model's), on the grid of widths tried} -body {
    set full [::boxrip::boot::read_params $::boottest::root]
    set own [::boxrip::boot::read_replica $::boottest::root]
    set tab [::boxrip::devices::load $::boottest::root sky130 tt]
    set ratio [::boxrip::boot::replica_ratio]
    set step $::boxrip::boot::w_step
    set k [expr {([dict get $own wsw] - [dict get $full wmin]) / $step}]
    list [format %.4f $ratio] [::boottest::near $ratio [expr {[::boxrip::boot::mim $tab 22.3] / [::boxrip::boot::mim $tab 31.5]}] 1e-9] \
        [expr {abs([dict get $own wsw] - $ratio * [dict get $full wsw]) <= $step / 2.0 + 1e-9}] [expr {abs($k - round($k)) < 1e-6}] \
        [dict get $own wsw] [expr {[dict get $own wsw] >= [dict get $full wmin]}]
} -result {0.5031 1 1 1 2.12 1}

test replica-2 {bootsw_r's C_b is the smallest side on the grid at which G stands as high as in bootsw; C_b scaled by the ratio would leave it lower} -body {
    set full [::boxrip::boot::read_params $::boottest::root]
    set own [::boxrip::boot::read_replica $::boottest::root]
    set wiring $::boxrip::boot::drawn_replica
    set side [dict get $own cb]
    set scaled [format %.2f [expr {([dict get $full cb] + $::boxrip::boot::mim_dw) * sqrt([::boxrip::boot::replica_ratio]) - $::boxrip::boot::mim_dw}]]
    list $side [::boottest::as_high $own $wiring] \
        [::boottest::as_high [dict replace $own cb [expr {$side - $::boxrip::boot::mim_step}]] $wiring] \
        $scaled [::boottest::as_high [dict replace $own cb $scaled] $wiring] [expr {$side < [dict get $full cb]}]
} -result {4.95 1 0 3.93 0 1}

test replica-3 {bootsw_r equals bootsw but for its name, Msw and C_b, and the committed one a fresh render, in process and from the command line} -body {
    set committed [string trimright [::boottest::read_text [file join $::boottest::root design bootsw_r.spice]] \n]
    set fresh [exec [info nameofexecutable] [file join $::boottest::root tool boxrip netlist.tcl] bootsw_r]
    set own [::boxrip::boot::read_replica $::boottest::root]
    set full [split [::boottest::read_text [file join $::boottest::root design bootsw.spice]] \n]
    set diff {}
    foreach a $full b [split $committed \n] { if {$a ne $b} { lappend diff [lindex $b 0] } }
    list [expr {$committed eq [::boxrip::netlist::bootsw $own bootsw_r]}] [expr {$committed eq [string trimright $fresh \n]}] \
        $diff [regexp -line "^XMsw .* W=[dict get $own wsw] L=" $committed] \
        [regexp -line "^XCb .* w=[dict get $own cb] l=[dict get $own cb]\$" $committed]
} -result {1 1 {* * .subckt XMsw XCb .ends} 1 1}

test replica-4 {a params file without the replica's set, or with a size that is not positive, is refused; an unknown cell fails} -setup {
    set dir [file join [temporaryDirectory] boot_replica]
    file delete -force $dir
    file mkdir [file join $dir design params]
} -body {
    set path [file join $dir design params boot.tcl]
    set fh [open $path w]
    puts $fh "set boot {wsw 4.22 wbot 0.42 l 0.15 wmin 0.42 lslow 1.0 cb 5.6 diffusion 0.29}"
    close $fh
    set m1 [list [catch {::boxrip::boot::read_replica $dir} m] $m]
    set fh [open $path a]
    puts $fh "set replica {wsw 2.12 cb 0}"
    close $fh
    list {*}$m1 [catch {::boxrip::boot::read_replica $dir} m] $m [catch {::boxrip::netlist::bootsw [::boxrip::boot::read_params $dir] bootsw_x} m] $m
} -cleanup { file delete -force $dir } -match glob -result {1 {*design/params/boot.tcl cannot be read as the sizes of boot (it sets no replica)} 1 {design/params/boot.tcl has no positive cb in replica; type boxrip size boot} 1 {netlist: no switch cell 'bootsw_x'; cells: bootsw, bootsw_r}}

# ---- refusals of size boot ------------------------------------------------------------

foreach {name args line} {
    option-unknown  {-speed 3}           {size: no option '-speed'; type boxrip size boot -h}
    value-missing   {-fs}                {size: -fs needs a value; type boxrip size boot -h}
    fs-garbled      {-fs 20M}            {size: -fs '20M' is not a positive number; type boxrip size boot -h}
    fs-no-phase     {-fs 1e9}            {size: -fs 1e9 leaves no sampling phase: -0.1 ns tracking less 5 ns for the boost; type boxrip size boot -h}
    fs-just-past    {-fs 8.93e7}         {size: -fs 8.93e7 leaves no sampling phase: 4.999 ns tracking less 5 ns for the boost; type boxrip size boot -h}
    swing-zero      {-vin_pp 0}          {size: -vin_pp '0' is not a positive number; type boxrip size boot -h}
    swing-past      {-vin_pp 1.3}        {size: -vin_pp 1.3 lies outside the input range 0.050 to 1.254 V (at most 1.204 V about Vcm 0.652 V); type boxrip size boot -h}
    swing-just-past {-vin_pp 1.205}      {size: -vin_pp 1.205 lies outside the input range 0.050 to 1.254 V (at most 1.204 V about Vcm 0.652 V); type boxrip size boot -h}
    lsb-garbled     {-lsb 18mV}          {size: -lsb '18mV' is not auto or a positive number; type boxrip size boot -h}
    lsb-zero        {-lsb 0}             {size: -lsb '0' is not auto or a positive number; type boxrip size boot -h}
    corner-unknown  {-corner ss_2v0}     {no corner 'ss_2v0'; corners: tt, ss, ff, ss_1v62_85c}
    vdd-not-corner  {-vdd 1.8}           {size: corner ss_1v62_85c is at 1.62 V, not 1.8 V; type boxrip size boot -h}
    kit-unknown     {-kit nokit}         {no kit 'nokit' on this machine; kits: sky130}
    extra-word      {extra}              {size: unexpected 'extra'; type boxrip size boot -h}
} {
    test size-boot-$name "size boot $args: refused (exit 2)" -body {
        ::boottest::size boot {*}$args
    } -result [list {BOXRIP USAGE} $line]
}

test size-boot-limits {the last -fs with a sampling phase and the widest sine that fits pass their checks} -body {
    list [dict get [::boxrip::boot::parse $::boottest::root {-fs 8.92e7}] fs] [::boxrip::boot::swing_check 1.204 0.652]
} -result {8.92e7 {}}

test size-boot-exit {bin/boxrip's dispatch prints one line and exits 2 on a refusal} -setup {
    set launcher [makeFile "source [list [file join $::boottest::root tool boxrip cli.tcl]]\nsource [list [file join $::boottest::root tool boxrip boot.tcl]]\nexit \[::boxrip::cli::dispatch \$argv\]\n" boot_launcher.tcl]
} -body {
    set code [catch {exec [info nameofexecutable] $launcher size boot -vin_pp 1.3 << {} 2>@1} out options]
    regsub {\n?child process exited abnormally$} $out {} out
    list [lindex [dict get $options -errorcode] 2] [split [string trimright $out \n] \n]
} -cleanup { removeFile boot_launcher.tcl } -result {2 {{boxrip: size: -vin_pp 1.3 lies outside the input range 0.050 to 1.254 V (at most 1.204 V about Vcm 0.652 V); type boxrip size boot -h}}}

test size-boot-nothing-written {no refused run wrote design/params/boot.tcl} -body {
    expr {[::boottest::stamp] eq $::boottest::before}
} -result 1

test size-boot-committed {the sizer's command rewrites design/params/boot.tcl as it is committed, but for its generator line} -setup {
    set dir [file join [temporaryDirectory] boot_tree]
    file delete -force $dir
    file mkdir $dir [file join $dir signoff]
    foreach folder {tool models design layout} { file copy [file join $::boottest::root $folder] [file join $dir $folder] }
    file copy [file join $::boottest::root signoff adc6.limits.toml] [file join $dir signoff adc6.limits.toml]
} -body {
    set out [::boxrip::size::main $dir {boot -vin_pp 0.6 -fs 20e6}]
    set before [split [::boottest::read_text $::boottest::params] \n]
    set after [split [::boottest::read_text [file join $dir design params boot.tcl]] \n]
    set changed {}
    foreach a $before b $after { if {$a ne $b && ![string match "# Generated by tool/boxrip/size.tcl (boxrip size boot *); do not edit." $b]} { lappend changed $b } }
    list $out $changed
} -cleanup { file delete -force $dir } -output {*} -match glob -result {0 {}}

# ---- the simulation -----------------------------------------------------------------

# The bench at tt with VIN at the top of the range, where Vsb and the terminal voltages are largest: the
# figures the run prints, the prediction and the pairs.
proc ::boottest::bench {vin} {
    variable root
    set specs [::boxrip::corners::read $root]
    set c [dict get $specs tt]
    set kit [::boxrip::kit::get sky130]
    set dir [file join $root build boot test]
    file mkdir $dir
    set header [file join $dir header.spice]
    set fh [open $header w]
    puts $fh [::boxrip::char::header [::boxrip::kit::root sky130] $kit $c]
    close $fh
    set sizes [::boxrip::boot::read_params $root]
    set tab [::boxrip::devices::load $root sky130 tt]
    # the schematic has no wiring, so the prediction leaves the drawn wiring out
    set predicted [::boxrip::boot::vgs [::boxrip::boot::parts $tab $sizes 0] [::boxrip::boot::mim $tab [dict get $sizes cb]] [dict get $c vdd] $vin]
    set netlist [file join $root design bootsw.spice]
    set pairs [::boxrip::boot::pairs [read_text $netlist] xsw {vin vout ck ckb vsupply 0}]
    set deck [::boxrip::boot::deck $header $netlist [dict get $c vdd] $vin 20e6 $predicted $pairs]
    set text [::boxrip::ngspice::run $dir bench $deck]
    set names [concat {vgs_first vgs_track boost_ns settle_error} [lmap p $pairs {lindex $p 0}] [lmap p $pairs {string cat [lindex $p 0] _steady}]]
    return [list [::boxrip::ngspice::figures $text $names] $predicted $pairs]
}

test bench-1 {tt, VIN 1.254 V: the boosted Vgs while tracking agrees with the prediction within 5 %, G is boosted within the allowance and a full-range step settles to a quarter LSB} -body {
    lassign [::boottest::bench 1.254] figures predicted pairs
    set corners [dict keys [::boxrip::corners::read $::boottest::root]]
    set lsb [lindex [::boxrip::boot::smallest [::boxrip::boot::lsbs $::boottest::root sky130 $corners]] 1]
    set run [::boxrip::boot::largest [dict filter $figures script {k v} {expr {[lsearch -index 0 $pairs $k] >= 0}}]]
    set steady [::boxrip::boot::largest [dict filter $figures script {k v} {string match *_steady $k}]]
    set oxide [::boxrip::boot::largest [dict filter $figures script {k v} {regexp {_(gs|gd)_steady$} $k}]]
    puts [format "bench tt VIN 1.254 V: Vgs predicted %.4f V, simulated %.4f V (%+.2f %%), first tracking phase %.4f V; G boosted in %.3f ns; held error after the step %.3g mV" \
        $predicted [dict get $figures vgs_track] [expr {([dict get $figures vgs_track] / $predicted - 1.0) * 100}] \
        [dict get $figures vgs_first] [dict get $figures boost_ns] [expr {[dict get $figures settle_error] * 1e3}]]
    puts [format "largest terminal voltage: %s %.3f V over the run, %s %.3f V once the input stops stepping, %s %.3f V of gate-to-source and gate-to-drain pairs then" {*}$run {*}$steady {*}$oxide]
    list [::boottest::near [dict get $figures vgs_track] $predicted 0.05] \
        [expr {[dict get $figures boost_ns] > 0 && [dict get $figures boost_ns] * 1e-9 < $::boxrip::boot::boost_time}] \
        [expr {abs([dict get $figures settle_error]) < $::boxrip::boot::lsb_share * $lsb}]
} -result {1 1 1}

cleanupTests
namespace delete ::boottest
