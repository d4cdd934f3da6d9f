lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set directory $::env(SIGNOFF_DIR)
foreach bit {180 90 45 22 11} {
    set pairs {}
    for {set code 0} {$code < 4} {incr code} {
        set pair {}
        foreach state {0 1} {
            set row [nisku::sparams::at_frequency [nisku::sparams::read_file [file join $directory bit${bit}_${code}_$state.txt]] 12e9]
            lappend pair [nisku::figures::phase_deg [dict get $row s21]]
        }
        lappend pairs $pair
    }
    set errors [nisku::trim::code_errors $bit $pairs]
    lassign [nisku::trim::nearest_code $bit $errors] code step
    puts [format "bit${bit}_step_deg = %.4f" $step]
    puts "bit${bit}_code = $code"
    for {set code 0} {$code < 4} {incr code} {
        puts [format "bit${bit}_code${code}_deg = %.4f" [expr {[nisku::trim::nominal $bit] + [lindex $errors $code]}]]
    }
}
