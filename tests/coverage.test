source [file join [file dirname [info script]] common.tcl]

test limits-1 "corners and rows of a limits file" -body {
    lassign [nisku::coverage::read_limits [file join $::cases limits_small.toml]] corners rows
    list $corners [lmap row $rows {dict get $row name}] [dict get [lindex $rows 1] corners] \
        [dict get [lindex $rows 2] samples] [dict get [lindex $rows 3] stretch]
} -result {{tt ss_hot} {loss current spread band} tt 2 true}

test limits-2 "a missing limits file fails" -body {
    nisku::coverage::read_limits [file join $::cases no_limits.toml]
} -returnCodes error -match glob -result "no limits file*"

test missing-1 "every place measured" -body {
    lassign [nisku::coverage::read_limits [file join $::cases limits_small.toml]] corners rows
    nisku::coverage::missing $corners $rows [nisku::coverage::read_values [file join $::cases values_complete.csv]]
} -result {}

test missing-2 "a corner not run is found" -body {
    lassign [nisku::coverage::read_limits [file join $::cases limits_small.toml]] corners rows
    nisku::coverage::missing $corners $rows [nisku::coverage::read_values [file join $::cases values_missing_corner.csv]]
} -result {{loss at ss_hot}}

test missing-3 "a sample not run is found" -body {
    lassign [nisku::coverage::read_limits [file join $::cases limits_small.toml]] corners rows
    set values [nisku::coverage::read_values [file join $::cases values_complete.csv]]
    nisku::coverage::missing $corners $rows [lsearch -all -inline -not -exact $values {spread {tt sample 2}}]
} -result {{spread at tt sample 2}}

test values-1 "a garbled value fails" -body {
    nisku::coverage::read_values [file join $::cases values_garbled.csv]
} -returnCodes error -match glob -result "*garbled*"

test values-2 "an unexpected header fails" -body {
    nisku::coverage::read_values [file join $::cases values_bad_header.csv]
} -returnCodes error -match glob -result "*unexpected header*"

test values-3 "a missing values file fails" -body {
    nisku::coverage::read_values [file join $::cases no_values.csv]
} -returnCodes error -match glob -result "no values file*"

cleanupTests
