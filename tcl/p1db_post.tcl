lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require nisku

set wave [nisku::compression::read_wave [file join $::env(SIGNOFF_DIR) p1db.txt] {v(rfout) v(level)}]
lassign [nisku::compression::level_gains {*}$wave 12e9 1e-9] levels gains drifts
lassign [nisku::compression::input_p1db $levels $gains] p1db bound
puts [format "gain_small_signal_db = %.4f" [lindex $gains 0]]
puts [format "settle_max_db = %.4f" [nisku::figures::max_of $drifts]]
puts [format "ip1db_dbm = %.4f" $p1db]
# 1 when the sweep ended before the gain fell 1 dB, so the figure is a lower bound
puts "ip1db_lower_bound = $bound"
