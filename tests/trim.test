source [file join [file dirname [info script]] common.tcl]

# state errors at the default codes for given step errors, with no loading
proc default_errors {step_errors} {
    set weights {180 16 90 8 45 4 22 2 11 1}
    set errors {}
    for {set state 0} {$state < 32} {incr state} {
        set error 0.0
        dict for {bit weight} $weights {
            if {$state & $weight} {
                set error [expr {$error + [dict get $step_errors $bit]}]
            }
        }
        lappend errors $error
    }
    return $errors
}

proc flat_steps {} {
    dict create 180 {0.0 0.0 0.0 0.0} 90 {0.0 0.0 0.0 0.0} 45 {0.0 0.0 0.0 0.0} \
        22 {0.0 0.0 0.0 0.0} 11 {0.0 0.0 0.0 0.0}
}

proc zero_defaults {} {
    dict create 180 0 90 0 45 0 22 0 11 0
}

test codes-1 "180 degree bit across the cut returns code 2 with the reference at +40 and -40" -body {
    set picks {}
    foreach reference {40.0 -40.0} {
        set pairs {}
        foreach step {174.5 177.5 180.5 183.5} {
            lappend pairs [list $reference [nisku::figures::wrap [expr {$reference - $step}]]]
        }
        set steps [flat_steps]
        dict set steps 180 [nisku::trim::code_errors 180 $pairs]
        set defaults [zero_defaults]
        dict set defaults 180 1
        set errors [default_errors {180 -2.5 90 0.0 45 0.0 22 0.0 11 0.0}]
        set pick [nisku::trim::pick_codes $errors $steps $defaults]
        lappend picks [dict get $pick codes 180] [format %.2f [dict get $pick worst]]
    }
    set picks
} -result {2 0.50 2 0.50}

test codes-2 "code errors keep their sign" -body {
    set errors [nisku::trim::code_errors 90 {{10.0 -78.0} {10.0 -79.0} {10.0 -80.0} {10.0 -81.0}}]
    format "%.1f %.1f %.1f %.1f" {*}$errors
} -result {-2.0 -1.0 0.0 1.0}

# every bit's nearest code errs +1.4 and the next one -1.6, in both code orders
foreach {order table defaults_code} {ascending {-4.6 -1.6 1.4 4.4} 2 descending {4.4 1.4 -1.6 -4.6} 1} {
    test joint-$order "joint pick against the nearest codes, codes $order" -body {
        set steps {}
        set defaults {}
        foreach bit {180 90 45 22 11} {
            dict set steps $bit $table
            dict set defaults $bit $defaults_code
        }
        set errors [default_errors {180 1.4 90 1.4 45 1.4 22 1.4 11 1.4}]
        set nearest [nisku::trim::predict $errors $steps $defaults $defaults]
        set pick [nisku::trim::pick_codes $errors $steps $defaults]
        set positive 0
        dict for {bit code} [dict get $pick codes] {
            if {[lindex $table $code] == 1.4} {
                incr positive
            } elseif {[lindex $table $code] != -1.6} {
                incr positive 100
            }
        }
        list [format %.2f [lindex $nearest 31]] [format %.2f [dict get $pick worst]] $positive
    } -result {7.00 4.20 3}
}

foreach {order table code} {rising {-3.1 -1.2 0.7 2.6} 2 falling {2.6 0.7 -1.2 -3.1} 1} {
    test nearest-$order "nearest code to the nominal, codes $order" -body {
        lassign [nisku::trim::nearest_code 45 $table] picked step
        list $picked [format %.2f $step]
    } -result [list $code 45.70]
}

test nearest-garbled "a garbled step fails" -body {
    nisku::trim::nearest_code 90 {0.1 0.2 x 0.3}
} -returnCodes error -match glob -result "step error of bit 90 is not a number*"

test nearest-short "three codes fail" -body {
    nisku::trim::nearest_code 90 {0.1 0.2 0.3}
} -returnCodes error -match glob -result "bit 90: expected 4 step errors*"

test tie-1 "equal worst and rms go to the lower code sum" -body {
    set steps [flat_steps]
    dict set steps 11 {0.5 0.0 0.5 0.0}
    set defaults [zero_defaults]
    set errors [default_errors {180 0.0 90 0.0 45 0.0 22 0.0 11 0.5}]
    dict get [nisku::trim::pick_codes $errors $steps $defaults] codes
} -result {180 0 90 0 45 0 22 0 11 1}

foreach {order table expected} {first {-2.5 1.0 -1.0 3.5} 2 second {-1.0 1.0 -2.5 3.5} 0} {
    test tie-rms-$order "equal worst goes to the lower rms, $order order" -body {
        set steps [flat_steps]
        dict set steps 180 {3.0 3.0 3.0 3.0}
        dict set steps 11 $table
        set defaults [zero_defaults]
        dict set defaults 11 1
        set errors [default_errors {180 3.0 90 0.0 45 0.0 22 0.0 11 1.0}]
        set pick [nisku::trim::pick_codes $errors $steps $defaults]
        list [dict get $pick codes 11] [format %.2f [dict get $pick worst]]
    } -result [list $expected 3.00]
}

test garbled-1 "a garbled step entry fails" -body {
    set steps [flat_steps]
    dict set steps 45 {0.0 0.1 x 0.3}
    nisku::trim::pick_codes [lrepeat 32 0.0] $steps [zero_defaults]
} -returnCodes error -match glob -result "*bit 45*"

test garbled-2 "three codes fail" -body {
    set steps [flat_steps]
    dict set steps 22 {0.0 0.1 0.2}
    nisku::trim::pick_codes [lrepeat 32 0.0] $steps [zero_defaults]
} -returnCodes error -match glob -result "*expected 4*"

test garbled-3 "a missing bit fails" -body {
    set steps [flat_steps]
    dict unset steps 90
    nisku::trim::pick_codes [lrepeat 32 0.0] $steps [zero_defaults]
} -returnCodes error -match glob -result "bit 90*"

test garbled-4 "a default code out of range fails" -body {
    set defaults [zero_defaults]
    dict set defaults 11 4
    nisku::trim::pick_codes [lrepeat 32 0.0] [flat_steps] $defaults
} -returnCodes error -match glob -result "*not 0 to 3*"

test garbled-5 "31 state errors fail" -body {
    nisku::trim::pick_codes [lrepeat 31 0.0] [flat_steps] [zero_defaults]
} -returnCodes error -match glob -result "*expected 32*"

cleanupTests
