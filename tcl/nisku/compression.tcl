namespace eval nisku::compression {
    namespace export *
    variable settle_db 0.01
}

# a number that ngspice wrote, other than nan or inf
proc nisku::compression::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} below]} {
        return 0
    }
    return $below
}

# time column and one list per named vector of a wrdata file
proc nisku::compression::read_wave {path names} {
    set lines [split [string trim [nisku::files::read_text $path "waveform file"]] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [list time {*}$names]} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set width [llength $header]
    set columns [lrepeat $width {}]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: garbled line '$line'"
        }
        for {set index 0} {$index < $width} {incr index} {
            set field [lindex $fields $index]
            if {![finite $field]} {
                error "$path: garbled line '$line'"
            }
            lset columns $index [concat [lindex $columns $index] [list $field]]
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path: no wave"
    }
    return $columns
}

# peak amplitude at frequency between start and stop, by trapezoidal correlation
proc nisku::compression::fundamental {times values frequency start stop} {
    set slack [expr {1e-9 * ($stop - $start)}]
    if {$start < [lindex $times 0] - $slack || $stop > [lindex $times end] + $slack || $stop <= $start} {
        error "window $start to $stop s lies outside the wave"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    set count 0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $start || $t0 >= $stop} {
            continue
        }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$t0 < $start} {
            set v0 [expr {$v0 + ($v1 - $v0) * ($start - $t0) / ($t1 - $t0)}]
            set t0 $start
        }
        if {$t1 > $stop} {
            set v1 [expr {$v0 + ($v1 - $v0) * ($stop - $t0) / ($t1 - $t0)}]
            set t1 $stop
        }
        set step [expr {$t1 - $t0}]
        set in_phase [expr {$in_phase + 0.5 * $step * ($v0 * cos($omega * $t0) + $v1 * cos($omega * $t1))}]
        set quadrature [expr {$quadrature + 0.5 * $step * ($v0 * sin($omega * $t0) + $v1 * sin($omega * $t1))}]
        incr count
    }
    set window [expr {$stop - $start}]
    if {$count < 8 * $window * $frequency} {
        error "too few time points in the window ($count)"
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / $window}]
}

# output power in dBm of a peak voltage across 50 ohm
proc nisku::compression::power_dbm {peak} {
    if {$peak <= 0.0} {
        error "no output power"
    }
    expr {10.0 * log10($peak * $peak / (2.0 * 50.0) / 1e-3)}
}

# runs of one input level, as {level first_time last_time}
proc nisku::compression::held_levels {times levels} {
    set runs {}
    set first 0
    set count [llength $times]
    for {set index 1} {$index <= $count} {incr index} {
        if {$index < $count && [lindex $levels $index] == [lindex $levels $first]} {
            continue
        }
        if {$index - $first > 1} {
            lappend runs [list [lindex $levels $first] [lindex $times $first] [lindex $times [expr {$index - 1}]]]
        }
        set first $index
    }
    return $runs
}

# gain at each held level from the last window of its hold, and how far it moved from the window before
proc nisku::compression::level_gains {times outputs levels frequency window} {
    set runs [held_levels $times $levels]
    if {[llength $runs] < 2} {
        error "need at least two held input levels, got [llength $runs]"
    }
    set inputs {}
    set gains {}
    set drifts {}
    foreach run $runs {
        lassign $run level start stop
        if {[llength $inputs] > 0 && $level <= [lindex $inputs end]} {
            error "input levels must rise, $level dBm follows [lindex $inputs end] dBm"
        }
        if {$stop - $start < 2.0 * $window * (1 - 1e-9)} {
            error "$level dBm is held for [expr {($stop - $start) * 1e9}] ns, shorter than two windows"
        }
        set last [fundamental $times $outputs $frequency [expr {$stop - $window}] $stop]
        set before [fundamental $times $outputs $frequency [expr {$stop - 2.0 * $window}] [expr {$stop - $window}]]
        lappend inputs $level
        lappend gains [expr {[power_dbm $last] - $level}]
        lappend drifts [expr {abs([power_dbm $last] - [power_dbm $before])}]
    }
    return [list $inputs $gains $drifts]
}

# transducer gain in dB between 50 ohm ports from the ac output voltage of a unit source
proc nisku::compression::small_signal_gain_db {phasor} {
    lassign [nisku::figures::check_complex $phasor "ac output voltage"] re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0.0} {
        error "no ac output"
    }
    expr {20.0 * log10(2.0 * $magnitude)}
}

# index of the first level whose gain is at least 1 dB below the small-signal gain, or -1 when none is
proc nisku::compression::compressed_index {small_signal gains} {
    nisku::figures::check_number $small_signal "small-signal gain"
    for {set index 0} {$index < [llength $gains]} {incr index} {
        if {[nisku::figures::check_number [lindex $gains $index] "gain"] <= $small_signal - 1.0} {
            return $index
        }
    }
    return -1
}

# input power where the gain falls 1 dB below the small-signal gain, interpolated between the held
# levels either side; the last level when the sweep never gets there, flagged as a lower bound
proc nisku::compression::input_p1db {small_signal levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "need matching levels and gains"
    }
    set index [compressed_index $small_signal $gains]
    if {$index < 0} {
        return [list [lindex $levels end] 1]
    }
    if {$index == 0} {
        error "already 1 dB compressed at the lowest level, [lindex $levels 0] dBm"
    }
    set target [expr {$small_signal - 1.0}]
    set previous_level [lindex $levels [expr {$index - 1}]]
    set previous_gain [lindex $gains [expr {$index - 1}]]
    set level [lindex $levels $index]
    set gain [lindex $gains $index]
    set fraction [expr {($previous_gain - $target) / ($previous_gain - $gain)}]
    return [list [expr {$previous_level + $fraction * ($level - $previous_level)}] 0]
}

# largest drift of the levels up to the first one past 1 dB compression, failing when one has not
# settled; the levels above it do not bear on the figure
proc nisku::compression::settled_drift {small_signal levels gains drifts} {
    variable settle_db
    if {[llength $gains] != [llength $levels] || [llength $drifts] != [llength $levels]} {
        error "need a gain and a drift for each level"
    }
    set last [compressed_index $small_signal $gains]
    if {$last < 0} {
        set last end
    }
    foreach level [lrange $levels 0 $last] drift [lrange $drifts 0 $last] {
        if {![string is double -strict $drift]} {
            error "drift at $level dBm is not a number: '$drift'"
        }
        if {$drift > $settle_db} {
            error [format "output at %s dBm still moves %.4f dB between its last two windows" $level $drift]
        }
    }
    return [nisku::figures::max_of [lrange $drifts 0 $last]]
}

# peak open-circuit voltage of a 50 ohm source of a given available power
proc nisku::compression::source_peak {dbm} {
    nisku::figures::check_number $dbm "available power"
    expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}
}

# rf switches of an expanded ngspice listing, as {name drain gate source}, known by the kit's rf model
proc nisku::compression::rf_switches {path} {
    set switches {}
    foreach line [split [nisku::files::read_text $path "listing"] "\n"] {
        if {![regexp {^\s*\d+\s*:\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)} $line -> name drain gate source model]} {
            continue
        }
        if {[string match -nocase "*:sg13g2_lv_nmos_psp_rf" $model]} {
            lappend switches [list $name $drain $gate $source]
        }
    }
    if {[llength $switches] == 0} {
        error "$path: no rf switch in the listing"
    }
    return $switches
}

# named vectors of a one-row wrdata file, as a dict of numbers, or of {re im} pairs when complex
proc nisku::compression::read_row {path names complex} {
    set lines {}
    foreach line [split [nisku::files::read_text $path "data file"] "\n"] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    set columns {}
    foreach name $names {
        lappend columns $name
        if {$complex} {
            lappend columns $name
        }
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $header 1 end] ne $columns} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    if {[llength $lines] != 2} {
        error "$path: expected one row, found [expr {[llength $lines] - 1}]"
    }
    set fields [lrange [regexp -all -inline {\S+} [lindex $lines 1]] 1 end]
    if {[llength $fields] != [llength $columns]} {
        error "$path: garbled row '[lindex $lines 1]'"
    }
    foreach field $fields {
        if {![finite $field]} {
            error "$path: garbled row '[lindex $lines 1]'"
        }
    }
    set values {}
    set index 0
    foreach name $names {
        if {$complex} {
            dict set values $name [lrange $fields $index [expr {$index + 1}]]
            incr index 2
        } else {
            dict set values $name [lindex $fields $index]
            incr index
        }
    }
    return $values
}

# rf peak across each off switch from drain to source, given the dc node voltages and the complex
# ac ones; a switch is off when its gate sits less than vdd/2 above the lower of drain and source
proc nisku::compression::off_swings {switches dc ac vdd} {
    set swings {}
    foreach switch $switches {
        lassign $switch name drain gate source
        set bias {}
        set phasor {}
        foreach node [list $drain $gate $source] {
            if {$node eq "0"} {
                dict set bias $node 0.0
                dict set phasor $node {0.0 0.0}
                continue
            }
            if {![dict exists $dc $node] || ![dict exists $ac $node]} {
                error "no voltage of node $node of $name"
            }
            dict set bias $node [dict get $dc $node]
            dict set phasor $node [nisku::figures::check_complex [dict get $ac $node] "ac voltage of $node"]
        }
        set drive [expr {[dict get $bias $gate] - min([dict get $bias $drain], [dict get $bias $source])}]
        if {$drive >= 0.5 * $vdd} {
            continue
        }
        lassign [dict get $phasor $drain] drain_re drain_im
        lassign [dict get $phasor $source] source_re source_im
        lappend swings [list $name [expr {hypot($drain_re - $source_re, $drain_im - $source_im)}]]
    }
    return $swings
}

# the {key value} entry with the largest value, the first of equal ones
proc nisku::compression::largest {entries} {
    if {[llength $entries] == 0} {
        error "no entries"
    }
    set best [lindex $entries 0]
    foreach entry $entries {
        if {[llength $entry] != 2 || ![string is double -strict [lindex $entry 1]]} {
            error "entry is not a key and a number: '$entry'"
        }
        if {[lindex $entry 1] > [lindex $best 1]} {
            set best $entry
        }
    }
    return $best
}
