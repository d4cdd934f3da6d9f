lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set root [pwd]
set sweeps [file join $root build sweep]
set target [file join $root build touchstone]
set corners {tt ss_hot ss_cold ff_cold}
file delete -force $target
file mkdir $target

foreach corner $corners {
    set run [nisku::bench::one_run [file join $sweeps $corner spec sweep ${corner}_*] "make sweep"]
    set codes [nisku::bench::printed_codes [file join $sweeps trim spec trim $corner command.log]]
    set code_text {}
    dict for {bit code} $codes {
        lappend code_text "trim$bit=$code"
    }
    for {set state 0} {$state < 32} {incr state} {
        set rows [nisku::sparams::read_file [nisku::chain::state_file $run band $state]]
        set path [file join $target [format "nisku_%s_s%02d.s2p" $corner $state]]
        nisku::touchstone::write_file $path $rows [list \
            "nisku phase shifter, state $state (relative phase [expr {11.25 * $state}] degrees nominal), corner $corner" \
            "trim codes [join $code_text { }]" \
            "ngspice .sp of the whole chain, 90 and 45 degree cores extracted, other bits from their schematics"]
    }
}
puts "touchstone: [llength [glob [file join $target *.s2p]]] files in $target"
