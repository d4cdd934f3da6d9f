source [file join [file dirname [info script]] common.tcl]

test printed-1 "codes of a trim log" -body {
    nisku::bench::printed_codes [file join $::cases trim_log_good.txt]
} -result {180 2 90 1 45 3 22 0 11 1}

test printed-2 "figures of a trim log" -body {
    set figures [nisku::bench::read_printed [file join $::cases trim_log_good.txt]]
    list [dict get $figures bit90_step_deg] [dict get $figures step180_err_deg] [dict size $figures]
} -result {89.7611 -0.8600 9}

test printed-3 "a code out of range fails" -body {
    nisku::bench::printed_codes [file join $::cases trim_log_bad_code.txt]
} -returnCodes error -match glob -result "*code45 is '4', not 0 to 3"

test printed-4 "a garbled figure fails" -body {
    nisku::bench::printed_codes [file join $::cases trim_log_garbled.txt]
} -returnCodes error -match glob -result "code22 in * is not a number: 'zero'"

test printed-5 "a missing code fails" -body {
    nisku::bench::printed_codes [file join $::cases trim_log_missing.txt]
} -returnCodes error -match glob -result "*: no code11"

test printed-6 "a missing log fails" -body {
    nisku::bench::printed_codes [file join $::cases no_such_log.txt]
} -returnCodes error -match glob -result "no bench log *"

test state-1 "state commands set phase180 first and name the file by its bits" -body {
    nisku::bench::state_commands 17 band
} -result {{alterparam b180=1} {alterparam b90=0} {alterparam b45=0} {alterparam b22=0} {alterparam b11=1} reset run {wrdata band_10001.txt s_1_1 s_2_1 s_1_2 s_2_2} destroy}

test run-1 "the one run folder under a pattern" -setup {
    set top [file join /tmp nisku_runs_one_[pid]]
    file mkdir [file join $top tt_t180_2.0]
} -body {
    file tail [nisku::bench::one_run [file join $top tt_*] sweep]
} -cleanup {
    file delete -force $top
} -result tt_t180_2.0

test run-2 "no run folder fails" -body {
    nisku::bench::one_run [file join $::cases no_such_run_*] sweep
} -returnCodes error -match glob -result "expected one sweep run at *, found 0"

test run-3 "two run folders fail" -setup {
    set top [file join /tmp nisku_runs_two_[pid]]
    file mkdir [file join $top tt_a] [file join $top tt_b]
} -body {
    nisku::bench::one_run [file join $top tt_*] sweep
} -cleanup {
    file delete -force $top
} -returnCodes error -match glob -result "expected one sweep run at *, found 2"

cleanupTests
