namespace eval nisku::compression {
    namespace export *
    variable settle_db 0.01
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
            if {![string is double -strict $field]} {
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

# gain at each held level from the last window of the hold, once it agrees with the window before
proc nisku::compression::level_gains {times outputs levels frequency window} {
    variable settle_db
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
        set drift [expr {abs([power_dbm $last] - [power_dbm $before])}]
        if {$drift > $settle_db} {
            error [format "output at %s dBm still moves %.4f dB between its last two windows" $level $drift]
        }
        lappend inputs $level
        lappend gains [expr {[power_dbm $last] - $level}]
        lappend drifts $drift
    }
    return [list $inputs $gains $drifts]
}

# input power where the gain first falls 1 dB below the gain at the lowest level
proc nisku::compression::input_p1db {levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "need matching levels and gains"
    }
    set small_signal [lindex $gains 0]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set gain [lindex $gains $index]
        if {$gain <= $small_signal - 1.0} {
            set previous_level [lindex $levels [expr {$index - 1}]]
            set previous_gain [lindex $gains [expr {$index - 1}]]
            set level [lindex $levels $index]
            set fraction [expr {($previous_gain - ($small_signal - 1.0)) / ($previous_gain - $gain)}]
            return [list [expr {$previous_level + $fraction * ($level - $previous_level)}] 0]
        }
    }
    return [list [lindex $levels end] 1]
}
