lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require nisku

set directory $::env(SIGNOFF_DIR)
set sweeps {}
foreach neighbours {00 01 10 11} {
    set reference [nisku::sparams::read_file [file join $directory bit90_${neighbours}_0.txt]]
    set delayed [nisku::sparams::read_file [file join $directory bit90_${neighbours}_1.txt]]
    dict set sweeps $neighbours [nisku::band::steps $reference $delayed 90.0]
}
lassign [nisku::band::extremes [dict values $sweeps] 9e9 15e9] least greatest
puts [format "step_min_deg = %.4f" $least]
puts [format "step_max_deg = %.4f" $greatest]
puts [format "step_f0_deg = %.4f" [nisku::band::step_at [dict get $sweeps 00] 12e9]]
set deviation 0.0
foreach sweep [dict values $sweeps] {
    set deviation [expr {max($deviation, [nisku::band::ideal_deviation $sweep 9e9 15e9])}]
}
puts [format "ideal_dev_max_deg = %.4f" $deviation]
foreach neighbours {01 10 11} {
    puts [format "step_f0_neighbours%s_deg = %.4f" $neighbours [nisku::band::step_at [dict get $sweeps $neighbours] 12e9]]
}
