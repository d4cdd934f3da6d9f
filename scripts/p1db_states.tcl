lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set root [pwd]
set config [file join $root signoff nisku.toml]
set top [file join $root build p1db_states]
set vdd 1.2
set search_dbm 0.0
file delete -force $top
file mkdir $top

proc signoff_sim {arguments} {
    exec signoff {*}$arguments >@ stdout 2>@ stderr
}

# the chain as the p1db bench sees it at tt, drawn cores from their extraction
set extracted [file join $top extracted]
signoff_sim [list extract $config --out [file join $top extract] --to $extracted]
set cells [file join $top cells.spice]
set handle [open $cells w]
foreach block {driver bit180_core bit90_core bit45_core bit22_core bit11_core} {
    set path [file join $extracted $block.spice]
    if {![file exists $path]} {
        set path [file join $root spice $block.spice]
    }
    puts $handle [nisku::files::read_text $path netlist]
}
close $handle

set search [file join $top search]
file mkdir $search
set header [file join $search header.spice]
nisku::bench::write_header $header tt tt typ $vdd 27
nisku::bench::write_spiceinit $search $root

set netlist [join [list \
    "nisku off switch swing at 12 GHz" \
    ".include $header" \
    ".include $cells" \
    ".include [file join $root benches chain_pins.spice]" \
    "vsource source 0 dc 0 ac [nisku::compression::source_peak $search_dbm]" \
    "rsource source rfin 50" \
    "rload rfout 0 50"] "\n"]

# switches and their nodes from the flattened netlist
# the op is there because batch ngspice fails a deck that runs no analysis; listing cuts its long lines,
# but the device, its nodes and its model come first
nisku::bench::run_deck $search listing $netlist [list "listing e > listing.txt" op]
set switches [nisku::compression::rf_switches [file join $search listing.txt]]
set nodes {}
foreach switch $switches {
    foreach node [lrange $switch 1 end] {
        if {$node ne "0" && $node ni $nodes} {
            lappend nodes $node
        }
    }
}
set vectors [lmap node $nodes {string cat v( $node )}]

# bias and small-signal voltages in every state
set commands {}
for {set state 0} {$state < 32} {incr state} {
    foreach {bit weight} {180 16 90 8 45 4 22 2 11 1} {
        lappend commands "alterparam b$bit=[expr {($state & $weight) ? 1 : 0}]"
    }
    lappend commands reset op "wrdata dc_$state.txt $vectors" \
        "ac lin 1 12e9 12e9" "wrdata ac_$state.txt $vectors" "destroy all"
}
nisku::bench::run_deck $search swing $netlist $commands

set swings {}
set widest {}
set handle [open [file join $top swings.txt] w]
puts $handle [format "%-5s %-9s %s" state swing_v switch]
for {set state 0} {$state < 32} {incr state} {
    set dc [nisku::compression::read_row [file join $search dc_$state.txt] $vectors 0]
    set ac [nisku::compression::read_row [file join $search ac_$state.txt] $vectors 1]
    set biases {}
    set phasors {}
    foreach node $nodes vector $vectors {
        dict set biases $node [dict get $dc $vector]
        dict set phasors $node [dict get $ac $vector]
    }
    lassign [nisku::compression::largest [nisku::compression::off_swings $switches $biases $phasors $vdd]] switch swing
    regsub {^n\.(.*)\.nsg13_lv_nmos$} $switch {\1} switch
    puts $handle [format "%-5d %-9.4f %s" $state $swing $switch]
    dict set swings $state $swing
    lappend widest [list [list $state $switch] $swing]
}
close $handle
lassign [nisku::compression::largest $widest] key widest_swing
lassign $key widest_state widest_switch

# input P1dB of the three states on the extracted cores, then the reference on the schematic cores
set states [lsort -integer -unique [list 0 31 $widest_state]]
set runs {}
if {[catch {signoff_sim [list sim $config p1db --corner tt --samples 0 -j 2 \
        --at state=[join $states ,] --out [file join $top extracted_runs]]} message]} {
    puts stderr $message
}
foreach state $states {
    lappend runs $state extracted [file join $top extracted_runs spec p1db tt_state_${state}.*]
}
if {[catch {signoff_sim [list sim $config p1db --corner tt --samples 0 -j 1 --schematic \
        --at schematic_cores=1 --out [file join $top schematic_runs]]} message]} {
    puts stderr $message
}
lappend runs 0 schematic [file join $top schematic_runs spec p1db tt*]

set failed 0
set table [file join $top p1db_states.txt]
set handle [open $table w]
puts $handle [format "%-5s %-9s %-9s %-11s %s" state cores ip1db_dbm lower_bound off_swing_v]
foreach {state cores pattern} $runs {
    set swing -
    if {$cores eq "extracted"} {
        set swing [format %.3f [dict get $swings $state]]
    }
    if {[catch {
        set run [nisku::bench::one_run $pattern "p1db state $state"]
        set figures [nisku::bench::read_printed [file join $run post.log]]
        set p1db [format %.2f [dict get $figures ip1db_dbm]]
        set bound [expr {[dict get $figures ip1db_lower_bound] ? "yes" : "no"}]
    } message]} {
        puts stderr "state $state, $cores cores: $message"
        set p1db failed
        set bound -
        set failed 1
    }
    puts $handle [format "%-5s %-9s %-9s %-11s %s" $state $cores $p1db $bound $swing]
}
puts $handle [format "\nlargest off switch swing at %g dBm available: state %d, %.3f V peak across %s" \
    $search_dbm $widest_state $widest_swing $widest_switch]
close $handle
puts [nisku::files::read_text $table "p1db table"]
exit $failed
