lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set band 0.01
set wave [nisku::compression::read_wave [file join $::env(SIGNOFF_DIR) driver.txt] {v(phase) v(vdd) v(xbit180.c) v(xbit180.cb)}]
lassign $wave times phase supply c cb
set vdd [lindex $supply end]
set edges [nisku::settle::edges $times $phase [expr {$vdd / 2.0}]]
if {[llength $edges] != 4 || [lindex $edges 1] ne "rise" || [lindex $edges 3] ne "fall"} {
    error "driver: expected one rise and one fall of phase, found '$edges'"
}

# c follows phase and cb its complement, each read over the last nanosecond of its hold
# a hold ends 0.5 ns before the next crossing of phase, because the inverters move as soon as its ramp starts
set deviations {}
set times_to_band {}
set stops [list [expr {[lindex $edges 2] - 0.5e-9}] [lindex $times end]]
foreach {edge direction} $edges stop $stops {
    set high [expr {$direction eq "rise" ? $vdd : 0.0}]
    set low [expr {$vdd - $high}]
    foreach output [list $c $cb] rail [list $high $low] {
        lappend deviations [nisku::settle::deviation $times $output $rail [expr {$stop - 1e-9}] $stop]
        lappend times_to_band [nisku::settle::settling_time $times $output $rail $edge $stop $band]
    }
}
puts [format "driver_settle_mv = %.4f" [expr {1e3 * [nisku::figures::max_of $deviations]}]]
puts [format "driver_settle_ns = %.4f" [expr {1e9 * [nisku::figures::max_of $times_to_band]}]]
