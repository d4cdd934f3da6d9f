lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set directory $::env(SIGNOFF_DIR)

# the ideal curve takes the stub impedance that the bit is built with
set level [nisku::files::read_text [file join [pwd] spice bit90.spice] "90 degree level"]
if {![regexp -line {^xstub1\s.*\sz0=([0-9.]+)} $level -> stub_impedance]} {
    error "no stub impedance in spice/bit90.spice"
}
set sweeps {}
for {set state 0} {$state < 32} {incr state} {
    if {$state & 8} {
        continue
    }
    set reference [nisku::sparams::read_file [nisku::chain::state_file $directory band $state]]
    set delayed [nisku::sparams::read_file [nisku::chain::state_file $directory band [expr {$state + 8}]]]
    dict set sweeps $state [nisku::band::steps $reference $delayed 90.0]
}
if {[dict size $sweeps] != 16} {
    error "expected 16 step sweeps, got [dict size $sweeps]"
}
lassign [nisku::band::extremes [dict values $sweeps] 9e9 15e9] least greatest
puts [format "step_min_deg = %.4f" $least]
puts [format "step_max_deg = %.4f" $greatest]
puts [format "step_f0_deg = %.4f" [nisku::band::step_at [dict get $sweeps 0] 12e9]]
set deviation 0.0
foreach sweep [dict values $sweeps] {
    set deviation [expr {max($deviation, [nisku::band::ideal_deviation $sweep 9e9 15e9 $stub_impedance])}]
}
puts [format "ideal_dev_max_deg = %.4f" $deviation]
