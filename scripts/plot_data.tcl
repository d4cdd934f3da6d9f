lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set root [pwd]
set target [file join $root build plots]
set corners {tt ss_hot ss_cold ff_cold}
file mkdir $target

proc copy_curve {source destination} {
    set text [nisku::files::read_text $source "curve file"]
    set handle [open $destination w]
    puts -nonewline $handle $text
    close $handle
}

# 32 states, losses and return losses over the band, from make sweep
foreach corner $corners {
    set run [nisku::bench::one_run [file join $root build sweep $corner spec sweep ${corner}_*] "sweep"]
    copy_curve [file join $run sweep_figures.txt] [file join $target figures_$corner.dat]
    if {$corner eq "tt"} {
        copy_curve [file join $run sweep_phases.txt] [file join $target phases_tt.dat]
    }
}

# the 90 degree bit against its ideal curves, on the extracted and the schematic core
copy_curve [file join $root build sweep model spec model tt bit90_ideal.txt] [file join $target bit90_extracted.dat]
copy_curve [file join [nisku::bench::one_run [file join $root build plots model_schematic spec model tt_*] "schematic model"] bit90_ideal.txt] [file join $target bit90_schematic.dat]

# trimmed state errors of every mismatch sample, from make test
set samples [lsort -dictionary [glob -nocomplain -type d [file join $root build signoff nisku spec trim tt_sample_*]]]
if {[llength $samples] == 0} {
    error "no mismatch samples of the trim bench under build/signoff/nisku, so make test must run first"
}
set columns {}
foreach sample $samples {
    lappend columns [dict get [nisku::chain::summary [nisku::chain::read_states $sample final]] errors]
}
set handle [open [file join $target mismatch.dat] w]
puts $handle "# state, then the trimmed phase error in degrees of each of [llength $samples] mismatch samples at tt"
for {set state 0} {$state < 32} {incr state} {
    set line $state
    foreach column $columns {
        append line [format " %.4f" [lindex $column $state]]
    }
    puts $handle $line
}
close $handle
puts "plot data: [llength [glob [file join $target *.dat]]] files in $target"
