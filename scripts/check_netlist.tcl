lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set spice [file join [file dirname [file dirname [file normalize [info script]]]] spice]
set leaves [list [file join $spice driver.spice]]
set levels [list [file join $spice nisku.spice]]
set allowed {inductor line driver}
foreach bit {180 90 45 22 11} {
    lappend leaves [file join $spice bit${bit}_core.spice]
    lappend levels [file join $spice bit$bit.spice]
    lappend allowed bit${bit}_core bit$bit
}

set faults {}
foreach path $leaves {
    lappend faults {*}[nisku::netlist::leaf_faults $path]
}
foreach path [lrange $leaves 1 end] {
    lappend faults {*}[nisku::netlist::rf_faults $path]
}
foreach path $levels {
    lappend faults {*}[nisku::netlist::level_faults $path $allowed]
}
foreach fault $faults {
    puts "netlist: $fault"
}
puts "netlist: [llength $leaves] leaf blocks and [llength $levels] levels read, [llength $faults] faults"
exit [expr {[llength $faults] > 0}]
