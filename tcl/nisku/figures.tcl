namespace eval nisku::figures {
    namespace export *
    variable nominal_step 11.25
}

proc nisku::figures::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

proc nisku::figures::check_number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

proc nisku::figures::check_complex {value what} {
    if {[llength $value] != 2} {
        error "$what is not a complex pair: '$value'"
    }
    foreach part $value {
        check_number $part $what
    }
    return $value
}

proc nisku::figures::phase_deg {value} {
    lassign [check_complex $value "complex value"] re im
    if {$re == 0.0 && $im == 0.0} {
        error "phase of zero is undefined"
    }
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

proc nisku::figures::magnitude_db {value} {
    lassign [check_complex $value "complex value"] re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0.0} {
        error "magnitude of zero has no level in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc nisku::figures::return_loss_db {value} {
    return [expr {-[magnitude_db $value]}]
}

# step error of one bit, wrapped after the nominal is taken off so 180 never jumps
proc nisku::figures::step_error {reference_deg delayed_deg nominal} {
    foreach {value what} [list $reference_deg "reference phase" $delayed_deg "delayed phase" $nominal "nominal step"] {
        check_number $value $what
    }
    return [wrap [expr {$reference_deg - $delayed_deg - $nominal}]]
}

proc nisku::figures::state_errors {phases_deg} {
    variable nominal_step
    if {[llength $phases_deg] != 32} {
        error "expected 32 state phases, got [llength $phases_deg]"
    }
    set reference [check_number [lindex $phases_deg 0] "phase of state 0"]
    set errors {}
    set state 0
    foreach phase $phases_deg {
        check_number $phase "phase of state $state"
        lappend errors [wrap [expr {$reference - $phase - $nominal_step * $state}]]
        incr state
    }
    return $errors
}

proc nisku::figures::rms_phase_error {errors} {
    if {[llength $errors] != 32} {
        error "expected 32 state errors, got [llength $errors]"
    }
    set sum 0.0
    foreach error [lrange $errors 1 end] {
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum / 31.0)}]
}

proc nisku::figures::worst_state_error {errors} {
    if {[llength $errors] != 32} {
        error "expected 32 state errors, got [llength $errors]"
    }
    set worst 0.0
    foreach error [lrange $errors 1 end] {
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

proc nisku::figures::rms_amplitude_error {gains_db} {
    if {[llength $gains_db] != 32} {
        error "expected 32 state gains, got [llength $gains_db]"
    }
    set sum 0.0
    foreach gain $gains_db {
        set sum [expr {$sum + [check_number $gain "gain"]}]
    }
    set mean [expr {$sum / 32.0}]
    set sum 0.0
    foreach gain $gains_db {
        set sum [expr {$sum + ($gain - $mean) ** 2}]
    }
    return [expr {sqrt($sum / 32.0)}]
}

proc nisku::figures::min_of {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [::tcl::mathfunc::min {*}$values]
}

proc nisku::figures::max_of {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [::tcl::mathfunc::max {*}$values]
}
