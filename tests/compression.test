source [file join [file dirname [info script]] common.tcl]

# 12 GHz tone with an offset and a third harmonic, on an uneven time grid
proc tone {amplitude phase_deg} {
    set omega [expr {2.0 * acos(-1) * 12e9}]
    set phase [expr {$phase_deg * acos(-1) / 180.0}]
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time < 1e-9} {
        lappend times $time
        lappend values [expr {0.05 + $amplitude * sin($omega * $time + $phase) + 0.1 * sin(3.0 * $omega * $time)}]
        set time [expr {$time + (($index % 3) == 0 ? 0.5e-12 : 1.0e-12)}]
        incr index
    }
    list $times $values
}

test fundamental-1 "peak of a known tone, either phase" -body {
    set results {}
    foreach phase {0.0 73.0} {
        lassign [tone 0.3 $phase] times values
        lappend results [near 0.3 [nisku::compression::fundamental $times $values 12e9 6] 1e-3]
    }
    set results
} -result {1 1}

test fundamental-2 "a wave shorter than the window fails" -body {
    lassign [tone 0.3 0.0] times values
    nisku::compression::fundamental [lrange $times 0 50] [lrange $values 0 50] 12e9 6
} -returnCodes error -match glob -result "*shorter*"

test power-1 "0.316 V peak in 50 ohm is 0 dBm" -body {
    near 0.0 [nisku::compression::power_dbm [expr {sqrt(0.1)}]]
} -result 1

test p1db-1 "interpolated 1 dB point after a small expansion" -body {
    nisku::compression::input_p1db {-10 0 10 20} {-8.0 -7.9 -8.5 -9.5}
} -result {15.0 0}

test p1db-2 "no compression in the sweep gives the last level as a bound" -body {
    nisku::compression::input_p1db {-10 0 10} {-8.0 -8.2 -8.9}
} -result {10 1}

test p1db-3 "unmatched lists fail" -body {
    nisku::compression::input_p1db {-10 0 10} {-8.0 -8.2}
} -returnCodes error -match glob -result "need matching*"

test wave-1 "three points are read" -body {
    lassign [nisku::compression::read_wave [file join $::cases wave_three_points.txt]] times values
    list [llength $times] [lindex $values end]
} -result {3 2.3e-02}

test wave-2 "a garbled value fails" -body {
    nisku::compression::read_wave [file join $::cases wave_garbled.txt]
} -returnCodes error -match glob -result "*garbled*"

test wave-3 "a missing wave fails" -body {
    nisku::compression::read_wave [file join $::cases no_wave.txt]
} -returnCodes error -match glob -result "no waveform*"

cleanupTests
