namespace eval nisku::sparams {
    namespace export *
}

# read a file from ngspice's wrdata of s_p_p s_q_p s_p_q s_q_q with wr_singlescale and wr_vecnames
proc nisku::sparams::read_file {path} {
    set lines [split [string trim [nisku::files::read_text $path "S-parameter file"]] "\n"]

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![regexp {^s_(\d+)_\1$} [lindex $header 1] -> input]
            || ![regexp {^s_(\d+)_\d+$} [lindex $header 3] -> output]
            || $output == $input
            || $header ne [list frequency s_${input}_$input s_${input}_$input s_${output}_$input s_${output}_$input \
                s_${input}_$output s_${input}_$output s_${output}_$output s_${output}_$output]} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        lassign [data_fields $path $line] frequency s11r s11i s21r s21i s12r s12i s22r s22i
        lappend rows [dict create frequency $frequency \
            s11 [list $s11r $s11i] s21 [list $s21r $s21i] \
            s12 [list $s12r $s12i] s22 [list $s22r $s22i]]
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows"
    }
    return $rows
}

# one row at a given frequency, within a part in a million
proc nisku::sparams::at_frequency {rows frequency} {
    foreach row $rows {
        if {abs([dict get $row frequency] - $frequency) <= 1e-6 * $frequency} {
            return $row
        }
    }
    error "no row at $frequency Hz"
}

# frequency and the real and imaginary parts of s11 s21 s12 s22 on one data line
proc nisku::sparams::data_fields {path line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 9} {
        error "$path: expected 9 columns in '$line'"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "$path: not a number '$field'"
        }
    }
    return $fields
}
