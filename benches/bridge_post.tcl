lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set directory $::env(SIGNOFF_DIR)
foreach case {built tied noshunt} {
    set $case [nisku::sparams::read_file [file join $directory bridge_$case.txt]]
}
foreach {name other} {tied $tied noshunt $noshunt} {
    set phase_worst 0.0
    set level_worst 0.0
    foreach row $built compare [set $name] {
        set phase [nisku::figures::wrap [expr {[nisku::figures::phase_deg [dict get $row s21]] - [nisku::figures::phase_deg [dict get $compare s21]]}]]
        set level [expr {[nisku::figures::magnitude_db [dict get $row s21]] - [nisku::figures::magnitude_db [dict get $compare s21]]}]
        set phase_worst [expr {max($phase_worst, abs($phase))}]
        set level_worst [expr {max($level_worst, abs($level))}]
    }
    puts [format "against_%s_phase_max_deg = %.4f" $name $phase_worst]
    puts [format "against_%s_level_max_db = %.4f" $name $level_worst]
}
set least_built [nisku::figures::min_of [lmap row $built {nisku::figures::magnitude_db [dict get $row s21]}]]
set least_noshunt [nisku::figures::min_of [lmap row $noshunt {nisku::figures::magnitude_db [dict get $row s21]}]]
puts [format "built_s21_min_db = %.4f" $least_built]
puts [format "noshunt_s21_min_db = %.4f" $least_noshunt]
