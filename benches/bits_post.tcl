lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set directory $::env(SIGNOFF_DIR)
foreach bit [nisku::trim::bits] {
    set reference [nisku::sparams::at_frequency [nisku::sparams::read_file [file join $directory bit${bit}_0.txt]] 12e9]
    set delayed [nisku::sparams::at_frequency [nisku::sparams::read_file [file join $directory bit${bit}_1.txt]] 12e9]
    set error [nisku::figures::step_error [nisku::figures::phase_deg [dict get $reference s21]] \
        [nisku::figures::phase_deg [dict get $delayed s21]] [nisku::trim::nominal $bit]]
    puts [format "bit${bit}_step_err_deg = %.4f" $error]
    foreach state {reference delayed} {
        set row [set $state]
        puts [format "bit${bit}_${state}_il_db = %.4f" [expr {-[nisku::figures::magnitude_db [dict get $row s21]]}]]
        puts [format "bit${bit}_${state}_rl_in_db = %.4f" [nisku::figures::return_loss_db [dict get $row s11]]]
        puts [format "bit${bit}_${state}_rl_out_db = %.4f" [nisku::figures::return_loss_db [dict get $row s22]]]
    }
}
