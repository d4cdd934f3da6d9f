namespace eval nisku::bench {
    namespace export *
}

proc nisku::bench::require_environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
}

proc nisku::bench::default_codes {root} {
    set text [nisku::files::read_text [file join $root spice default_codes.spice] "default code file"]
    set codes {}
    foreach bit [nisku::trim::bits] {
        if {![regexp "code${bit}=(\[0-3\])\\M" $text -> code]} {
            error "no default code for bit $bit"
        }
        dict set codes $bit $code
    }
    return $codes
}

# alterparam lines that set the chain to state s, then one run written under prefix and the state's bits
proc nisku::bench::state_commands {state prefix} {
    set commands {}
    set name ""
    foreach {bit weight} {180 16 90 8 45 4 22 2 11 1} {
        set level [expr {($state & $weight) ? 1 : 0}]
        lappend commands "alterparam b$bit=$level"
        append name $level
    }
    lappend commands reset run "wrdata ${prefix}_$name.txt s_1_1 s_2_1 s_1_2 s_2_2" destroy
    return $commands
}

proc nisku::bench::code_commands {codes} {
    set commands {}
    dict for {bit code} $codes {
        lappend commands "alterparam t$bit=$code"
    }
    return $commands
}

proc nisku::bench::write_spiceinit {directory root} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $directory .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi [file join $osdi $model.osdi]"
    }
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
}

# corner header of the kit's models for the make targets that run ngspice without signoff
proc nisku::bench::write_header {path name process passives vdd temp} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set handle [open $path w]
    puts $handle "* $name"
    puts $handle ".lib [file join $models cornerMOSlv.lib] mos_$process"
    puts $handle ".lib [file join $models cornerRES.lib] res_$passives"
    puts $handle ".lib [file join $models cornerCAP.lib] cap_$passives"
    puts $handle ".option seed=1\n.temp $temp\n.param vdd=$vdd"
    close $handle
}

# one batch ngspice run of a netlist and its control lines, failing with the log's name
proc nisku::bench::run_deck {directory name netlist commands} {
    set path [file join $directory $name.sp]
    set handle [open $path w]
    puts $handle $netlist
    puts $handle ".control\nset wr_singlescale\nset wr_vecnames"
    puts $handle [join $commands "\n"]
    puts $handle ".endc\n.end"
    close $handle
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name.sp, see $name.log: $message"
    }
}

# figures a bench printed as name = number, failing on a line of that form with no number
proc nisku::bench::read_printed {path} {
    set figures {}
    foreach line [split [nisku::files::read_text $path "bench log"] "\n"] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} $line -> name value]} {
            dict set figures $name [nisku::figures::check_number [string trim $value] "$name in $path"]
        }
    }
    return $figures
}

# the code set that a trim run printed
proc nisku::bench::printed_codes {path} {
    set figures [read_printed $path]
    set codes {}
    foreach bit [nisku::trim::bits] {
        if {![dict exists $figures code$bit]} {
            error "$path: no code$bit"
        }
        set code [dict get $figures code$bit]
        if {$code ni {0 1 2 3}} {
            error "$path: code$bit is '$code', not 0 to 3"
        }
        dict set codes $bit $code
    }
    return $codes
}

# the whole chain between 50 ohm ports at 12 GHz, with signoff's header last, so that a parameter
# set with --at wins over the deck's own
proc nisku::bench::chain_netlist {title root} {
    return [join [list \
        $title \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $root benches chain_pins.spice]" \
        "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".sp lin 1 12e9 12e9"] "\n"]
}

# the one run folder that signoff sim left under a pattern, since its name carries the --at values
proc nisku::bench::one_run {pattern what} {
    set runs [glob -nocomplain -type d $pattern]
    if {[llength $runs] != 1} {
        error "expected one $what run at $pattern, found [llength $runs]"
    }
    return [lindex $runs 0]
}
