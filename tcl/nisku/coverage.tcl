package require csv

namespace eval nisku::coverage {
    namespace export *
}

# corners and rows of a limits file, read line by line; tables other than corner and spec are skipped
proc nisku::coverage::read_limits {path} {
    set lines [split [nisku::files::read_text $path "limits file"] "\n"]

    set corners {}
    set rows {}
    set table ""
    set entry {}
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> next]} {
            if {$table eq "corner"} {
                lappend corners [dict get $entry name]
            } elseif {$table eq "spec"} {
                lappend rows $entry
            }
            set table $next
            set entry [dict create corners {} samples 0 stretch false]
            continue
        }
        if {$table ni {corner spec} || $line eq ""} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: unread line '$line'"
        }
        switch -- $key {
            name {
                if {![regexp {^"([^"]+)"$} $value -> value]} {
                    error "$path: unread name '$value'"
                }
                dict set entry name $value
            }
            corners {
                dict set entry corners [regexp -all -inline {[a-z_0-9]+} $value]
            }
            samples {
                dict set entry samples $value
            }
            stretch {
                dict set entry stretch $value
            }
        }
    }
    foreach row $rows {
        if {![dict exists $row name]} {
            error "$path: a row has no name"
        }
    }
    return [list $corners $rows]
}

# row and place of each value in signoff's values.csv
proc nisku::coverage::read_values {path} {
    set lines [split [string trim [nisku::files::read_text $path "values file"]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path: garbled line '$line'"
        }
        lappend values [list [lindex $fields 0] [lindex $fields 1]]
    }
    return $values
}

# places a binding row was not measured: each corner it names, or its samples at the first corner
proc nisku::coverage::missing {corners rows values} {
    set missing {}
    foreach row $rows {
        if {[dict get $row stretch]} {
            continue
        }
        set name [dict get $row name]
        set places [dict get $row corners]
        if {$places eq ""} {
            set places $corners
        }
        set samples [dict get $row samples]
        if {$samples > 0} {
            set places {}
            for {set sample 1} {$sample <= $samples} {incr sample} {
                lappend places "[lindex $corners 0] sample $sample"
            }
        }
        foreach place $places {
            if {[list $name $place] ni $values} {
                lappend missing "$name at $place"
            }
        }
    }
    return $missing
}
