# ----------------------------------------------------------------------------
# kit.tcl  process kits
# ----------------------------------------------------------------------------
namespace eval ::boxrip::kit {
    # wmin and lmin are the least sizes the kit's models hold (um).
    variable kits {
        sky130 {
            pdk        sky130A
            nfet       sky130_fd_pr__nfet_01v8
            pfet       sky130_fd_pr__pfet_01v8
            mim        sky130_fd_pr__cap_mim_m3_1
            wmin       0.42
            lmin       0.15
            grid       0.005
            library    libs.tech/combined
            magic_tech libs.tech/magic/sky130A.tech
            tables     models/sky130
        }
    }
}

# entry of kit NAME
proc ::boxrip::kit::get {name} {
    variable kits
    if {![dict exists $kits $name]} {
        ::boxrip::refuse "no kit '$name' on this machine; kits: [join [dict keys $kits] {, }]"
    }
    return [dict get $kits $name]
}

# folder of kit NAME under PDK_ROOT
proc ::boxrip::kit::root {name} {
    set kit [get $name]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::boxrip::refuse "PDK_ROOT is not set; export PDK_ROOT to the folder that holds [dict get $kit pdk]"
    }
    set dir [file join $::env(PDK_ROOT) [dict get $kit pdk]]
    if {![file isdirectory $dir]} {
        ::boxrip::refuse "PDK_ROOT holds no [dict get $kit pdk] ($dir); export PDK_ROOT to the folder that holds it"
    }
    return $dir
}
