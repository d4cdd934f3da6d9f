namespace eval nisku::chain {
    namespace export *
    variable frequency 12e9
}

# state s in the file name as its five control bits, phase180 first
proc nisku::chain::state_file {directory prefix state} {
    set bits ""
    foreach weight {16 8 4 2 1} {
        append bits [expr {($state & $weight) ? 1 : 0}]
    }
    return [file join $directory ${prefix}_$bits.txt]
}

proc nisku::chain::read_states {directory prefix} {
    set rows {}
    for {set state 0} {$state < 32} {incr state} {
        lappend rows [read_states_one $directory $prefix $state]
    }
    return $rows
}

proc nisku::chain::summary {rows} {
    if {[llength $rows] != 32} {
        error "expected 32 states, got [llength $rows]"
    }
    set phases {}
    set gains {}
    set input_losses {}
    set output_losses {}
    foreach row $rows {
        lappend phases [nisku::figures::phase_deg [dict get $row s21]]
        lappend gains [nisku::figures::magnitude_db [dict get $row s21]]
        lappend input_losses [nisku::figures::return_loss_db [dict get $row s11]]
        lappend output_losses [nisku::figures::return_loss_db [dict get $row s22]]
    }
    set errors [nisku::figures::state_errors $phases]

    set figures [dict create]
    dict set figures worst_state_err_deg [nisku::figures::worst_state_error $errors]
    dict set figures rms_phase_deg [nisku::figures::rms_phase_error $errors]
    dict set figures il_max_db [expr {-[nisku::figures::min_of $gains]}]
    dict set figures rms_amp_db [nisku::figures::rms_amplitude_error $gains]
    dict set figures rl_in_min_db [nisku::figures::min_of $input_losses]
    dict set figures rl_out_min_db [nisku::figures::min_of $output_losses]
    foreach {bit weight} {180 16 90 8 45 4 22 2 11 1} {
        dict set figures step${bit}_err_deg [lindex $errors $weight]
    }
    dict set figures errors $errors
    return $figures
}

proc nisku::chain::print_figures {figures {names {}}} {
    if {$names eq ""} {
        set names [dict keys $figures]
    }
    foreach name $names {
        set value [dict get $figures $name]
        if {[llength $value] == 1} {
            puts [format "%s = %.4f" $name $value]
        }
    }
}

proc nisku::chain::read_states_one {directory prefix state} {
    variable frequency
    nisku::sparams::at_frequency [nisku::sparams::read_file [state_file $directory $prefix $state]] $frequency
}

# 32 sweeps, one a state, that share one frequency grid
proc nisku::chain::read_sweeps {directory prefix} {
    set sweeps {}
    for {set state 0} {$state < 32} {incr state} {
        lappend sweeps [nisku::sparams::read_file [state_file $directory $prefix $state]]
    }
    return $sweeps
}

# chain figures at every frequency of the sweeps, as a list of frequency and figures
proc nisku::chain::band {sweeps} {
    if {[llength $sweeps] != 32} {
        error "expected 32 state sweeps, got [llength $sweeps]"
    }
    set points [llength [lindex $sweeps 0]]
    set band {}
    for {set index 0} {$index < $points} {incr index} {
        set rows {}
        set frequency [dict get [lindex $sweeps 0 $index] frequency]
        set state 0
        foreach sweep $sweeps {
            if {[llength $sweep] != $points} {
                error "state $state has [llength $sweep] frequencies, state 0 has $points"
            }
            set row [lindex $sweep $index]
            if {abs([dict get $row frequency] - $frequency) > 1e-6 * $frequency} {
                error "state $state is at [dict get $row frequency] Hz where state 0 is at $frequency Hz"
            }
            lappend rows $row
            incr state
        }
        lappend band $frequency [summary $rows]
    }
    return $band
}

# worst of each figure over the band, with the frequency of the worst rms phase error
proc nisku::chain::band_worst {band} {
    if {[llength $band] == 0} {
        error "no frequencies in the band"
    }
    set worst {}
    foreach {frequency figures} $band {
        if {![dict exists $worst rms_phase_deg] || [dict get $figures rms_phase_deg] > [dict get $worst rms_phase_deg]} {
            dict set worst rms_phase_deg [dict get $figures rms_phase_deg]
            dict set worst rms_phase_frequency $frequency
        }
        foreach name {worst_state_err_deg il_max_db rms_amp_db} {
            if {![dict exists $worst $name] || [dict get $figures $name] > [dict get $worst $name]} {
                dict set worst $name [dict get $figures $name]
            }
        }
        foreach name {rl_in_min_db rl_out_min_db} {
            if {![dict exists $worst $name] || [dict get $figures $name] < [dict get $worst $name]} {
                dict set worst $name [dict get $figures $name]
            }
        }
    }
    return $worst
}

# the points of a band from low to high, ends included
proc nisku::chain::band_within {band low high} {
    set kept {}
    foreach {frequency figures} $band {
        if {[nisku::band::in_band $frequency $low $high]} {
            lappend kept $frequency $figures
        }
    }
    if {[llength $kept] == 0} {
        error "no frequency between $low and $high Hz"
    }
    return $kept
}

# relative phase of each state, unwrapped onto its nominal, for plots
proc nisku::chain::relative_phases {figures} {
    set phases {}
    set state 0
    foreach error [dict get $figures errors] {
        lappend phases [expr {11.25 * $state + $error}]
        incr state
    }
    return $phases
}
