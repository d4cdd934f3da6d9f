lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set root [pwd]
nisku::bench::require_environment
set directory $::env(SIGNOFF_DIR)
set bits [nisku::trim::bits]

# signoff's header comes last, so that a parameter set with --at wins over the deck's own
proc bit_netlist {root bit} {
    return [join [list \
        "nisku model, bit $bit alone between 50 ohm ports" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice inductor.spice]" \
        ".include [file join $root spice line.spice]" \
        ".include [file join $root spice bit$bit.spice]" \
        "" \
        "* drawn cores extracted by signoff, so their schematic wire loads stay out" \
        ".param schematic_cores=0" \
        ".param state=0 code=0" \
        "vsupply vdd 0 {vdd}" \
        "vphase drive 0 {vdd*state}" \
        "rphase drive phase 1k" \
        "vtrim_1 drive_1 0 {vdd*floor(code/2)}" \
        "rtrim_1 drive_1 trim_1 1k" \
        "vtrim_0 drive_0 0 {vdd*(code-2*floor(code/2))}" \
        "rtrim_0 drive_0 trim_0 1k" \
        "xbit in out phase trim_1 trim_0 vdd 0 bit$bit wire={schematic_cores}" \
        "vport1 in 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 out 0 dc 0 ac 0 portnum 2 z0 50" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".sp lin 121 9e9 15e9"] "\n"]
}

# each state its own path, so the switches are ideal, with the resonator of the drawn bit
proc ideal_netlist {root stub_impedance} {
    set pi [expr {acos(-1)}]
    set theta [nisku::band::broadband_theta [expr {$stub_impedance / 50.0}]]
    set capacitance [expr {(1.0 / $stub_impedance) / tan($theta) / (2.0 * $pi * 12e9)}]
    set section [expr {$theta * 180.0 / $pi / 3.0}]
    set lines [list \
        "nisku model, ideal 90 degree bit with lumped ladders" \
        ".include [file join $root spice inductor.spice]" \
        ".include [file join $root spice line.spice]" \
        [format "cresonator reference 0 %.6e" $capacitance] \
        [format "xstub1 reference stub_1 0 line z0=%g deg=%.6f" $stub_impedance $section] \
        [format "xstub2 stub_1 stub_2 0 line z0=%g deg=%.6f" $stub_impedance $section] \
        [format "xstub3 stub_2 0 0 line z0=%g deg=%.6f" $stub_impedance $section] \
        "vport1 reference 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 reference_out 0 dc 0 ac 0 portnum 2 z0 50" \
        "rthrough reference reference_out 1e-6"]
    set node delayed
    for {set index 1} {$index <= 6} {incr index} {
        set next [expr {$index == 6 ? "delayed_out" : "delayed_$index"}]
        lappend lines "xline$index $node $next 0 line z0=50 deg=15"
        set node $next
    }
    lappend lines \
        "vport3 delayed 0 dc 0 ac 1 portnum 3 z0 50" \
        "vport4 delayed_out 0 dc 0 ac 0 portnum 4 z0 50" \
        ".sp lin 121 9e9 15e9"
    return [join $lines "\n"]
}

proc stub_impedance {root} {
    set level [nisku::files::read_text [file join $root spice bit90.spice] "90 degree level"]
    if {![regexp -line {^xstub1\s.*\sz0=([0-9.]+)} $level -> impedance]} {
        error "no stub impedance in spice/bit90.spice"
    }
    return $impedance
}

nisku::bench::write_spiceinit $directory $root
set defaults [nisku::bench::default_codes $root]

# block runs, each bit alone at both states and four codes
foreach bit $bits {
    set commands {}
    for {set code 0} {$code < 4} {incr code} {
        foreach state {0 1} {
            lappend commands "alterparam code=$code" "alterparam state=$state" reset run \
                "wrdata bit${bit}_${state}_$code.txt s_1_1 s_2_1 s_1_2 s_2_2" destroy
        }
    }
    nisku::bench::run_deck $directory bit$bit [bit_netlist $root $bit] $commands
}

# the chain on transistors at default codes
set commands {}
for {set state 0} {$state < 32} {incr state} {
    lappend commands {*}[nisku::bench::state_commands $state chain]
}
nisku::bench::run_deck $directory chain [nisku::bench::chain_netlist "nisku model, the chain on transistors" $root] $commands

# ideal 90 degree bit
nisku::bench::run_deck $directory ideal [ideal_netlist $root [stub_impedance $root]] \
    [list run "wrdata ideal_reference.txt s_1_1 s_2_1 s_1_2 s_2_2" "wrdata ideal_delayed.txt s_3_3 s_4_3 s_3_4 s_4_4"]

# the model from the block runs
set model [nisku::model::empty_table]
foreach bit $bits {
    for {set code 0} {$code < 4} {incr code} {
        foreach state {0 1} {
            set model [nisku::model::add_file $model $bit $state $code [file join $directory bit${bit}_${state}_$code.txt]]
        }
    }
}
nisku::model::check $model

# agreement at 12 GHz, default codes
set transistors [nisku::chain::summary [nisku::chain::read_states $directory chain]]
set transistor_steps {}
foreach bit $bits {
    dict set transistor_steps $bit [expr {[nisku::trim::nominal $bit] + [dict get $transistors step${bit}_err_deg]}]
}
set model_steps [nisku::model::bit_steps $model 12e9 $defaults]
puts [format "agree_max_deg = %.4f" [nisku::model::agreement $model_steps $transistor_steps]]
foreach bit $bits {
    puts [format "step${bit}_model_deg = %.4f" [dict get $model_steps $bit]]
    puts [format "step${bit}_chain_deg = %.4f" [dict get $transistor_steps $bit]]
}
set model_default [nisku::chain::summary [nisku::model::chain_rows $model 12e9 $defaults]]
puts [format "rms_phase_model_default_deg = %.4f" [dict get $model_default rms_phase_deg]]
puts [format "rms_phase_chain_default_deg = %.4f" [dict get $transistors rms_phase_deg]]
set bound [nisku::model::return_loss_bound $model 12e9 $defaults]
puts [format "rl_in_bound_db = %.4f" [dict get $bound rl_in_bound_db]]
puts [format "rl_out_bound_db = %.4f" [dict get $bound rl_out_bound_db]]

# trim on the model's 12 GHz prediction, then the band
set codes [dict get [nisku::model::trim $model $defaults] codes]
foreach bit $bits {
    puts "code${bit} = [dict get $codes $bit]"
}
lassign [nisku::model::band_rms $model $codes] band_rms band_frequency
puts [format "rms_phase_band_deg = %.4f" $band_rms]
puts [format "rms_phase_band_at_ghz = %.2f" [expr {$band_frequency / 1e9}]]
lassign [nisku::model::band_rms $model $defaults] default_rms default_frequency
puts [format "rms_phase_band_default_deg = %.4f" $default_rms]
lassign [nisku::model::band_rms $model $codes 10.7e9 12.75e9] receive_rms receive_frequency
puts [format "rms_phase_receive_deg = %.4f" $receive_rms]

# where the band figure comes from: each bit's own step error, the other bits in the reference state
set points [nisku::model::sweep $model $codes]
dict for {bit worst} [nisku::model::bit_band_errors $points] {
    lassign $worst error frequency
    puts [format "bit${bit}_band_err_deg = %.4f" $error]
    puts [format "bit${bit}_band_err_at_ghz = %.2f" [expr {$frequency / 1e9}]]
}
lassign [nisku::model::band_step_extremes $points 90] least greatest
puts [format "bit90_band_min_deg = %.4f" $least]
puts [format "bit90_band_max_deg = %.4f" $greatest]

# the 90 degree bit alone against its ideal curves
set ladder [nisku::band::steps [nisku::sparams::read_file [file join $directory ideal_reference.txt]] \
    [nisku::sparams::read_file [file join $directory ideal_delayed.txt]] 90.0]
set code [dict get $defaults 90]
set bit90 [nisku::band::steps [dict get $model 90 0 $code] [dict get $model 90 1 $code] 90.0]
set impedance [stub_impedance $root]
puts [format "ladder_dev_max_deg = %.4f" [nisku::band::ideal_deviation $ladder 9e9 15e9 $impedance]]
puts [format "bit90_dev_max_deg = %.4f" [nisku::band::ideal_deviation $bit90 9e9 15e9 $impedance]]
set handle [open [file join $directory bit90_ideal.txt] w]
puts $handle "# frequency_ghz line_equations_deg lumped_ideal_switches_deg bit_alone_deg"
foreach {frequency step} $bit90 {
    puts $handle [format "%.3f %.4f %.4f %.4f" [expr {$frequency / 1e9}] \
        [nisku::band::ideal_step $frequency $impedance] [nisku::band::step_at $ladder $frequency] $step]
}
close $handle
