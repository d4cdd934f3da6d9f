namespace eval nisku::settle {
    namespace export *
}

# times at which a wave crosses level, each with its direction, rise or fall
proc nisku::settle::edges {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "edges: times and values must be lists of one length, at least 2"
    }
    set found {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set before [lindex $values [expr {$index - 1}]]
        set after [lindex $values $index]
        if {($before - $level) * ($after - $level) >= 0 && $after != $level} {
            continue
        }
        if {$after == $before} {
            continue
        }
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        set time [expr {$t0 + ($t1 - $t0) * ($level - $before) / ($after - $before)}]
        lappend found $time [expr {$after > $before ? "rise" : "fall"}]
    }
    return $found
}

# largest distance of a wave from rail over the samples from start to stop
proc nisku::settle::deviation {times values rail start stop} {
    set worst -1.0
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            set worst [expr {max($worst, abs($value - $rail))}]
        }
    }
    if {$worst < 0} {
        error "deviation: no sample between $start and $stop"
    }
    return $worst
}

# time after edge from which a wave stays within band of rail up to stop
proc nisku::settle::settling_time {times values rail edge stop band} {
    set settled ""
    set count 0
    foreach time $times value $values {
        if {$time < $edge || $time > $stop} {
            continue
        }
        incr count
        if {abs($value - $rail) > $band} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    if {$count == 0} {
        error "settling_time: no sample between $edge and $stop"
    }
    if {$settled eq ""} {
        error "settling_time: not within $band of $rail by $stop"
    }
    return [expr {$settled - $edge}]
}
