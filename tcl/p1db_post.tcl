lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require nisku

set directory $::env(SIGNOFF_DIR)
set gains {}
foreach level $nisku::compression::levels {
    lassign [nisku::compression::read_wave [file join $directory p1db_$level.txt]] times values
    set output [nisku::compression::power_dbm [nisku::compression::fundamental $times $values 12e9 6]]
    lappend gains [expr {$output - $level}]
}
lassign [nisku::compression::input_p1db $nisku::compression::levels $gains] p1db bound
puts [format "gain_small_signal_db = %.4f" [lindex $gains 0]]
puts [format "ip1db_dbm = %.4f" $p1db]
# 1 when the sweep ended before the gain fell 1 dB, so the figure is a lower bound
puts "ip1db_lower_bound = $bound"
