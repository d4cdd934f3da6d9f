lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set root [pwd]
nisku::bench::require_environment
set directory $::env(SIGNOFF_DIR)
set bits [nisku::trim::bits]
set weights {180 16 90 8 45 4 22 2 11 1}

# both decks share this netlist word for word, so one seed gives one die
set netlist [nisku::bench::chain_netlist "nisku trim search" $root]

nisku::bench::write_spiceinit $directory $root
set defaults [nisku::bench::default_codes $root]

# search run
set commands {}
for {set state 0} {$state < 32} {incr state} {
    lappend commands {*}[nisku::bench::state_commands $state state]
}
foreach bit $bits {
    for {set code 0} {$code < 4} {incr code} {
        lappend commands "alterparam t$bit=$code"
        lappend commands {*}[nisku::bench::state_commands 0 code${bit}_${code}_reference]
        lappend commands {*}[nisku::bench::state_commands [dict get $weights $bit] code${bit}_${code}_delayed]
    }
    lappend commands "alterparam t$bit=[dict get $defaults $bit]"
}
nisku::bench::run_deck $directory search $netlist $commands

set default_figures [nisku::chain::summary [nisku::chain::read_states $directory state]]
set steps {}
foreach bit $bits {
    set pairs {}
    for {set code 0} {$code < 4} {incr code} {
        set pair {}
        foreach side {reference delayed} state [list 0 [dict get $weights $bit]] {
            set rows [nisku::chain::read_states_one $directory code${bit}_${code}_$side $state]
            lappend pair [nisku::figures::phase_deg [dict get $rows s21]]
        }
        lappend pairs $pair
    }
    dict set steps $bit [nisku::trim::code_errors $bit $pairs]
}
set pick [nisku::trim::pick_codes [dict get $default_figures errors] $steps $defaults]
set chosen [dict get $pick codes]

# final run: state 0 at the default codes again proves the same die, then the chosen codes
set commands [nisku::bench::state_commands 0 repeat]
lappend commands {*}[nisku::bench::code_commands $chosen]
for {set state 0} {$state < 32} {incr state} {
    lappend commands {*}[nisku::bench::state_commands $state final]
}
nisku::bench::run_deck $directory final $netlist $commands

set first [dict get [nisku::chain::read_states_one $directory state 0] s21]
set again [dict get [nisku::chain::read_states_one $directory repeat 0] s21]
foreach a $first b $again {
    if {abs($a - $b) > 1e-9} {
        error "the final run saw another die: state 0 gave $first, then $again"
    }
}

set figures [nisku::chain::summary [nisku::chain::read_states $directory final]]
puts [format "bit90_step_deg = %.4f" [expr {90.0 + [dict get $figures step90_err_deg]}]]
nisku::chain::print_figures $figures {worst_state_err_deg rms_phase_deg il_max_db rms_amp_db rl_in_min_db rl_out_min_db}
foreach bit $bits {
    puts "code$bit = [dict get $chosen $bit]"
    puts [format "step${bit}_err_deg = %.4f" [dict get $figures step${bit}_err_deg]]
    for {set code 0} {$code < 4} {incr code} {
        puts [format "step${bit}_code${code}_deg = %.4f" [expr {[nisku::trim::nominal $bit] + [lindex [dict get $steps $bit] $code]}]]
    }
}
puts [format "predicted_worst_deg = %.4f" [dict get $pick worst]]
puts [format "default_worst_state_err_deg = %.4f" [dict get $default_figures worst_state_err_deg]]
puts [format "default_rms_phase_deg = %.4f" [dict get $default_figures rms_phase_deg]]
