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
