source [file join [file dirname [info script]] common.tcl]

proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

# a chain whose state 9 lags 3 degrees extra, state 30 loses 6 dB more and state 4 reflects most
proc synthetic_rows {} {
    set rows {}
    for {set state 0} {$state < 32} {incr state} {
        set delay [expr {$state == 9 ? 3.0 : 0.0}]
        set gain [expr {$state == 30 ? 0.25 : 0.5}]
        set input [expr {$state == 4 ? 0.2 : 0.1}]
        set output [expr {$state == 17 ? 0.25 : 0.05}]
        lappend rows [dict create frequency 12e9 \
            s21 [polar $gain [expr {20.0 - 11.25 * $state - $delay}]] \
            s12 [polar $gain [expr {20.0 - 11.25 * $state - $delay}]] \
            s11 [polar $input 30.0] s22 [polar $output -60.0]]
    }
    return $rows
}

test summary-1 "known chain figures" -body {
    set figures [nisku::chain::summary [synthetic_rows]]
    list [format %.3f [dict get $figures worst_state_err_deg]] \
        [format %.4f [dict get $figures rms_phase_deg]] \
        [format %.3f [dict get $figures il_max_db]] \
        [format %.3f [dict get $figures rl_in_min_db]] \
        [format %.3f [dict get $figures rl_out_min_db]] \
        [format %.3f [dict get $figures step180_err_deg]] \
        [near 0.0 [dict get $figures step90_err_deg]]
} -result [list 3.000 [format %.4f [expr {3.0 / sqrt(31.0)}]] 12.041 13.979 12.041 0.000 1]

test summary-2 "one amplitude outlier" -body {
    set figures [nisku::chain::summary [synthetic_rows]]
    near [expr {6.0206 * sqrt(31.0) / 32.0}] [dict get $figures rms_amp_db] 1e-3
} -result 1

test summary-3 "a missing state fails" -body {
    nisku::chain::summary [lrange [synthetic_rows] 0 30]
} -returnCodes error -match glob -result "*expected 32*"

test files-1 "state file names carry phase180 first" -body {
    list [file tail [nisku::chain::state_file /tmp state 16]] [file tail [nisku::chain::state_file /tmp state 1]]
} -result {state_10000.txt state_00001.txt}

test files-2 "a missing state file fails" -body {
    nisku::chain::read_states $::cases state
} -returnCodes error -match glob -result "no S-parameter file*state_00000.txt"

# the synthetic chain at two frequencies, the second with state 9 lagging 6 degrees and state 30 at 0.5
proc synthetic_band {first_worse} {
    set plain [synthetic_rows]
    set worse {}
    foreach row $plain {
        set state [llength $worse]
        if {$state == 9} {
            dict set row s21 [polar 0.5 [expr {20.0 - 11.25 * 9 - 6.0}]]
        }
        if {$state == 4} {
            dict set row s11 [polar 0.4 30.0]
        }
        lappend worse $row
    }
    set sweeps {}
    for {set state 0} {$state < 32} {incr state} {
        set low [dict replace [lindex [expr {$first_worse ? $worse : $plain}] $state] frequency 9e9]
        set high [dict replace [lindex [expr {$first_worse ? $plain : $worse}] $state] frequency 15e9]
        lappend sweeps [list $low $high]
    }
    return $sweeps
}

test band-1 "worst over the band in both orders" -body {
    set result {}
    foreach first_worse {1 0} {
        set worst [nisku::chain::band_worst [nisku::chain::band [synthetic_band $first_worse]]]
        lappend result [format %.4f [dict get $worst rms_phase_deg]] [dict get $worst rms_phase_frequency] \
            [format %.3f [dict get $worst worst_state_err_deg]] [format %.3f [dict get $worst rl_in_min_db]] \
            [format %.3f [dict get $worst il_max_db]]
    }
    return $result
} -result [list [format %.4f [expr {6.0 / sqrt(31.0)}]] 9e9 6.000 7.959 12.041 \
    [format %.4f [expr {6.0 / sqrt(31.0)}]] 15e9 6.000 7.959 12.041]

test band-2 "states on different grids fail" -body {
    set sweeps [synthetic_band 1]
    lset sweeps 5 1 [dict replace [lindex $sweeps 5 1] frequency 14.95e9]
    nisku::chain::band $sweeps
} -returnCodes error -match glob -result "state 5 is at *"

test band-3 "a short state sweep fails" -body {
    set sweeps [synthetic_band 1]
    lset sweeps 7 [lrange [lindex $sweeps 7] 0 0]
    nisku::chain::band $sweeps
} -returnCodes error -match glob -result "state 7 has 1 frequencies*"

test band-4 "relative phases sit on their nominal" -body {
    set figures [nisku::chain::summary [synthetic_rows]]
    set phases [nisku::chain::relative_phases $figures]
    list [format %.3f [lindex $phases 9]] [format %.3f [lindex $phases 31]] [format %.3f [lindex $phases 0]]
} -result {104.250 348.750 0.000}

test band-5 "an empty band fails" -body {
    nisku::chain::band_worst {}
} -returnCodes error -result "no frequencies in the band"

test band-within "the worst of a part of the band, with the worse end outside it and then inside it" -body {
    set result {}
    foreach first_worse {1 0} {
        set band [nisku::chain::band [synthetic_band $first_worse]]
        set kept [nisku::chain::band_within $band 10e9 15e9]
        lappend result [lindex $kept 0] [format %.3f [dict get [nisku::chain::band_worst $kept] worst_state_err_deg]]
    }
    return $result
} -result {15e9 3.000 15e9 6.000}

test band-within-none "no frequency in range fails" -body {
    nisku::chain::band_within [nisku::chain::band [synthetic_band 1]] 10e9 12e9
} -returnCodes error -result "no frequency between 10e9 and 12e9 Hz"

cleanupTests
