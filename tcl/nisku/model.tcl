namespace eval nisku::model {
    namespace export *
    variable order {}
    variable weights {180 16 90 8 45 4 22 2 11 1}
    variable ports {s11 s21 s12 s22}
    variable top_level [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] spice nisku.spice]
}

# bits from rfin to rfout in the order that the top level instantiates them
proc nisku::model::netlist_order {path} {
    set text [nisku::files::read_text $path "top level"]
    if {![regexp -nocase {\.subckt\s+nisku\s(.*?)\n\.ends} $text -> body]} {
        error "$path: no subcircuit nisku"
    }
    set bits {}
    foreach line [split $body "\n"] {
        if {[regexp -nocase {^\s*xbit(\d+)\s} $line -> bit]} {
            lappend bits $bit
        }
    }
    check_order $bits
}

proc nisku::model::check_order {bits} {
    if {[lsort $bits] ne [lsort [nisku::trim::bits]]} {
        error "chain order '$bits' is not each of the bits [nisku::trim::bits] once"
    }
    return $bits
}

proc nisku::model::set_order {bits} {
    variable order
    set order [check_order $bits]
}

proc nisku::model::order {} {
    variable order
    if {$order eq ""} {
        error "no chain order set"
    }
    return $order
}

# complex arithmetic on {re im} pairs
proc nisku::model::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc nisku::model::subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc nisku::model::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc nisku::model::divide {a b {what "divisor"}} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "$what is zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc nisku::model::negate {a} {
    lassign $a re im
    list [expr {-$re}] [expr {-$im}]
}

proc nisku::model::magnitude {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# frequency grid
proc nisku::model::grid {} {
    set frequencies {}
    for {set step 0} {$step <= 120} {incr step} {
        lappend frequencies [expr {(9000 + 50 * $step) * 1000000}]
    }
    return $frequencies
}

# two-port matrices
proc nisku::model::check_two_port {s what} {
    variable ports
    foreach port $ports {
        if {![dict exists $s $port]} {
            error "$what has no $port"
        }
        nisku::figures::check_complex [dict get $s $port] "$port of $what"
    }
    return $s
}

proc nisku::model::s_to_t {s} {
    check_two_port $s "two-port"
    dict with s {}
    set determinant [subtract [multiply $s11 $s22] [multiply $s12 $s21]]
    dict create \
        t11 [divide [negate $determinant] $s21 S21] \
        t12 [divide $s11 $s21 S21] \
        t21 [divide [negate $s22] $s21 S21] \
        t22 [divide {1.0 0.0} $s21 S21]
}

proc nisku::model::t_to_s {t} {
    dict with t {}
    set determinant [subtract [multiply $t11 $t22] [multiply $t12 $t21]]
    dict create \
        s11 [divide $t12 $t22 T22] \
        s21 [divide {1.0 0.0} $t22 T22] \
        s12 [divide $determinant $t22 T22] \
        s22 [divide [negate $t21] $t22 T22]
}

proc nisku::model::t_product {a b} {
    dict create \
        t11 [add [multiply [dict get $a t11] [dict get $b t11]] [multiply [dict get $a t12] [dict get $b t21]]] \
        t12 [add [multiply [dict get $a t11] [dict get $b t12]] [multiply [dict get $a t12] [dict get $b t22]]] \
        t21 [add [multiply [dict get $a t21] [dict get $b t11]] [multiply [dict get $a t22] [dict get $b t21]]] \
        t22 [add [multiply [dict get $a t21] [dict get $b t12]] [multiply [dict get $a t22] [dict get $b t22]]]
}

# stages in order from port 1, each port 2 joined to the next port 1
proc nisku::model::cascade {stages} {
    if {[llength $stages] == 0} {
        error "no stages to cascade"
    }
    set total [s_to_t [lindex $stages 0]]
    foreach stage [lrange $stages 1 end] {
        set total [t_product $total [s_to_t $stage]]
    }
    t_to_s $total
}

# table of bit rows by bit, state and code
proc nisku::model::empty_table {} {
    dict create
}

proc nisku::model::check_entry {bit state code} {
    if {$bit ni [nisku::trim::bits]} {
        error "unknown bit '$bit'"
    }
    if {$state ni {0 1}} {
        error "bit $bit: state '$state' is not 0 or 1"
    }
    if {$code ni {0 1 2 3}} {
        error "bit $bit: code '$code' is not 0 to 3"
    }
}

proc nisku::model::add_rows {table bit state code rows} {
    check_entry $bit $state $code
    if {[dict exists $table $bit $state $code]} {
        error "bit $bit state $state code $code is already in the table"
    }
    if {[llength $rows] == 0} {
        error "bit $bit state $state code $code: no rows"
    }
    foreach row $rows {
        if {![dict exists $row frequency]} {
            error "bit $bit state $state code $code: a row has no frequency"
        }
        set frequency [nisku::figures::check_number [dict get $row frequency] "frequency"]
        check_two_port $row "bit $bit state $state code $code at $frequency Hz"
    }
    dict set table $bit $state $code $rows
    return $table
}

proc nisku::model::add_file {table bit state code path} {
    check_entry $bit $state $code
    add_rows $table $bit $state $code [nisku::sparams::read_file $path]
}

proc nisku::model::row_at {table bit state code frequency} {
    if {![dict exists $table $bit $state $code]} {
        error "no bit $bit state $state code $code in the table"
    }
    if {[catch {nisku::sparams::at_frequency [dict get $table $bit $state $code] $frequency} row]} {
        error "bit $bit state $state code $code: $row"
    }
    return $row
}

# every entry at every frequency, all gaps listed
proc nisku::model::check {table {frequencies {}}} {
    if {$frequencies eq ""} {
        set frequencies [grid]
    }
    set gaps {}
    foreach bit [nisku::trim::bits] {
        foreach state {0 1} {
            foreach code {0 1 2 3} {
                if {![dict exists $table $bit $state $code]} {
                    lappend gaps "bit $bit state $state code $code is missing"
                    continue
                }
                set rows [dict get $table $bit $state $code]
                set absent {}
                foreach frequency $frequencies {
                    if {[catch {nisku::sparams::at_frequency $rows $frequency}]} {
                        lappend absent $frequency
                    }
                }
                if {[llength $absent] > 0} {
                    set gap "bit $bit state $state code $code has no row at [join [lrange $absent 0 2] {, }] Hz"
                    if {[llength $absent] > 3} {
                        append gap " and [expr {[llength $absent] - 3}] more"
                    }
                    lappend gaps $gap
                }
            }
        }
    }
    if {[llength $gaps] > 0} {
        error "incomplete table: [join $gaps {; }]"
    }
    return $table
}

proc nisku::model::check_codes {codes} {
    foreach bit [nisku::trim::bits] {
        if {![dict exists $codes $bit]} {
            error "no code for bit $bit"
        }
        check_entry $bit 0 [dict get $codes $bit]
    }
    if {[dict size $codes] != 5} {
        error "codes '$codes' name a bit twice or an unknown bit"
    }
    return $codes
}

proc nisku::model::check_state {state} {
    if {![string is integer -strict $state] || $state < 0 || $state > 31} {
        error "state '$state' is not 0 to 31"
    }
    return $state
}

# transfer matrices of every bit in both states at one frequency
proc nisku::model::stage_matrices {table frequency codes} {
    check_codes $codes
    set matrices {}
    foreach bit [nisku::trim::bits] {
        foreach state {0 1} {
            set row [row_at $table $bit $state [dict get $codes $bit] $frequency]
            dict set matrices $bit $state [s_to_t $row]
        }
    }
    return $matrices
}

proc nisku::model::state_s {matrices frequency state} {
    variable weights
    set total {}
    foreach bit [order] {
        set matrix [dict get $matrices $bit [expr {($state & [dict get $weights $bit]) != 0}]]
        if {$total eq ""} {
            set total $matrix
        } else {
            set total [t_product $total $matrix]
        }
    }
    dict merge [dict create frequency $frequency] [t_to_s $total]
}

# whole chain from rfin to rfout
proc nisku::model::chain_s {table frequency state codes} {
    check_state $state
    state_s [stage_matrices $table $frequency $codes] $frequency $state
}

proc nisku::model::chain_rows {table frequency codes} {
    set matrices [stage_matrices $table $frequency $codes]
    set rows {}
    for {set state 0} {$state < 32} {incr state} {
        lappend rows [state_s $matrices $frequency $state]
    }
    return $rows
}

proc nisku::model::bit_steps {table frequency codes} {
    variable weights
    set matrices [stage_matrices $table $frequency $codes]
    set reference [nisku::figures::phase_deg [dict get [state_s $matrices $frequency 0] s21]]
    set steps {}
    dict for {bit weight} $weights {
        set delayed [nisku::figures::phase_deg [dict get [state_s $matrices $frequency $weight] s21]]
        set nominal [nisku::trim::nominal $bit]
        dict set steps $bit [expr {$nominal + [nisku::figures::step_error $reference $delayed $nominal]}]
    }
    return $steps
}

# largest wrapped difference between two step sets
proc nisku::model::agreement {model transistors} {
    if {[lsort [dict keys $model]] ne [lsort [dict keys $transistors]]} {
        error "model bits '[dict keys $model]' differ from transistor bits '[dict keys $transistors]'"
    }
    if {[dict size $model] == 0} {
        error "no steps to compare"
    }
    set worst 0.0
    dict for {bit step} $model {
        nisku::figures::check_number $step "model step of bit $bit"
        set other [nisku::figures::check_number [dict get $transistors $bit] "transistor step of bit $bit"]
        set worst [expr {max($worst, abs([nisku::figures::wrap [expr {$step - $other}]]))}]
    }
    return $worst
}

proc nisku::model::trim {table defaults {frequency 12e9}} {
    check_codes $defaults
    set phases {}
    foreach row [chain_rows $table $frequency $defaults] {
        lappend phases [nisku::figures::phase_deg [dict get $row s21]]
    }
    set default_errors [nisku::figures::state_errors $phases]

    set steps {}
    foreach bit [nisku::trim::bits] {
        set errors {}
        foreach code {0 1 2 3} {
            set codes $defaults
            dict set codes $bit $code
            set step [dict get [bit_steps $table $frequency $codes] $bit]
            lappend errors [expr {$step - [nisku::trim::nominal $bit]}]
        }
        dict set steps $bit $errors
    }
    nisku::trim::pick_codes $default_errors $steps $defaults
}

# chain figures at every grid frequency from low to high
proc nisku::model::sweep {table codes {low 9e9} {high 15e9}} {
    set points {}
    foreach frequency [grid] {
        if {[nisku::band::in_band $frequency $low $high]} {
            set figures [nisku::chain::summary [chain_rows $table $frequency $codes]]
            lappend points [dict merge [dict create frequency $frequency] $figures]
        }
    }
    if {[llength $points] == 0} {
        error "no grid frequency between $low and $high Hz"
    }
    return $points
}

proc nisku::model::band_rms {table codes {low 9e9} {high 15e9}} {
    set worst {}
    foreach point [sweep $table $codes $low $high] {
        set rms [dict get $point rms_phase_deg]
        if {$worst eq "" || $rms > [lindex $worst 0]} {
            set worst [list $rms [dict get $point frequency]]
        }
    }
    return $worst
}

# least and greatest step of one bit over every state of the other bits, from sweep points
proc nisku::model::band_step_extremes {points bit} {
    variable weights
    set weight [dict get $weights $bit]
    set nominal [nisku::trim::nominal $bit]
    set steps {}
    foreach point $points {
        set errors [dict get $point errors]
        for {set state 0} {$state < 32} {incr state} {
            if {!($state & $weight)} {
                set change [expr {[lindex $errors [expr {$state + $weight}]] - [lindex $errors $state]}]
                lappend steps [expr {$nominal + [nisku::figures::wrap $change]}]
            }
        }
    }
    if {[llength $steps] == 0} {
        error "no sweep points"
    }
    list [nisku::figures::min_of $steps] [nisku::figures::max_of $steps]
}

# largest step error of each bit alone, the others in the reference state, with its frequency
proc nisku::model::bit_band_errors {points} {
    variable weights
    if {[llength $points] == 0} {
        error "no sweep points"
    }
    set worst {}
    dict for {bit weight} $weights {
        foreach point $points {
            set error [lindex [dict get $point errors] $weight]
            if {![dict exists $worst $bit] || abs($error) > abs([lindex [dict get $worst $bit] 0])} {
                dict set worst $bit [list $error [dict get $point frequency]]
            }
        }
    }
    return $worst
}

# reflections of every bit added in phase, each seen through the bits ahead of it
proc nisku::model::reflection_sum {stages reflection transmission} {
    set sum 0.0
    set through 1.0
    foreach stage $stages {
        set sum [expr {$sum + [magnitude [dict get $stage $reflection]] * $through}]
        set through [expr {$through * [magnitude [dict get $stage $transmission]] ** 2}]
    }
    return $sum
}

proc nisku::model::return_loss_bound {table frequency codes} {
    variable weights
    check_codes $codes
    set worst_input 0.0
    set worst_output 0.0
    for {set state 0} {$state < 32} {incr state} {
        set stages {}
        foreach bit [order] {
            set bit_state [expr {($state & [dict get $weights $bit]) != 0}]
            lappend stages [row_at $table $bit $bit_state [dict get $codes $bit] $frequency]
        }
        set worst_input [expr {max($worst_input, [reflection_sum $stages s11 s21])}]
        set worst_output [expr {max($worst_output, [reflection_sum [lreverse $stages] s22 s12])}]
    }
    if {$worst_input == 0.0 || $worst_output == 0.0} {
        error "no reflection at $frequency Hz, so the bound has no level in dB"
    }
    dict create rl_in_bound_db [expr {-20.0 * log10($worst_input)}] \
        rl_out_bound_db [expr {-20.0 * log10($worst_output)}]
}

# the order that the top level builds, so that the model and the netlist cannot drift apart
nisku::model::set_order [nisku::model::netlist_order $nisku::model::top_level]
