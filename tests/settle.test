source [file join [file dirname [info script]] common.tcl]

# output of an inverter after an edge at 1 ns: it jumps by kick from its rail and returns with tau
proc recovery {rail kick tau} {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 10e-12}]
        lappend times $time
        if {$time < 1e-9} {
            lappend values [expr {1.2 - $rail}]
        } else {
            lappend values [expr {$rail + $kick * exp(-($time - 1e-9) / $tau)}]
        }
    }
    list $times $values
}

test edges-1 "a rise then a fall, interpolated between samples" -body {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}
    set values {0 0 1.2 1.2 0 0}
    set found [nisku::settle::edges $times $values 0.6]
    list [near 1.5e-9 [lindex $found 0] 1e-15] [lindex $found 1] [near 3.5e-9 [lindex $found 2] 1e-15] [lindex $found 3]
} -result {1 rise 1 fall}

test edges-2 "a sample exactly on the level counts once" -body {
    llength [nisku::settle::edges {0 1 2 3} {0 0.6 1.2 1.2} 0.6]
} -result 2

test edges-3 "unequal lists fail" -body {
    nisku::settle::edges {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result "*one length*"

test deviation-1 "distance from the rail at the end of a hold, either rail" -body {
    set results {}
    foreach {rail kick} {1.2 -0.2 0.0 0.2} {
        lassign [recovery $rail $kick 2e-9] times values
        lappend results [near [expr {0.2 * exp(-9.0)}] [nisku::settle::deviation $times $values $rail 19e-9 20e-9] 1e-6]
    }
    set results
} -result {1 1}

test deviation-2 "a window with no sample fails" -body {
    lassign [recovery 0.0 0.2 2e-9] times values
    nisku::settle::deviation $times $values 0.0 30e-9 31e-9
} -returnCodes error -match glob -result "*no sample*"

test settling-1 "time to stay within 10 mV is tau ln(kick/band)" -body {
    set results {}
    foreach tau {2e-9 1e-9} {
        lassign [recovery 0.0 0.2 $tau] times values
        set expected [expr {$tau * log(0.2 / 0.01)}]
        lappend results [near $expected [nisku::settle::settling_time $times $values 0.0 1e-9 20e-9 0.01] 15e-12]
    }
    set results
} -result {1 1}

test settling-2 "a wave still outside the band at the stop fails" -body {
    lassign [recovery 0.0 0.2 2e-9] times values
    nisku::settle::settling_time $times $values 0.0 1e-9 5e-9 0.01
} -returnCodes error -match glob -result "*not within*"

test settling-3 "the wrong rail never settles" -body {
    lassign [recovery 1.2 -0.2 2e-9] times values
    nisku::settle::settling_time $times $values 0.0 1e-9 20e-9 0.01
} -returnCodes error -match glob -result "*not within*"
