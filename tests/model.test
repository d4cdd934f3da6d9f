source [file join [file dirname [info script]] common.tcl]

proc phasor {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

proc matched_line {degrees} {
    dict create s11 {0.0 0.0} s21 [phasor 1.0 -$degrees] s12 [phasor 1.0 -$degrees] s22 {0.0 0.0}
}

proc same_two_port {expected actual {tolerance 1e-12}} {
    foreach port {s11 s21 s12 s22} {
        if {![all_near [dict get $expected $port] [dict get $actual $port] $tolerance]} {
            return 0
        }
    }
    return 1
}

proc phase_of {s} {
    format %.6f [nisku::figures::phase_deg [dict get $s s21]]
}

# table with one entry per bit, state and code, whose two-port comes from command bit state code frequency
proc model_table {command {frequencies {12e9}} {skip {}}} {
    set table [nisku::model::empty_table]
    foreach bit {180 90 45 22 11} {
        foreach state {0 1} {
            foreach code {0 1 2 3} {
                if {"$bit $state $code" in $skip} {
                    continue
                }
                set rows {}
                foreach frequency $frequencies {
                    lappend rows [dict merge [dict create frequency $frequency] [{*}$command $bit $state $code $frequency]]
                }
                set table [nisku::model::add_rows $table $bit $state $code $rows]
            }
        }
    }
    return $table
}

# matched bits whose delayed state is off its nominal by the error of its code
proc ideal_bit {errors bit state code frequency} {
    set reference [dict get {180 -10.0 90 -35.0 45 -60.0 22 -85.0 11 -110.0} $bit]
    set delay [expr {$state ? [nisku::trim::nominal $bit] + [lindex [dict get $errors $bit] $code] : 0.0}]
    matched_line [expr {-$reference + $delay}]
}

# lines whose steps scale with frequency from their nominal at center, with a reflection too
# small to move a phase but large enough to give the chain summary a return loss
proc delay_bit {center bit state code frequency} {
    set delay [expr {$state ? [nisku::trim::nominal $bit] : 0.0}]
    dict merge [matched_line [expr {(40.0 + $delay) * $frequency / $center}]] {s11 {1e-7 0.0} s22 {0.0 1e-7}}
}

# mismatched bits that differ by bit, state and code
proc lumpy_bit {bit state code frequency} {
    set index [lsearch {180 90 45 22 11} $bit]
    set delay [expr {$state ? [nisku::trim::nominal $bit] + $code : 0.0}]
    dict create \
        s11 [phasor [expr {0.05 + 0.03 * $index + 0.02 * $state}] [expr {25.0 * $index + 40.0}]] \
        s21 [phasor [expr {0.9 - 0.02 * $index}] [expr {-30.0 - $delay - 5.0 * $index}]] \
        s12 [phasor [expr {0.9 - 0.02 * $index}] [expr {-30.0 - $delay - 5.0 * $index}]] \
        s22 [phasor [expr {0.12 - 0.02 * $index + 0.03 * $state}] [expr {-35.0 * $index - 10.0}]]
}

proc ones {} {
    dict create 180 1 90 1 45 1 22 1 11 1
}

test complex-1 "product and quotient" -body {
    list [nisku::model::multiply {1.0 2.0} {3.0 4.0}] [nisku::model::divide {-5.0 10.0} {3.0 4.0}]
} -result {{-5.0 10.0} {1.0 2.0}}

test grid-1 "121 points from 9 to 15 GHz in exact 50 MHz steps" -body {
    set grid [nisku::model::grid]
    list [llength $grid] [lindex $grid 0] [lindex $grid 60] [lindex $grid end] \
        [expr {[lindex $grid 61] - [lindex $grid 60]}]
} -result {121 9000000000 12000000000 15000000000 50000000}

test transfer-1 "transfer matrix of a known two-port" -body {
    set t [nisku::model::s_to_t {s11 {0.2 0.0} s21 {0.0 -0.5} s12 {0.0 -0.5} s22 {0.1 0.0}}]
    all_near {0.0 -0.54 0.0 0.4 0.0 -0.2 0.0 2.0} [concat {*}[dict values $t]] 1e-12
} -result 1

test transfer-2 "back from the transfer matrix of a nonreciprocal two-port" -body {
    set s {s11 {0.1 -0.2} s21 {0.6 0.3} s12 {-0.05 0.1} s22 {0.3 0.25}}
    same_two_port $s [nisku::model::t_to_s [nisku::model::s_to_t $s]]
} -result 1

test transfer-3 "no transmission fails" -body {
    nisku::model::s_to_t {s11 {0.1 0.0} s21 {0.0 0.0} s12 {0.0 0.0} s22 {0.1 0.0}}
} -returnCodes error -result "S21 is zero"

test transfer-4 "a transfer matrix with T22 = 0 fails" -body {
    nisku::model::t_to_s {t11 {1.0 0.0} t12 {0.0 0.0} t21 {0.0 0.0} t22 {0.0 0.0}}
} -returnCodes error -result "T22 is zero"

test cascade-1 "two matched 30 degree lines make 60 degrees" -body {
    set s [nisku::model::cascade [list [matched_line 30.0] [matched_line 30.0]]]
    list [phase_of $s] [format %.6f [nisku::model::magnitude [dict get $s s21]]] \
        [format %.6f [nisku::model::magnitude [dict get $s s11]]] [format %.6f [nisku::figures::phase_deg [dict get $s s12]]]
} -result {-60.000000 1.000000 0.000000 -60.000000}

# a pair with reflections on both sides of the joint and S12 unlike S21
set pair [dict create \
    a [dict create s11 [phasor 0.2 30.0] s21 [phasor 0.8 -40.0] s12 [phasor 0.6 -70.0] s22 [phasor 0.3 -70.0]] \
    b [dict create s11 [phasor 0.25 60.0] s21 [phasor 0.7 -100.0] s12 [phasor 0.5 -20.0] s22 [phasor 0.1 10.0]]]

proc pair_closed_form {a b} {
    apply {{a b} {
        dict with a {}
        lassign [list $s11 $s21 $s12 $s22] a11 a21 a12 a22
        dict with b {}
        set loop [subtract {1.0 0.0} [multiply $a22 $s11]]
        dict create \
            s11 [add $a11 [divide [multiply [multiply $a12 $a21] $s11] $loop]] \
            s21 [divide [multiply $a21 $s21] $loop] \
            s12 [divide [multiply $a12 $s12] $loop] \
            s22 [add $s22 [divide [multiply [multiply $s21 $s12] $a22] $loop]]
    } ::nisku::model} $a $b
}

foreach {order first second} {ab a b ba b a} {
    test cascade-pair-$order "mismatched pair against its closed form, order $order" -body {
        set a [dict get $pair $first]
        set b [dict get $pair $second]
        same_two_port [pair_closed_form $a $b] [nisku::model::cascade [list $a $b]]
    } -result 1
}

test cascade-pair-order "the two orders differ" -body {
    set forward [nisku::model::cascade [list [dict get $pair a] [dict get $pair b]]]
    set backward [nisku::model::cascade [list [dict get $pair b] [dict get $pair a]]]
    list [same_two_port $forward $backward 1e-3] [near [phase_of $forward] [phase_of $backward] 1e-3]
} -result {0 0}

test cascade-empty "no stages fail" -body {
    nisku::model::cascade {}
} -returnCodes error -match glob -result "no stages*"

test table-bit "an unknown bit fails" -body {
    nisku::model::add_rows {} 33 0 0 [list [dict merge {frequency 12e9} [matched_line 10.0]]]
} -returnCodes error -result "unknown bit '33'"

test table-state "a state other than 0 or 1 fails" -body {
    nisku::model::add_rows {} 90 2 0 [list [dict merge {frequency 12e9} [matched_line 10.0]]]
} -returnCodes error -match glob -result "*state '2' is not 0 or 1"

test table-code "a code other than 0 to 3 fails" -body {
    nisku::model::add_rows {} 90 1 4 [list [dict merge {frequency 12e9} [matched_line 10.0]]]
} -returnCodes error -match glob -result "*code '4' is not 0 to 3"

test table-twice "the same entry twice fails" -body {
    set rows [list [dict merge {frequency 12e9} [matched_line 10.0]]]
    nisku::model::add_rows [nisku::model::add_rows {} 45 1 2 $rows] 45 1 2 $rows
} -returnCodes error -match glob -result "*already in the table"

test table-garbled "a garbled value in memory fails" -body {
    nisku::model::add_rows {} 45 1 2 [list {frequency 12e9 s11 {0.0 0.0} s21 {0.5 x} s12 {0.5 0.0} s22 {0.0 0.0}}]
} -returnCodes error -match glob -result "s21 of bit 45 state 1 code 2*not a number*"

test check-complete "a full table on the grid passes" -body {
    set table [model_table {delay_bit 12e9} [nisku::model::grid]]
    expr {[nisku::model::check $table] eq $table}
} -result 1

test check-state "a missing state fails and is named" -body {
    nisku::model::check [model_table lumpy_bit {12e9} {{45 1 0} {45 1 1} {45 1 2} {45 1 3}}] {12e9}
} -returnCodes error -result "incomplete table: bit 45 state 1 code 0 is missing; bit 45 state 1 code 1 is missing;\
    bit 45 state 1 code 2 is missing; bit 45 state 1 code 3 is missing"

test check-code "a missing code fails and is named" -body {
    nisku::model::check [model_table {delay_bit 12e9} {12e9} {{22 0 3}}] {12e9}
} -returnCodes error -result "incomplete table: bit 22 state 0 code 3 is missing"

test check-frequency "a missing grid frequency fails and is named" -body {
    set table [model_table {delay_bit 12e9} [nisku::model::grid] {{90 1 2}}]
    set rows {}
    foreach frequency [nisku::model::grid] {
        if {$frequency != 9100000000} {
            lappend rows [dict merge [dict create frequency $frequency] [delay_bit 12e9 90 1 2 $frequency]]
        }
    }
    nisku::model::check [nisku::model::add_rows $table 90 1 2 $rows]
} -returnCodes error -result "incomplete table: bit 90 state 1 code 2 has no row at 9100000000 Hz"

test check-few-rows "a file of a few rows in a grid table fails with its first gaps" -body {
    set table [model_table {delay_bit 12e9} [nisku::model::grid] {{11 0 1}}]
    set table [nisku::model::add_file $table 11 0 1 [file join $::cases model_few_rows.txt]]
    nisku::model::check $table
} -returnCodes error -result "incomplete table: bit 11 state 0 code 1 has no row at\
    9100000000, 9200000000, 9250000000 Hz and 115 more"

test check-ppm "rows match within a part in a million" -body {
    set near_table [model_table {delay_bit 12e9} {12.000005e9}]
    set far_table [model_table {delay_bit 12e9} {12.00003e9}]
    list [catch {nisku::model::check $near_table {12e9}}] [catch {nisku::model::check $far_table {12e9}}]
} -result {0 1}

proc file_table {skip} {
    set table [nisku::model::empty_table]
    foreach bit {180 90 45 22 11} {
        foreach state {0 1} {
            foreach code {0 1 2 3} {
                if {"$bit $state" ni $skip} {
                    set table [nisku::model::add_file $table $bit $state $code [file join $::cases model_line.txt]]
                }
            }
        }
    }
    return $table
}

test file-chain "a table read from files" -body {
    set table [nisku::model::check [file_table {}] {9e9 12e9}]
    list [phase_of [nisku::model::chain_s $table 9e9 15 [ones]]] [phase_of [nisku::model::chain_s $table 12e9 0 [ones]]]
} -result {-112.500000 -150.000000}

test file-state "a table read from files with one state missing fails" -body {
    nisku::model::check [file_table {{180 1}}] {9e9 12e9}
} -returnCodes error -result "incomplete table: bit 180 state 1 code 0 is missing; bit 180 state 1 code 1 is missing;\
    bit 180 state 1 code 2 is missing; bit 180 state 1 code 3 is missing"

test file-garbled "a garbled number in a file fails" -body {
    nisku::model::add_file {} 90 0 1 [file join $::cases model_garbled.txt]
} -returnCodes error -match glob -result "*not a number '-0,31'"

test file-ports "ports 1 and 3 in the header fail" -body {
    nisku::model::add_file {} 90 0 1 [file join $::cases model_ports_1_3.txt]
} -returnCodes error -match glob -result "*unexpected header*"

test file-columns "seven columns fail" -body {
    nisku::model::add_file {} 90 0 1 [file join $::cases model_seven_columns.txt]
} -returnCodes error -match glob -result "*expected 9 columns*"

test file-missing "a missing file fails" -body {
    nisku::model::add_file {} 90 0 1 [file join $::cases model_no_such_file.txt]
} -returnCodes error -match glob -result "no S-parameter file*"

test file-bad-entry "a bad entry fails before the file is read" -body {
    nisku::model::add_file {} 90 0 5 [file join $::cases model_no_such_file.txt]
} -returnCodes error -match glob -result "*code '5' is not 0 to 3"

# each order cascades its own stages, so two orders of unequal bits give two chains
set top_order [nisku::model::order]
foreach order {{11 180 45 90 22} {180 90 45 22 11}} {
    test chain-order-[join $order -] "bits cascade as [join $order { }] from rfin" -setup {
        nisku::model::set_order $order
    } -body {
        set table [model_table lumpy_bit]
        set codes {180 2 90 0 45 3 22 1 11 2}
        set state 21
        set stages [lmap bit $order {
            set weight [dict get {180 16 90 8 45 4 22 2 11 1} $bit]
            lumpy_bit $bit [expr {($state & $weight) != 0}] [dict get $codes $bit] 12e9
        }]
        set chain [nisku::model::chain_s $table 12e9 $state $codes]
        nisku::model::set_order [lreverse $order]
        set other [nisku::model::chain_s $table 12e9 $state $codes]
        list [same_two_port [nisku::model::cascade $stages] $chain] [same_two_port $chain $other 1e-4] \
            [dict get $chain frequency]
    } -cleanup {
        nisku::model::set_order $top_order
    } -result {1 0 12e9}
}

test order-top "the model cascades in the order of spice/nisku.spice" -body {
    expr {$top_order eq [nisku::model::netlist_order [file join $::project_root spice nisku.spice]]}
} -result 1

test order-read "bits read from the top level in its order" -body {
    nisku::model::netlist_order [file join $::cases top_order.spice]
} -result {22 90 11 180 45}

test order-missing-bit "a top level without the 90 degree bit fails" -body {
    nisku::model::netlist_order [file join $::cases top_order_missing_bit.spice]
} -returnCodes error -match glob -result "chain order '22 11 180 45' is not*"

test order-no-top "a file without the nisku subcircuit fails" -body {
    nisku::model::netlist_order [file join $::cases leaf_good.spice]
} -returnCodes error -match glob -result "*no subcircuit nisku"

test order-twice "a bit twice fails" -body {
    nisku::model::set_order {180 90 45 22 22}
} -returnCodes error -match glob -result "chain order '180 90 45 22 22' is not*"

test chain-rows "32 rows, each the chain at its state, accepted by the chain summary" -body {
    set table [model_table lumpy_bit]
    set codes {180 2 90 0 45 3 22 1 11 2}
    set rows [nisku::model::chain_rows $table 12e9 $codes]
    set same 0
    for {set state 0} {$state < 32} {incr state} {
        incr same [same_two_port [nisku::model::chain_s $table 12e9 $state $codes] [lindex $rows $state]]
    }
    list [llength $rows] $same [dict exists [nisku::chain::summary $rows] rms_phase_deg]
} -result {32 32 1}

test chain-state "a state out of range fails" -body {
    nisku::model::chain_s [model_table lumpy_bit] 12e9 32 [ones]
} -returnCodes error -result "state '32' is not 0 to 31"

test chain-codes "a missing code fails" -body {
    nisku::model::chain_rows [model_table lumpy_bit] 12e9 {180 1 90 1 45 1 22 1}
} -returnCodes error -result "no code for bit 11"

test chain-frequency "a frequency not in the table fails and names the entry" -body {
    nisku::model::chain_rows [model_table lumpy_bit] 13e9 [ones]
} -returnCodes error -match glob -result "bit 180 state 0 code 1: no row at 13e9 Hz"

# errors of codes 0 to 3, each bit's least one at a different code
set code_errors {180 {1.8 -1.6 0.1 2.2} 90 {-2.0 1.7 -1.5 -0.05} 45 {0.05 2.0 -1.9 1.6} \
    22 {1.5 0.1 -2.1 1.9} 11 {-1.7 2.3 -0.1 1.5}}

test steps-1 "steps in the chain are nominal plus the code error" -body {
    set steps [nisku::model::bit_steps [model_table [list ideal_bit $code_errors]] 12e9 {180 2 90 3 45 0 22 1 11 2}]
    dict map {bit step} $steps {format %.2f $step}
} -result {180 180.10 90 89.95 45 45.05 22 22.60 11 11.15}

test steps-2 "steps carry the reflections of the chain" -body {
    set table [model_table lumpy_bit]
    set codes {180 2 90 0 45 3 22 1 11 2}
    set steps [nisku::model::bit_steps $table 12e9 $codes]
    set reference [nisku::figures::phase_deg [dict get [nisku::model::chain_s $table 12e9 0 $codes] s21]]
    set delayed [nisku::figures::phase_deg [dict get [nisku::model::chain_s $table 12e9 8 $codes] s21]]
    list [near [expr {$reference - $delayed}] [dict get $steps 90] 1e-9] [near 90.0 [dict get $steps 90] 1e-2]
} -result {1 0}

foreach {order model} {
    first {180 181.5 90 90.2 45 45.1 22 22.4 11 11.3}
    last {11 11.3 22 22.4 45 45.1 90 90.2 180 181.5}
} {
    test agreement-$order "worst bit $order" -body {
        format %.2f [nisku::model::agreement $model {180 180.0 90 90.0 45 45.0 22 22.5 11 11.25}]
    } -result 1.50
}

test agreement-small "the worst of small differences of both signs" -body {
    format %.2f [nisku::model::agreement {180 180.0 90 89.3 45 45.0 22 22.5 11 11.85} {11 11.25 22 22.5 45 45.0 90 90.0 180 180.0}]
} -result 0.70

test agreement-wrap "179 against -179 is 2 degrees" -body {
    format %.2f [nisku::model::agreement {180 179.0} {180 -179.0}]
} -result 2.00

test agreement-bits "different bits fail" -body {
    nisku::model::agreement {180 180.0 90 90.0} {180 180.0 45 45.0}
} -returnCodes error -match glob -result "model bits*differ*"

test agreement-garbled "a garbled step fails" -body {
    nisku::model::agreement {180 180.0 90 90.0} {180 180.0 90 ninety}
} -returnCodes error -match glob -result "transistor step of bit 90 is not a number*"

# least error per bit 0.1 -0.05 0.05 0.1 -0.1, so state 22 is worst at 0.25, and the rms
# over all subsets of the five is sqrt(8 (sum of squares + square of sum) / 31)
foreach {name defaults} {ones {180 1 90 1 45 1 22 1 11 1} mixed {180 1 90 0 45 3 22 2 11 0}} {
    test trim-$name "trim on ideal matched bits, default codes $name" -body {
        set pick [nisku::model::trim [model_table [list ideal_bit $code_errors]] $defaults]
        list [dict get $pick codes] [format %.3f [dict get $pick worst]] [format %.5f [dict get $pick rms]]
    } -result [list {180 2 90 3 45 0 22 1 11 2} 0.250 [format %.5f [expr {sqrt(8 * (0.035 + 0.01) / 31.0)}]]]
}

test trim-chain "the default errors are those of the chain at the default codes" -body {
    set table [model_table [list ideal_bit $code_errors]]
    set pick [nisku::model::trim $table {180 1 90 0 45 3 22 2 11 0}]
    set phases [lmap row [nisku::model::chain_rows $table 12e9 [dict get $pick codes]] {
        nisku::figures::phase_deg [dict get $row s21]
    }]
    near [dict get $pick worst] [nisku::figures::worst_state_error [nisku::figures::state_errors $phases]] 1e-9
} -result 1

test trim-defaults "a missing default code fails" -body {
    nisku::model::trim [model_table [list ideal_bit $code_errors]] {180 1 90 0 45 3 22 2}
} -returnCodes error -result "no code for bit 11"

# steps scale as f / center, so the error of state s is 11.25 s (f / center - 1)
foreach {name center low high frequency expected} {
    upper 11e9 9e9 15e9 15000000000 {4.0 / 11.0}
    lower 13e9 9e9 15e9 9000000000 {4.0 / 13.0}
    inside 13e9 10e9 14e9 10000000000 {3.0 / 13.0}
} {
    test band-$name "band rms of true time delay bits centred at $center from $low to $high" -body {
        lassign [nisku::model::band_rms [model_table [list delay_bit $center] [nisku::model::grid]] [ones] $low $high] \
            rms at
        list [format %.4f $rms] $at
    } -result [list [format %.4f [expr "11.25 * $expected * sqrt(336.0)"]] $frequency]
}

test band-none "no grid frequency in range fails" -body {
    nisku::model::band_rms [model_table {delay_bit 12e9} [nisku::model::grid]] [ones] 16e9 17e9
} -returnCodes error -match glob -result "no grid frequency*"

test band-gap "a missing frequency inside the range fails" -body {
    set table [model_table {delay_bit 12e9} [nisku::model::grid] {{180 0 1}}]
    set rows [list [dict merge {frequency 12e9} [delay_bit 12e9 180 0 1 12e9]]]
    nisku::model::band_rms [nisku::model::add_rows $table 180 0 1 $rows] [ones]
} -returnCodes error -match glob -result "bit 180 state 0 code 1: no row at 9000000000 Hz"

test sweep-1 "figures at every grid frequency" -body {
    set points [nisku::model::sweep [model_table {delay_bit 11e9} [nisku::model::grid]] [ones]]
    set point [lindex $points 60]
    list [llength $points] [dict get $point frequency] \
        [format %.4f [dict get $point rms_phase_deg]] [format %.4f [dict get $point worst_state_err_deg]] \
        [format %.4f [lindex [dict get $point errors] 31]] [near 0.0 [dict get $point il_max_db] 1e-9]
} -result [list 121 12000000000 [format %.4f [expr {11.25 / 11.0 * sqrt(336.0)}]] \
    [format %.4f [expr {11.25 * 31 / 11.0}]] [format %.4f [expr {11.25 * 31 / 11.0}]] 1]

# true time delay bits: the step of each bit is its nominal times f / center
foreach {name center bit frequency} {
    high 11e9 180 15000000000
    low 14e9 180 9000000000
} {
    test bit-band-$name "largest single-bit error over the band, worst at the $name end" -body {
        set points [nisku::model::sweep [model_table [list delay_bit $center] [nisku::model::grid]] [ones]]
        lassign [dict get [nisku::model::bit_band_errors $points] $bit] error at
        list [format %.3f $error] $at
    } -result [list [format %.3f [expr {180.0 * ($frequency / $center - 1.0)}]] $frequency]
}

test band-steps "least and greatest 90 degree step over the band" -body {
    set points [nisku::model::sweep [model_table {delay_bit 11e9} [nisku::model::grid]] [ones]]
    lmap step [nisku::model::band_step_extremes $points 90] {format %.3f $step}
} -result [list [format %.3f [expr {90.0 * 9.0 / 11.0}]] [format %.3f [expr {90.0 * 15.0 / 11.0}]]]

test band-steps-empty "no sweep points fail" -body {
    nisku::model::band_step_extremes {} 90
} -returnCodes error -result "no sweep points"

test bit-band-empty "no sweep points fail" -body {
    nisku::model::bit_band_errors {}
} -returnCodes error -result "no sweep points"

# per bit |S11| |S21| |S12| |S22|, the 180 degree bit reflecting more at rfin when delayed
# and the 90 degree bit more at rfout
proc reflecting_bit {bit state code frequency} {
    lassign [dict get {
        11 {0.05 0.9 0.85 0.06} 180 {0.1 0.8 0.75 0.02} 45 {0.02 0.95 0.9 0.03}
        90 {0.04 0.85 0.8 0.1} 22 {0.03 0.9 0.95 0.04}
    } $bit] input through back output
    if {$state && $bit == 180} {
        set input 0.2
    }
    if {$state && $bit == 90} {
        set output 0.25
    }
    dict create s11 [phasor $input 70.0] s21 [phasor $through -40.0] s12 [phasor $back -40.0] s22 [phasor $output -130.0]
}

test bound-1 "in-phase return-loss bound by hand" -setup {
    nisku::model::set_order {11 180 45 90 22}
} -body {
    set bound [nisku::model::return_loss_bound [model_table reflecting_bit] 12e9 [ones]]
    set input [expr {0.05 + 0.81 * 0.2 + 0.81 * 0.64 * 0.02 + 0.81 * 0.64 * 0.9025 * 0.04
        + 0.81 * 0.64 * 0.9025 * 0.7225 * 0.03}]
    set output [expr {0.04 + 0.9025 * 0.25 + 0.9025 * 0.64 * 0.03 + 0.9025 * 0.64 * 0.81 * 0.02
        + 0.9025 * 0.64 * 0.81 * 0.5625 * 0.06}]
    list [format %.4f [dict get $bound rl_in_bound_db]] [format %.4f [dict get $bound rl_out_bound_db]] \
        [format %.4f [expr {-20.0 * log10($input)}]] [format %.4f [expr {-20.0 * log10($output)}]]
} -cleanup {
    nisku::model::set_order $top_order
} -result {11.9988 10.2262 11.9988 10.2262}

test bound-matched "matched bits have no bound" -body {
    nisku::model::return_loss_bound [model_table [list ideal_bit $code_errors]] 12e9 [ones]
} -returnCodes error -match glob -result "no reflection*"

cleanupTests
