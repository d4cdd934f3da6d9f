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

proc nisku::band::in_band {frequency low high} {
    expr {$frequency >= $low * (1 - 1e-9) && $frequency <= $high * (1 + 1e-9)}
}

# least and greatest step over every neighbour combination and frequency from low to high
proc nisku::band::extremes {step_sweeps low high} {
    set values {}
    foreach sweep $step_sweeps {
        foreach {frequency step} $sweep {
            if {[in_band $frequency $low $high]} {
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

# stub length that meets theta (1 + cot^2 theta) + cot theta = pi Zp/Z0, by bisection
proc nisku::band::broadband_theta {ratio} {
    set pi [expr {acos(-1)}]
    set low 0.1
    set high [expr {$pi / 2.0}]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set theta [expr {0.5 * ($low + $high)}]
        set cot [expr {1.0 / tan($theta)}]
        if {$theta * (1.0 + $cot * $cot) + $cot > $pi * $ratio} {
            set low $theta
        } else {
            set high $theta
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ideal step of the parallel resonator against a quarter-wave line, from the line equations, with the
# stub of impedance zp sized from the broadband condition
proc nisku::band::ideal_step {frequency {zp 50.0} {center 12e9} {z0 50.0}} {
    set pi [expr {acos(-1)}]
    set theta [broadband_theta [expr {$zp / $z0}]]
    set omega [expr {2.0 * $pi * $frequency}]
    set omega0 [expr {2.0 * $pi * $center}]
    set capacitance [expr {(1.0 / $zp) / tan($theta) / $omega0}]
    set susceptance [expr {$omega * $capacitance - (1.0 / $zp) / tan($theta * $frequency / $center)}]
    set reference [expr {-atan($susceptance * $z0 / 2.0) * 180.0 / $pi}]
    set line [expr {-90.0 * $frequency / $center}]
    return [expr {$reference - $line}]
}

# largest distance of a step sweep from the ideal curve within the band
proc nisku::band::ideal_deviation {sweep low high {zp 50.0}} {
    set worst ""
    foreach {frequency step} $sweep {
        if {[in_band $frequency $low $high]} {
            set deviation [expr {abs($step - [ideal_step $frequency $zp])}]
            if {$worst eq "" || $deviation > $worst} {
                set worst $deviation
            }
        }
    }
    if {$worst eq ""} {
        error "no step between $low and $high Hz"
    }
    return $worst
}
