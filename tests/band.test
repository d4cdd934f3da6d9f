source [file join [file dirname [info script]] common.tcl]

proc sweep_rows {phases} {
    set rows {}
    foreach {frequency degrees} $phases {
        set radians [expr {$degrees * acos(-1) / 180.0}]
        set s21 [list [expr {0.7 * cos($radians)}] [expr {0.7 * sin($radians)}]]
        lappend rows [dict create frequency $frequency s11 {0.1 0.0} s21 $s21 s12 $s21 s22 {0.1 0.0}]
    }
    return $rows
}

test steps-1 "steps from reference and delayed sweeps" -body {
    set reference [sweep_rows {9e9 -10.0 12e9 -20.0 15e9 -30.0}]
    set delayed [sweep_rows {9e9 -95.0 12e9 -110.0 15e9 -127.0}]
    set steps [nisku::band::steps $reference $delayed 90.0]
    lmap value $steps {format %.2f $value}
} -result {9000000000.00 85.00 12000000000.00 90.00 15000000000.00 97.00}

test steps-2 "swapped states read far off, not as the same step" -body {
    set reference [sweep_rows {12e9 -20.0}]
    set delayed [sweep_rows {12e9 -110.0}]
    format %.2f [nisku::band::step_at [nisku::band::steps $delayed $reference 90.0] 12e9]
} -result 270.00

test steps-3 "sweeps of unequal length fail" -body {
    nisku::band::steps [sweep_rows {9e9 0.0 12e9 0.0}] [sweep_rows {9e9 -90.0}] 90.0
} -returnCodes error -match glob -result "*differ in length*"

test extremes-1 "least and greatest over sweeps, in both orders, band edges kept" -body {
    set first {9e9 85.0 12e9 90.0 15e9 97.0 18e9 120.0}
    set second {9e9 88.0 12e9 91.0 15e9 99.5 6e9 40.0}
    list [nisku::band::extremes [list $first $second] 9e9 15e9] \
        [nisku::band::extremes [list $second $first] 9e9 15e9]
} -result {{85.0 99.5} {85.0 99.5}}

test extremes-2 "no point in the band fails" -body {
    nisku::band::extremes [list {6e9 40.0}] 9e9 15e9
} -returnCodes error -match glob -result "no step*"

test ideal-1 "broadband condition with Zp = Z0" -body {
    format %.2f [expr {[nisku::band::broadband_theta 1.0] * 180.0 / acos(-1)}]
} -result 36.62

test ideal-2 "ideal curve from the line equations" -body {
    lmap frequency {9e9 12e9 15e9} {format %.1f [nisku::band::ideal_step $frequency]}
} -result {92.1 90.0 93.0}

test ideal-3 "ideal curve with a 32.5 ohm stub on the broadband condition" -body {
    list [format %.2f [expr {[nisku::band::broadband_theta 0.65] * 180.0 / acos(-1)}]] \
        [lmap frequency {9e9 12e9 15e9} {format %.1f [nisku::band::ideal_step $frequency 32.5]}]
} -result {57.69 {91.8 90.0 92.7}}

foreach {order low high} {first -3.0 2.0 second 2.0 -3.0} {
    test ideal-deviation-$order "largest distance from the ideal curve, $order order" -body {
        set sweep {}
        foreach frequency {9e9 12e9 15e9 18e9} offset [list $low 0.0 $high 7.0] {
            lappend sweep $frequency [expr {[nisku::band::ideal_step $frequency 32.5] + $offset}]
        }
        format %.3f [nisku::band::ideal_deviation $sweep 9e9 15e9 32.5]
    } -result 3.000
}

test ideal-deviation-empty "no point in the band fails" -body {
    nisku::band::ideal_deviation {18e9 90.0} 9e9 15e9
} -returnCodes error -match glob -result "no step*"

cleanupTests
