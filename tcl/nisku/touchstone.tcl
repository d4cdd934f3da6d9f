namespace eval nisku::touchstone {
    namespace export *
    variable ports {s11 s21 s12 s22}
    variable units {HZ 1 KHZ 1e3 MHZ 1e6 GHZ 1e9}
}

proc nisku::touchstone::check_order {frequencies what} {
    set previous ""
    foreach frequency $frequencies {
        if {$previous ne "" && $frequency <= $previous} {
            error "$what: frequency $frequency Hz does not follow $previous Hz"
        }
        set previous $frequency
    }
}

# %.17g keeps every bit of a double for an exact read back
proc nisku::touchstone::write_file {path rows {comments {}}} {
    variable ports
    if {[llength $rows] == 0} {
        error "$path: no rows to write"
    }
    set lines {}
    foreach comment $comments {
        lappend lines "! $comment"
    }
    lappend lines "# HZ S RI R 50"
    set frequencies {}
    foreach row $rows {
        set frequency [nisku::figures::check_number [dict get $row frequency] "frequency"]
        lappend frequencies $frequency
        set fields [list [format %.17g $frequency]]
        foreach port $ports {
            foreach part [nisku::figures::check_complex [dict get $row $port] "$port at $frequency Hz"] {
                lappend fields [format %.17g $part]
            }
        }
        lappend lines [join $fields " "]
    }
    check_order $frequencies $path

    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# option line tokens in any order, with the defaults of the format (GHZ S MA R 50)
proc nisku::touchstone::parse_options {path line} {
    variable units
    set options [dict create unit GHZ parameter S format MA reference 50]
    set tokens [regexp -all -inline {\S+} [string toupper [string range $line 1 end]]]
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        set token [lindex $tokens $index]
        if {[dict exists $units $token]} {
            dict set options unit $token
        } elseif {$token in {S Y Z H G}} {
            dict set options parameter $token
        } elseif {$token in {RI MA DB}} {
            dict set options format $token
        } elseif {$token eq "R"} {
            incr index
            dict set options reference [nisku::figures::check_number [lindex $tokens $index] "$path: reference impedance"]
        } else {
            error "$path: unknown option '$token' in '$line'"
        }
    }
    if {[dict get $options parameter] ne "S"} {
        error "$path: [dict get $options parameter] parameters, expected S"
    }
    if {[dict get $options format] ne "RI"} {
        error "$path: format [dict get $options format], expected RI"
    }
    if {[dict get $options reference] != 50.0} {
        error "$path: reference [dict get $options reference] ohm, expected 50"
    }
    return $options
}

proc nisku::touchstone::read_file {path} {
    variable units
    set options {}
    set rows {}
    set frequencies {}
    foreach line [split [nisku::files::read_text $path "Touchstone file"] "\n"] {
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$options ne ""} {
                error "$path: second option line '$line'"
            }
            set options [parse_options $path $line]
            continue
        }
        if {$options eq ""} {
            error "$path: data before the option line"
        }

        lassign [nisku::sparams::data_fields $path $line] frequency s11r s11i s21r s21i s12r s12i s22r s22i
        set scale [dict get $units [dict get $options unit]]
        if {$scale != 1} {
            set frequency [expr {$frequency * $scale}]
        }
        lappend frequencies $frequency
        lappend rows [dict create frequency $frequency \
            s11 [list $s11r $s11i] s21 [list $s21r $s21i] \
            s12 [list $s12r $s12i] s22 [list $s22r $s22i]]
    }
    if {$options eq ""} {
        error "$path: no option line"
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows"
    }
    check_order $frequencies $path
    return $rows
}
