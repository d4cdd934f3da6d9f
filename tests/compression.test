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
        lappend results [near 0.3 [nisku::compression::fundamental $times $values 12e9 0.4e-9 0.9e-9] 1e-3]
    }
    set results
} -result {1 1}

test fundamental-2 "a window beyond the wave fails" -body {
    lassign [tone 0.3 0.0] times values
    nisku::compression::fundamental $times $values 12e9 0.5e-9 1.5e-9
} -returnCodes error -match glob -result "*outside the wave*"

# staircase of held input levels, with the output at a given gain and a drift within each hold
proc staircase {levels gains drifts_db} {
    set omega [expr {2.0 * acos(-1) * 12e9}]
    set times {}
    set outputs {}
    set inputs {}
    set time 0.0
    set start 0.0
    foreach level $levels gain $gains drift $drifts_db {
        set peak [expr {sqrt(0.1 * pow(10.0, ($level + $gain) / 10.0))}]
        while {$time < $start + 2.5e-9} {
            set moving [expr {pow(10.0, $drift * ($time - $start) / 1e-9 / 20.0)}]
            lappend times $time
            lappend outputs [expr {$peak * $moving * sin($omega * $time)}]
            lappend inputs $level
            set time [expr {$time + 1e-12}]
        }
        set start $time
    }
    list $times $outputs $inputs
}

test levels-1 "gains of held levels, sign and size" -body {
    lassign [staircase {-10 0 10} {-8.0 -8.2 -9.5} {0 0 0}] times outputs inputs
    lassign [nisku::compression::level_gains $times $outputs $inputs 12e9 1e-9] levels gains drifts
    list $levels [lmap gain $gains {format %.3f $gain}] [expr {[nisku::figures::max_of $drifts] < 1e-3}]
} -result {{-10 0 10} {-8.000 -8.200 -9.500} 1}

test levels-2 "a level still moving 0.02 dB a window fails" -body {
    lassign [staircase {-10 0 10} {-8.0 -8.2 -9.5} {0 0 0.02}] times outputs inputs
    nisku::compression::level_gains $times $outputs $inputs 12e9 1e-9
} -returnCodes error -match glob -result "output at 10 dBm still moves 0.0200 dB*"

test levels-3 "a hold shorter than two windows fails" -body {
    lassign [staircase {-10 0} {-8.0 -8.0} {0 0}] times outputs inputs
    nisku::compression::level_gains $times $outputs $inputs 12e9 1.5e-9
} -returnCodes error -match glob -result "*shorter than two windows"

test levels-4 "falling levels fail" -body {
    lassign [staircase {0 -10} {-8.0 -8.0} {0 0}] times outputs inputs
    nisku::compression::level_gains $times $outputs $inputs 12e9 1e-9
} -returnCodes error -match glob -result "input levels must rise*"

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
    lassign [nisku::compression::read_wave [file join $::cases wave_three_points.txt] {v(rfout) v(level)}] times values levels
    list [llength $times] [lindex $values end] [lindex $levels end]
} -result {3 2.3e-02 -1.0e+01}

test wave-4 "a wave without its level column fails" -body {
    nisku::compression::read_wave [file join $::cases wave_three_points.txt] {v(rfout)}
} -returnCodes error -match glob -result "*unexpected header*"

test wave-2 "a garbled value fails" -body {
    nisku::compression::read_wave [file join $::cases wave_garbled.txt] {v(rfout) v(level)}
} -returnCodes error -match glob -result "*garbled*"

test wave-3 "a missing wave fails" -body {
    nisku::compression::read_wave [file join $::cases no_wave.txt] {v(rfout) v(level)}
} -returnCodes error -match glob -result "no waveform*"

cleanupTests
