package ifneeded nisku 1.0 [list apply {{dir} {
    source [file join $dir files.tcl]
    source [file join $dir figures.tcl]
    source [file join $dir sparams.tcl]
    source [file join $dir trim.tcl]
    source [file join $dir chain.tcl]
    source [file join $dir band.tcl]
    source [file join $dir model.tcl]
    source [file join $dir touchstone.tcl]
    source [file join $dir compression.tcl]
    source [file join $dir coverage.tcl]
    source [file join $dir netlist.tcl]
    package provide nisku 1.0
}} $dir]
