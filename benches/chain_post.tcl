lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set directory $::env(SIGNOFF_DIR)
set figures [nisku::chain::summary [nisku::chain::read_states $directory state]]
nisku::chain::print_figures $figures
