package require tcltest 2.5
namespace import -force tcltest::*
set ::project_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::project_root tcl]
package require nisku
set ::cases [file join $::project_root tests cases]

proc near {expected actual {tolerance 1e-6}} {
    expr {abs($expected - $actual) <= $tolerance}
}

proc all_near {expected actual {tolerance 1e-6}} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {![near $a $b $tolerance]} {
            return 0
        }
    }
    return 1
}

# phases of an ideal chain with extra delay per state
proc chain_phases {reference extra} {
    set phases {}
    for {set state 0} {$state < 32} {incr state} {
        set delay 0.0
        if {[dict exists $extra $state]} {
            set delay [dict get $extra $state]
        }
        lappend phases [nisku::figures::wrap [expr {$reference - 11.25 * $state - $delay}]]
    }
    return $phases
}
