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

cleanupTests
