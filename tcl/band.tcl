namespace eval nisku::band {
    namespace export *
}

# step of a bit at every frequency, from the rows of its reference and delayed states
proc nisku::band::steps {reference_rows delayed_rows nominal} {
    if {[llength $reference_rows] != [llength $delayed_rows]} {
        error "reference and delayed sweeps differ in length"
    }
    set steps {}
    foreach reference $reference_rows delayed $delayed_rows {
        set frequency [dict get $reference frequency]
        if {abs($frequency - [dict get $delayed frequency]) > 1e-6 * $frequency} {
            error "reference and delayed sweeps differ at $frequency Hz"
        }
        set error [nisku::figures::step_error \
            [nisku::figures::phase_deg [dict get $reference s21]] \
            [nisku::figures::phase_deg [dict get $delayed s21]] $nominal]
        lappend steps $frequency [expr {$nominal + $error}]
    }
    return $steps
}

# least and greatest step over every neighbour combination and frequency from low to high
proc nisku::band::extremes {step_sweeps low high} {
    set values {}
    foreach sweep $step_sweeps {
        foreach {frequency step} $sweep {
            if {$frequency >= $low * (1 - 1e-9) && $frequency <= $high * (1 + 1e-9)} {
                lappend values $step
            }
        }
    }
    if {[llength $values] == 0} {
        error "no step between $low and $high Hz"
    }
    list [nisku::figures::min_of $values] [nisku::figures::max_of $values]
}

proc nisku::band::step_at {sweep frequency} {
    foreach {point step} $sweep {
        if {abs($point - $frequency) <= 1e-6 * $frequency} {
            return $step
        }
    }
    error "no step at $frequency Hz"
}
