lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set directory $::env(SIGNOFF_DIR)
set small [nisku::compression::read_row [file join $directory p1db_ac.txt] {v(rfout)} 1]
set small_signal [nisku::compression::small_signal_gain_db [dict get $small v(rfout)]]
set wave [nisku::compression::read_wave [file join $directory p1db.txt] {v(rfout) v(level)}]
lassign [nisku::compression::level_gains {*}$wave 12e9 1e-9] levels gains drifts
lassign [nisku::compression::input_p1db $small_signal $levels $gains] p1db bound
set settle [nisku::compression::settled_drift $small_signal $levels $gains $drifts]
puts [format "gain_small_signal_db = %.4f" $small_signal]
puts [format "settle_max_db = %.4f" $settle]
puts [format "ip1db_dbm = %.4f" $p1db]
# 1 when the sweep ended before the gain fell 1 dB, so the figure is a lower bound
puts "ip1db_lower_bound = $bound"
