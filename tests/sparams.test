source [file join [file dirname [info script]] common.tcl]

test read-1 "two rows from a wrdata file" -body {
    set rows [nisku::sparams::read_file [file join $::cases sparams_two_rows.txt]]
    set row [nisku::sparams::at_frequency $rows 12e9]
    list [llength $rows] [dict get $row s21] [format %.3f [nisku::figures::phase_deg [dict get $row s21]]]
} -result {2 {0.0 -0.5} -90.000}

test read-2 "ports are not swapped" -body {
    set row [lindex [nisku::sparams::read_file [file join $::cases sparams_two_rows.txt]] 0]
    list [dict get $row s11] [dict get $row s22]
} -result {{0.1 0.0} {0.0 0.2}}

test read-3 "missing file fails" -body {
    nisku::sparams::read_file [file join $::cases no_such_file.txt]
} -returnCodes error -match glob -result "no S-parameter file*"

test read-4 "short row fails" -body {
    nisku::sparams::read_file [file join $::cases sparams_short_row.txt]
} -returnCodes error -match glob -result "*expected 9 columns*"

test read-5 "wrong header fails" -body {
    nisku::sparams::read_file [file join $::cases sparams_bad_header.txt]
} -returnCodes error -match glob -result "*unexpected header*"

test read-6 "garbled number fails" -body {
    nisku::sparams::read_file [file join $::cases sparams_garbled.txt]
} -returnCodes error -match glob -result "*not a number*"

test read-7 "frequency not simulated fails" -body {
    nisku::sparams::at_frequency [nisku::sparams::read_file [file join $::cases sparams_two_rows.txt]] 13e9
} -returnCodes error -match glob -result "no row at*"

test read-8 "ports 3 and 4 of a larger analysis" -body {
    set row [lindex [nisku::sparams::read_file [file join $::cases sparams_ports_3_4.txt]] 0]
    list [dict get $row s11] [dict get $row s21] [dict get $row s22]
} -result {{0.0 0.1} {0.0 -0.5} {0.2 0.0}}

test read-9 "transfer columns in the wrong order fail" -body {
    nisku::sparams::read_file [file join $::cases sparams_swapped_ports.txt]
} -returnCodes error -match glob -result "*unexpected header*"

cleanupTests
