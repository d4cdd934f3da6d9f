lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

lassign $argv limits values_path pending_path
lassign [nisku::coverage::read_limits $limits] corners rows
set missing [nisku::coverage::missing $corners $rows [nisku::coverage::read_values $values_path]]

set pending {}
set handle [open $pending_path r]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^nisku:spec:(\S+)} $line -> row]} {
        lappend pending $row
    }
}
close $handle

set failed 0
foreach place $missing {
    set row [lindex [split $place] 0]
    if {$row in $pending} {
        puts "corners: $place not measured, listed as pending"
    } else {
        puts "corners: $place not measured"
        set failed 1
    }
}
puts "corners: [llength $rows] rows at [llength $corners] corners, [llength $missing] places not measured"
exit $failed
