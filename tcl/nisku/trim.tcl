namespace eval nisku::trim {
    namespace export *
    variable weights {180 16 90 8 45 4 22 2 11 1}
    variable nominals {180 180.0 90 90.0 45 45.0 22 22.5 11 11.25}
}

proc nisku::trim::bits {} {
    variable weights
    return [dict keys $weights]
}

proc nisku::trim::nominal {bit} {
    variable nominals
    if {![dict exists $nominals $bit]} {
        error "unknown bit '$bit'"
    }
    return [dict get $nominals $bit]
}

# step errors of one bit at its four codes, from {reference delayed} phase pairs
proc nisku::trim::code_errors {bit angle_pairs} {
    if {[llength $angle_pairs] != 4} {
        error "bit $bit: expected 4 codes, got [llength $angle_pairs]"
    }
    set errors {}
    foreach pair $angle_pairs {
        if {[llength $pair] != 2} {
            error "bit $bit: expected a reference and a delayed phase, got '$pair'"
        }
        lappend errors [nisku::figures::step_error {*}$pair [nominal $bit]]
    }
    return $errors
}

# code whose step lies nearest the nominal, and that step
proc nisku::trim::nearest_code {bit errors} {
    if {[llength $errors] != 4} {
        error "bit $bit: expected 4 step errors, got [llength $errors]"
    }
    set best 0
    for {set code 0} {$code < 4} {incr code} {
        nisku::figures::check_number [lindex $errors $code] "step error of bit $bit"
        if {abs([lindex $errors $code]) < abs([lindex $errors $best])} {
            set best $code
        }
    }
    list $best [expr {[nominal $bit] + [lindex $errors $best]}]
}

proc nisku::trim::check_inputs {default_errors steps defaults} {
    if {[llength $default_errors] != 32} {
        error "expected 32 state errors, got [llength $default_errors]"
    }
    foreach error $default_errors {
        nisku::figures::check_number $error "state error"
    }
    foreach bit [bits] {
        if {![dict exists $steps $bit] || ![dict exists $defaults $bit]} {
            error "bit $bit has no step table or default code"
        }
        set table [dict get $steps $bit]
        if {[llength $table] != 4} {
            error "bit $bit: expected 4 step errors, got [llength $table]"
        }
        foreach value $table {
            nisku::figures::check_number $value "step error of bit $bit"
        }
        set code [dict get $defaults $bit]
        if {![string is integer -strict $code] || $code < 0 || $code > 3} {
            error "bit $bit: default code '$code' is not 0 to 3"
        }
    }
}

# state errors once each bit moves from its default code to codes
proc nisku::trim::predict {default_errors steps defaults codes} {
    variable weights
    set shifts {}
    dict for {bit weight} $weights {
        set table [dict get $steps $bit]
        dict set shifts $bit [expr {[lindex $table [dict get $codes $bit]] - [lindex $table [dict get $defaults $bit]]}]
    }
    set predicted {}
    for {set state 0} {$state < 32} {incr state} {
        set error [lindex $default_errors $state]
        dict for {bit weight} $weights {
            if {$state & $weight} {
                set error [expr {$error + [dict get $shifts $bit]}]
            }
        }
        lappend predicted [nisku::figures::wrap $error]
    }
    return $predicted
}

# joint pick over all 1024 code sets: least worst state, then least rms, then least code sum
proc nisku::trim::pick_codes {default_errors steps defaults} {
    check_inputs $default_errors $steps $defaults
    set tolerance 1e-9
    set best {}
    for {set set_index 0} {$set_index < 1024} {incr set_index} {
        set codes {}
        set code_sum 0
        set shift 0
        foreach bit [bits] {
            set code [expr {($set_index >> $shift) & 3}]
            dict set codes $bit $code
            incr code_sum $code
            incr shift 2
        }
        set predicted [predict $default_errors $steps $defaults $codes]
        set worst [nisku::figures::worst_state_error $predicted]
        set rms [nisku::figures::rms_phase_error $predicted]
        if {$best eq ""} {
            set better 1
        } elseif {$worst < [dict get $best worst] - $tolerance} {
            set better 1
        } elseif {$worst > [dict get $best worst] + $tolerance} {
            set better 0
        } elseif {$rms < [dict get $best rms] - $tolerance} {
            set better 1
        } elseif {$rms > [dict get $best rms] + $tolerance} {
            set better 0
        } else {
            set better [expr {$code_sum < [dict get $best code_sum]}]
        }
        if {$better} {
            set best [dict create codes $codes worst $worst rms $rms code_sum $code_sum]
        }
    }
    return $best
}
