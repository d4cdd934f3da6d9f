namespace eval nisku::compression {
    namespace export *
    variable levels {-10 -5 0 2 4 6 8 10 12 14 16 18 20}
}

# time and value columns of a wrdata file of one real vector
proc nisku::compression::read_wave {path} {
    set lines [split [string trim [nisku::files::read_text $path "waveform file"]] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 2 || [lindex $header 0] ne "time"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set times {}
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            error "$path: garbled line '$line'"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    return [list $times $values]
}

# peak amplitude at frequency over the last periods of a wave, by trapezoidal correlation
proc nisku::compression::fundamental {times values frequency periods} {
    set stop [lindex $times end]
    set start [expr {$stop - $periods / double($frequency)}]
    if {[llength $times] < 2 || $start < [lindex $times 0]} {
        error "wave is shorter than $periods periods"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    set count 0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $start} {
            continue
        }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$t0 < $start} {
            set v0 [expr {$v0 + ($v1 - $v0) * ($start - $t0) / ($t1 - $t0)}]
            set t0 $start
        }
        set step [expr {$t1 - $t0}]
        set in_phase [expr {$in_phase + 0.5 * $step * ($v0 * cos($omega * $t0) + $v1 * cos($omega * $t1))}]
        set quadrature [expr {$quadrature + 0.5 * $step * ($v0 * sin($omega * $t0) + $v1 * sin($omega * $t1))}]
        incr count
    }
    if {$count < 8 * $periods} {
        error "too few time points in the window ($count)"
    }
    set window [expr {$stop - $start}]
    return [expr {2.0 * hypot($in_phase, $quadrature) / $window}]
}

# output power in dBm of a peak voltage across 50 ohm
proc nisku::compression::power_dbm {peak} {
    if {$peak <= 0.0} {
        error "no output power"
    }
    expr {10.0 * log10($peak * $peak / (2.0 * 50.0) / 1e-3)}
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
