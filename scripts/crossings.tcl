lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

# five crossings of process, passives, supply and temperature beyond the four corners of the limits
set crossings {
    ff_hot_lowv ff bcs 1.08 85
    ss_hot_bcs ss bcs 1.08 85
    ss_cold_bcs ss bcs 1.08 -40
    ff_cold_wcs ff wcs 1.32 -40
    ff_hot_wcs ff wcs 1.08 85
}
set root [pwd]
set top [file join $root build crossings]
file delete -force $top
file mkdir $top

# drawn cores as signoff extracts them, the rest from their schematics
set drawn {driver bit180_core bit90_core bit45_core bit22_core bit11_core}
exec signoff extract [file join $root signoff cores.toml] {*}$drawn >@ stdout 2>@ stderr
set cells [file join $top cells.spice]
set handle [open $cells w]
foreach block {driver bit180_core bit90_core bit45_core bit22_core bit11_core} {
    if {$block in $drawn} {
        set path [file join $root build extracted $block.spice]
    } else {
        set path [file join $root spice $block.spice]
    }
    puts $handle [nisku::files::read_text $path netlist]
}
close $handle

foreach {name process passives vdd temp} $crossings {
    set directory [file join $top $name]
    file mkdir [file join $directory bit90]
    set header [file join $directory header.spice]
    nisku::bench::write_header $header $name $process $passives $vdd $temp

    set ::env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $cells
    set trim [exec tclsh [file join $root benches trim_bench.tcl]]

    set band [file join $directory bit90]
    file copy -force [file join $directory .spiceinit] $band
    set handle [open [file join $band run.sp] w]
    puts $handle "* bit90 at $name\n.include $header\n.include $cells"
    set deck [split [nisku::files::read_text [file join $root benches bit90.sp] deck] "\n"]
    puts $handle [join [lrange $deck 1 end] "\n"]
    close $handle
    cd $band
    exec ngspice -b run.sp >& run.log
    cd $root
    set ::env(SIGNOFF_DIR) $band
    set steps [exec tclsh [file join $root benches bit90_post.tcl]]

    foreach line [split "$trim\n$steps" "\n"] {
        if {[regexp {^(bit90_step_deg|worst_state_err_deg|rms_phase_deg|il_max_db|rms_amp_db|rl_in_min_db|rl_out_min_db|step_min_deg|step_max_deg|step_f0_deg) = (\S+)$} $line -> figure value]} {
            puts "$name $figure = $value"
        }
    }
}
