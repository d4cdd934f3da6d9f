source [file join [file dirname [info script]] common.tcl]

test wrap-1 "wrap folds onto (-180, 180]" -body {
    list [nisku::figures::wrap 190] [nisku::figures::wrap -180] [nisku::figures::wrap 180] \
        [nisku::figures::wrap 540] [nisku::figures::wrap -190]
} -result {-170.0 180.0 180.0 180.0 170.0}

test phase-1 "phase quadrants and sign" -body {
    list [nisku::figures::phase_deg {0 1}] [nisku::figures::phase_deg {0 -1}] [nisku::figures::phase_deg {-1 0}]
} -result {90.0 -90.0 180.0}

test magnitude-1 "half amplitude is -6.02 dB" -body {
    near -6.0206 [nisku::figures::magnitude_db {0.3 -0.4}] 1e-4
} -result 1

test magnitude-2 "return loss of 0.1 is 20 dB" -body {
    near 20.0 [nisku::figures::return_loss_db {0 0.1}]
} -result 1

test magnitude-3 "zero has no level" -body {
    nisku::figures::magnitude_db {0 0}
} -returnCodes error -match glob -result "*zero*"

test phase-2 "garbled complex value fails" -body {
    nisku::figures::phase_deg {0.1 abc}
} -returnCodes error -match glob -result "*not a number*"

test step-1 "180 degree step across the cut, reference at +40 and -40" -body {
    set results {}
    foreach reference {40.0 -40.0} {
        foreach step {177.5 180.5} {
            set delayed [nisku::figures::wrap [expr {$reference - $step}]]
            lappend results [format %.3f [nisku::figures::step_error $reference $delayed 180]]
        }
    }
    set results
} -result {-2.500 0.500 -2.500 0.500}

test step-2 "a short step errs negative" -body {
    nisku::figures::step_error 10.0 -78.0 90.0
} -result -2.0

test state-1 "ideal chain has no error" -body {
    set errors [nisku::figures::state_errors [chain_phases 37.0 {}]]
    nisku::figures::worst_state_error $errors
} -result 0.0

test state-2 "extra delay in a state reads as a positive error" -body {
    set errors [nisku::figures::state_errors [chain_phases -150.0 {5 2.0 31 -3.0}]]
    list [format %.3f [lindex $errors 5]] [format %.3f [lindex $errors 31]] [near 0.0 [lindex $errors 4]]
} -result {2.000 -3.000 1}

test state-3 "31 phases fail" -body {
    nisku::figures::state_errors [lrange [chain_phases 0.0 {}] 1 end]
} -returnCodes error -match glob -result "*expected 32*"

test state-4 "garbled phase fails" -body {
    nisku::figures::state_errors [lreplace [chain_phases 0.0 {}] 7 7 nan?]
} -returnCodes error -match glob -result "*state 7*"

test rms-1 "rms over the 31 states, state 0 left out" -body {
    set errors [lrepeat 32 2.0]
    lset errors 0 100.0
    nisku::figures::rms_phase_error $errors
} -result 2.0

test rms-2 "rms of one error of 31" -body {
    set errors [lrepeat 32 0.0]
    lset errors 9 [expr {sqrt(31.0)}]
    near 1.0 [nisku::figures::rms_phase_error $errors]
} -result 1

test worst-1 "worst is the largest magnitude, both orders" -body {
    set first [lrepeat 32 0.0]
    lset first 3 -5.0
    lset first 9 3.0
    set second [lrepeat 32 0.0]
    lset second 3 3.0
    lset second 9 -5.0
    list [nisku::figures::worst_state_error $first] [nisku::figures::worst_state_error $second]
} -result {5.0 5.0}

test amplitude-1 "rms amplitude about the mean" -body {
    set gains [concat [lrepeat 16 -10.0] [lrepeat 16 -12.0]]
    nisku::figures::rms_amplitude_error $gains
} -result 1.0

test amplitude-2 "missing gain fails" -body {
    nisku::figures::rms_amplitude_error [lrepeat 31 -10.0]
} -returnCodes error -match glob -result "*expected 32*"

test extremes-1 "min and max in both orders" -body {
    list [nisku::figures::min_of {3.0 -1.0}] [nisku::figures::min_of {-1.0 3.0}] \
        [nisku::figures::max_of {3.0 -1.0}] [nisku::figures::max_of {-1.0 3.0}]
} -result {-1.0 -1.0 3.0 3.0}

test extremes-2 "no values fail" -body {
    nisku::figures::max_of {}
} -returnCodes error -result "no values"

cleanupTests
