lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set root [pwd]
set config [file join $root signoff nisku.toml]
set top [file join $root build sweep]
set corners {tt ss_hot ss_cold ff_cold}
file delete -force $top
file mkdir $top

proc signoff_sim {arguments} {
    exec signoff sim {*}$arguments >@ stdout 2>@ stderr
}

# codes from the trim bench, model figures from the model bench
signoff_sim [list $config trim --corner [join $corners ,] --samples 0 -j 4 --out [file join $top trim]]
signoff_sim [list $config model --corner [join $corners ,] --samples 0 -j 4 --out [file join $top model]]

# the chain on transistors over the band at each corner's codes
set results {}
foreach corner $corners {
    set codes [nisku::bench::printed_codes [file join $top trim spec trim $corner command.log]]
    set arguments [list $config sweep --corner $corner --samples 0 --out [file join $top $corner]]
    dict for {bit code} $codes {
        lappend arguments --at t$bit=$code
    }
    signoff_sim $arguments
    set run [nisku::bench::one_run [file join $top $corner spec sweep ${corner}_*] sweep]
    dict set results $corner codes $codes
    dict set results $corner sweep [nisku::bench::read_printed [file join $run post.log]]
    dict set results $corner model [nisku::bench::read_printed [file join $top model spec model $corner command.log]]
}

# one table a band, the first beside the model's figures
set handle [open [file join $top sweep.txt] w]
puts $handle "9 to 15 GHz"
puts $handle [format "%-8s %-11s %9s %7s %9s %8s %8s %8s %8s %-11s %9s %7s" corner codes rms_deg at_ghz \
    worst_deg il_db amp_db rl_in_db rl_out_db model_codes model_deg at_ghz]
dict for {corner result} $results {
    set sweep [dict get $result sweep]
    set model [dict get $result model]
    set model_codes {}
    foreach bit [nisku::trim::bits] {
        lappend model_codes [expr {int([dict get $model code$bit])}]
    }
    puts $handle [format "%-8s %-11s %9.2f %7.2f %9.2f %8.2f %8.2f %8.2f %8.2f %-11s %9.2f %7.2f" $corner \
        [join [dict values [dict get $result codes]] ,] \
        [dict get $sweep rms_phase_band_max_deg] [dict get $sweep rms_phase_band_at_ghz] \
        [dict get $sweep worst_state_band_max_deg] [dict get $sweep il_band_max_db] \
        [dict get $sweep rms_amp_band_max_db] [dict get $sweep rl_in_band_min_db] [dict get $sweep rl_out_band_min_db] \
        [join $model_codes ,] [dict get $model rms_phase_band_deg] [dict get $model rms_phase_band_at_ghz]]
}
puts $handle "\n10.7 to 12.75 GHz"
puts $handle [format "%-8s %9s %9s %8s %8s %8s %8s" corner rms_deg worst_deg il_db amp_db rl_in_db rl_out_db]
dict for {corner result} $results {
    set sweep [dict get $result sweep]
    puts $handle [format "%-8s %9.2f %9.2f %8.2f %8.2f %8.2f %8.2f" $corner \
        [dict get $sweep rms_phase_receive_max_deg] [dict get $sweep worst_state_receive_max_deg] \
        [dict get $sweep il_receive_max_db] [dict get $sweep rms_amp_receive_max_db] \
        [dict get $sweep rl_in_receive_min_db] [dict get $sweep rl_out_receive_min_db]]
}
puts $handle "\nbit step errors of the model after trim, largest from 9 to 15 GHz (deg)"
puts $handle [format "%-8s %9s %9s %9s %9s %9s" corner bit180 bit90 bit45 bit22 bit11]
dict for {corner result} $results {
    set model [dict get $result model]
    set line [format %-8s $corner]
    foreach bit {180 90 45 22 11} {
        append line [format " %9.2f" [dict get $model bit${bit}_band_err_deg]]
    }
    puts $handle $line
}
close $handle
puts [nisku::files::read_text [file join $top sweep.txt] "sweep table"]
