lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set directory $::env(SIGNOFF_DIR)
set band [nisku::chain::band [nisku::chain::read_sweeps $directory band]]
set worst [nisku::chain::band_worst $band]
puts [format "rms_phase_band_max_deg = %.4f" [dict get $worst rms_phase_deg]]
puts [format "rms_phase_band_at_ghz = %.2f" [expr {[dict get $worst rms_phase_frequency] / 1e9}]]
puts [format "worst_state_band_max_deg = %.4f" [dict get $worst worst_state_err_deg]]
puts [format "il_band_max_db = %.4f" [dict get $worst il_max_db]]
puts [format "rms_amp_band_max_db = %.4f" [dict get $worst rms_amp_db]]
puts [format "rl_in_band_min_db = %.4f" [dict get $worst rl_in_min_db]]
puts [format "rl_out_band_min_db = %.4f" [dict get $worst rl_out_min_db]]

# the terminal's receive band
set receive [nisku::chain::band_worst [nisku::chain::band_within $band 10.7e9 12.75e9]]
puts [format "rms_phase_receive_max_deg = %.4f" [dict get $receive rms_phase_deg]]
puts [format "worst_state_receive_max_deg = %.4f" [dict get $receive worst_state_err_deg]]
puts [format "il_receive_max_db = %.4f" [dict get $receive il_max_db]]
puts [format "rms_amp_receive_max_db = %.4f" [dict get $receive rms_amp_db]]
puts [format "rl_in_receive_min_db = %.4f" [dict get $receive rl_in_min_db]]
puts [format "rl_out_receive_min_db = %.4f" [dict get $receive rl_out_min_db]]

# curves for the datasheet plots
set figures_file [open [file join $directory sweep_figures.txt] w]
set phases_file [open [file join $directory sweep_phases.txt] w]
puts $figures_file "# frequency_ghz rms_phase_deg worst_state_deg il_max_db rms_amp_db rl_in_min_db rl_out_min_db"
puts $phases_file "# frequency_ghz, then the relative phase of states 0 to 31 in degrees"
foreach {frequency figures} $band {
    set line [format %.3f [expr {$frequency / 1e9}]]
    foreach name {rms_phase_deg worst_state_err_deg il_max_db rms_amp_db rl_in_min_db rl_out_min_db} {
        append line [format " %.4f" [dict get $figures $name]]
    }
    puts $figures_file $line
    set line [format %.3f [expr {$frequency / 1e9}]]
    foreach phase [nisku::chain::relative_phases $figures] {
        append line [format " %.3f" $phase]
    }
    puts $phases_file $line
}
close $figures_file
close $phases_file
