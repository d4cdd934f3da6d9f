source [file join [file dirname [info script]] common.tcl]

proc known_rows {} {
    list \
        {frequency 9000000000 s11 {0.1 -0.2} s21 {0.5 -0.25} s12 {0.45 -0.3} s22 {0.05 0.15}} \
        [dict create frequency 9.05e9 s11 [list [expr {1.0 / 3.0}] -2.5e-7] s21 [list [expr {sqrt(0.5)}] [expr {-acos(-1) / 7.0}]] \
            s12 {-0.4 1e-300} s22 [list [expr {exp(-1.0)}] 0.0]] \
        {frequency 12000000000 s11 {0.0 0.0} s21 {-0.6 0.7} s12 {-0.6 0.7} s22 {0.2 -0.1}}
}

proc scratch_file {} {
    close [file tempfile path nisku.s2p]
    return $path
}

proc unwritten_file {} {
    set path [scratch_file]
    file delete $path
    return $path
}

proc same_rows {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        foreach key {frequency s11 s21 s12 s22} {
            foreach x [dict get $a $key] y [dict get $b $key] {
                if {abs($x - $y) > 1e-12 * max(abs($x), 1e-300)} {
                    return 0
                }
            }
        }
    }
    return 1
}

test write-1 "a known two-port reads back equal" -setup {
    set path [scratch_file]
} -body {
    nisku::touchstone::write_file $path [known_rows] {"chain state 0" "trim codes 1 1 1 1 1"}
    same_rows [known_rows] [nisku::touchstone::read_file $path]
} -cleanup {
    file delete $path
} -result 1

test write-2 "comments, option line and the two-port column order" -setup {
    set path [scratch_file]
} -body {
    nisku::touchstone::write_file $path [known_rows] {"chain state 0"}
    set lines [split [nisku::files::read_text $path "Touchstone file"] "\n"]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [llength $lines]
} -cleanup {
    file delete $path
} -result {{! chain state 0} {# HZ S RI R 50} {9000000000 0.10000000000000001 -0.20000000000000001 0.5 -0.25 0.45000000000000001 -0.29999999999999999 0.050000000000000003 0.14999999999999999} 6}

test write-empty "no rows fail" -body {
    nisku::touchstone::write_file [unwritten_file] {}
} -returnCodes error -match glob -result "*no rows to write"

test write-garbled "a garbled value fails and nothing is written" -setup {
    set path [unwritten_file]
} -body {
    set rows [known_rows]
    lset rows 1 [dict replace [lindex $rows 1] s12 {-0.4 y}]
    list [catch {nisku::touchstone::write_file $path $rows} message] $message [file exists $path]
} -result {1 {s12 at 9.05e9 Hz is not a number: 'y'} 0}

test write-order "frequencies out of order fail" -body {
    nisku::touchstone::write_file [unwritten_file] [lreverse [known_rows]]
} -returnCodes error -match glob -result "*frequency 9.05e9 Hz does not follow 12000000000 Hz"

test read-ghz "frequencies in GHz are converted" -body {
    set rows [nisku::touchstone::read_file [file join $::cases touchstone_ghz.s2p]]
    list [llength $rows] [near 9.05e9 [dict get [lindex $rows 0] frequency] 1e-3] \
        [near 9.1e9 [dict get [lindex $rows 1] frequency] 1e-3] [dict get [lindex $rows 1] s21]
} -result {2 1 1 {0.49 -0.27}}

test read-mhz "frequencies in MHz, lower case options and a trailing comment" -body {
    set row [lindex [nisku::touchstone::read_file [file join $::cases touchstone_mhz.s2p]] 0]
    list [near 9.05e9 [dict get $row frequency] 1e-3] [dict get $row s11] [dict get $row s21] \
        [dict get $row s12] [dict get $row s22]
} -result {1 {0.1 -0.2} {0.5 -0.25} {0.45 -0.3} {0.05 0.15}}

foreach {name file message} {
    no-option touchstone_no_option.s2p "*data before the option line"
    magnitude-angle touchstone_ma.s2p "*format MA, expected RI"
    default-format touchstone_default_format.s2p "*format MA, expected RI"
    reference touchstone_75_ohm.s2p "*reference 75 ohm, expected 50"
    admittance touchstone_y.s2p "*Y parameters, expected S"
    unit touchstone_thz.s2p "*unknown option 'THZ'*"
    eight-columns touchstone_eight_columns.s2p "*expected 9 columns*"
    eleven-columns touchstone_eleven_columns.s2p "*expected 9 columns*"
    garbled touchstone_garbled.s2p "*not a number '-0.2S'"
    no-data touchstone_no_data.s2p "*no data rows"
    descending touchstone_descending.s2p "*does not follow*"
    two-options touchstone_two_options.s2p "*second option line*"
    missing touchstone_no_such_file.s2p "no Touchstone file*"
} {
    test read-$name "bad input fails: $name" -body {
        nisku::touchstone::read_file [file join $::cases $file]
    } -returnCodes error -match glob -result $message
}

test chain-sweep "chain rows of one state over frequency write and read back" -setup {
    set path [scratch_file]
} -body {
    set rows {}
    foreach frequency {9e9 12e9 15e9} degrees {-100.0 -133.3 -166.7} {
        set radians [expr {$degrees * acos(-1) / 180.0}]
        set s21 [list [expr {0.8 * cos($radians)}] [expr {0.8 * sin($radians)}]]
        lappend rows [dict create frequency $frequency s11 {0.05 0.01} s21 $s21 s12 $s21 s22 {0.02 -0.03}]
    }
    nisku::touchstone::write_file $path $rows
    lmap row [nisku::touchstone::read_file $path] {format %.1f [nisku::figures::phase_deg [dict get $row s21]]}
} -cleanup {
    file delete $path
} -result {-100.0 -133.3 -166.7}

cleanupTests
