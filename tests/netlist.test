source [file join [file dirname [info script]] common.tcl]

test elements-1 "continuations joined, comments dropped" -body {
    set elements [nisku::netlist::elements [file join $::cases leaf_good.spice]]
    list [llength $elements] [lindex $elements 2]
} -result {5 {xc1 out t  cap_cmim w=5u l=5u}}

test leaf-1 "kit devices only" -body {
    nisku::netlist::leaf_faults [file join $::cases leaf_good.spice]
} -result {}

test leaf-2 "an ideal capacitor in a leaf is a fault" -body {
    nisku::netlist::leaf_faults [file join $::cases leaf_ideal_cap.spice]
} -match glob -result {{leaf_ideal_cap.spice: not a kit device: c1 out t 40f}}

test leaf-3 "m= copies are a fault" -body {
    nisku::netlist::leaf_faults [file join $::cases leaf_multiplied.spice]
} -match glob -result {{*mismatch draw*}}

test level-1 "subcircuits and wire loads" -body {
    nisku::netlist::level_faults [file join $::cases level_good.spice] {leaf_good driver inductor}
} -result {}

test level-2 "an ideal source in a level is a fault" -body {
    nisku::netlist::level_faults [file join $::cases level_ideal_source.spice] {leaf_good driver inductor}
} -match glob -result {{*not a subcircuit or wire load: vcontrol c 0 1.2}}

test level-3 "a plain capacitor in a level is a fault" -body {
    nisku::netlist::level_faults [file join $::cases level_plain_cap.spice] {leaf_good driver inductor}
} -match glob -result {{*cmatch mid vss 40f}}

test level-4 "an unknown subcircuit is a fault" -body {
    nisku::netlist::level_faults [file join $::cases level_good.spice] {leaf_good inductor}
} -match glob -result {{*unknown subcircuit: xdriver*}}

test rf-1 "every core switch in the rf model" -body {
    nisku::netlist::rf_faults [file join $::cases core_good.spice]
} -result {}

test rf-2 "a core switch with rfmode=0 is a fault" -body {
    nisku::netlist::rf_faults [file join $::cases core_plain_switch.spice]
} -match glob -result {{core_plain_switch.spice: switch without rfmode=1: xq2 t g2 vss vss sg13_lv_nmos*}}

test rf-3 "a core switch with no rfmode is a fault" -body {
    nisku::netlist::rf_faults [file join $::cases core_no_rfmode.spice]
} -match glob -result {{core_no_rfmode.spice: switch without rfmode=1: xq2 *}}

test rf-5 "a core switch of four fingers in one device is a fault" -body {
    nisku::netlist::rf_faults [file join $::cases core_wide_device.spice]
} -match glob -result {{core_wide_device.spice: switch of 4 fingers in one device: xq1 in g1 out vss sg13_lv_nmos w=20u*}}

test rf-4 "only the nMOS lines of a leaf are judged" -body {
    lsort -unique [lmap fault [nisku::netlist::rf_faults [file join $::cases leaf_good.spice]] {
        lindex [regexp -inline {: (x\S+) } $fault] 1
    }]
} -result {xq1 xq2}

test missing-1 "a missing netlist fails" -body {
    nisku::netlist::elements [file join $::cases no_netlist.spice]
} -returnCodes error -match glob -result "no netlist*"

cleanupTests
