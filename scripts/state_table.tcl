lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

if {[llength $argv] != 1} {
    error "usage: tclsh scripts/state_table.tcl RUN_FOLDER"
}
set rows [nisku::chain::read_states [lindex $argv 0] state]
set figures [nisku::chain::summary $rows]
set reference [nisku::figures::phase_deg [dict get [lindex $rows 0] s21]]

puts [format "%5s %9s %9s %9s %9s %9s" state nominal phase error s21_db s11_db]
for {set state 0} {$state < 32} {incr state} {
    set row [lindex $rows $state]
    set phase [nisku::figures::wrap [expr {$reference - [nisku::figures::phase_deg [dict get $row s21]]}]]
    puts [format "%5d %9.2f %9.2f %9.2f %9.2f %9.2f" $state [expr {11.25 * $state}] \
        [expr {$phase < 0 ? $phase + 360.0 : $phase}] [lindex [dict get $figures errors] $state] \
        [nisku::figures::magnitude_db [dict get $row s21]] [nisku::figures::magnitude_db [dict get $row s11]]]
}
puts ""
nisku::chain::print_figures $figures
