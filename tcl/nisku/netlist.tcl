namespace eval nisku::netlist {
    namespace export *
    variable kit_devices {sg13_lv_nmos sg13_lv_pmos cap_cmim rhigh}
}

# element lines of a spice file with continuations joined, comments and dot lines left out
proc nisku::netlist::elements {path} {
    set lines [split [nisku::files::read_text $path netlist] "\n"]
    set joined {}
    foreach line $lines {
        set line [string trim [regsub {;.*$} $line ""]]
        if {[string match "+*" $line]} {
            if {[llength $joined] == 0} {
                error "$path: continuation with nothing before it"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set elements {}
    foreach line $joined {
        if {$line eq "" || [string match {[*.]*} $line]} {
            continue
        }
        lappend elements $line
    }
    return $elements
}

# an x line's subcircuit is its last word that is not a parameter
proc nisku::netlist::subcircuit {line} {
    set words [regexp -all -inline {\S+} $line]
    foreach word [lreverse $words] {
        if {![string match "*=*" $word]} {
            return [string tolower $word]
        }
    }
    error "no subcircuit in '$line'"
}

proc nisku::netlist::leaf_faults {path} {
    variable kit_devices
    set faults {}
    foreach line [elements $path] {
        if {![string match -nocase "x*" $line] || [subcircuit $line] ni $kit_devices} {
            lappend faults "[file tail $path]: not a kit device: $line"
        } elseif {[regexp -nocase {\sm\s*=} $line]} {
            lappend faults "[file tail $path]: copies share one mismatch draw: $line"
        }
    }
    return $faults
}

# every nMOS of a core carries rf, so it needs the kit's rf model, and it is written in devices of at
# most two fingers because the extraction gives each drawn finger a bulk network of its own
proc nisku::netlist::rf_faults {path} {
    set faults {}
    foreach line [elements $path] {
        if {![string match -nocase "x*" $line] || [subcircuit $line] ne "sg13_lv_nmos"} {
            continue
        }
        if {![regexp -nocase {\srfmode\s*=\s*1(\s|$)} $line]} {
            lappend faults "[file tail $path]: switch without rfmode=1: $line"
        }
        if {![regexp -nocase {\sng\s*=\s*(\d+)(\s|$)} $line -> fingers]} {
            set fingers 1
        }
        if {$fingers > 2} {
            lappend faults "[file tail $path]: switch of $fingers fingers in one device: $line"
        }
    }
    return $faults
}

# a level holds subcircuits and estimated wire loads, never a source, switch or plain element
proc nisku::netlist::level_faults {path allowed} {
    set faults {}
    foreach line [elements $path] {
        if {[string match -nocase "x*" $line]} {
            if {[subcircuit $line] ni $allowed} {
                lappend faults "[file tail $path]: unknown subcircuit: $line"
            }
        } elseif {![regexp -nocase {^c\S*\s+\S+\s+\S+\s+\{wire\*[0-9.]+f\}$} $line]} {
            lappend faults "[file tail $path]: not a subcircuit or wire load: $line"
        }
    }
    return $faults
}
