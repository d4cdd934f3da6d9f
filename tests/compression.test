source [file join [file dirname [info script]] common.tcl]

# 12 GHz tone with an offset and a third harmonic, on an uneven time grid
proc tone {amplitude phase_deg} {
    set omega [expr {2.0 * acos(-1) * 12e9}]
    set phase [expr {$phase_deg * acos(-1) / 180.0}]
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time < 1e-9} {
        lappend times $time
        lappend values [expr {0.05 + $amplitude * sin($omega * $time + $phase) + 0.1 * sin(3.0 * $omega * $time)}]
        set time [expr {$time + (($index % 3) == 0 ? 0.5e-12 : 1.0e-12)}]
        incr index
    }
    list $times $values
}

test fundamental-1 "peak of a known tone, either phase" -body {
    set results {}
    foreach phase {0.0 73.0} {
        lassign [tone 0.3 $phase] times values
        lappend results [near 0.3 [nisku::compression::fundamental $times $values 12e9 0.4e-9 0.9e-9] 1e-3]
    }
    set results
} -result {1 1}

test fundamental-2 "a window beyond the wave fails" -body {
    lassign [tone 0.3 0.0] times values
    nisku::compression::fundamental $times $values 12e9 0.5e-9 1.5e-9
} -returnCodes error -match glob -result "*outside the wave*"

# staircase of held input levels, with the output at a given gain and a drift within each hold
proc staircase {levels gains drifts_db} {
    set omega [expr {2.0 * acos(-1) * 12e9}]
    set times {}
    set outputs {}
    set inputs {}
    set time 0.0
    set start 0.0
    foreach level $levels gain $gains drift $drifts_db {
        set peak [expr {sqrt(0.1 * pow(10.0, ($level + $gain) / 10.0))}]
        while {$time < $start + 2.5e-9} {
            set moving [expr {pow(10.0, $drift * ($time - $start) / 1e-9 / 20.0)}]
            lappend times $time
            lappend outputs [expr {$peak * $moving * sin($omega * $time)}]
            lappend inputs $level
            set time [expr {$time + 1e-12}]
        }
        set start $time
    }
    list $times $outputs $inputs
}

test levels-1 "gains of held levels, sign and size" -body {
    lassign [staircase {-10 0 10} {-8.0 -8.2 -9.5} {0 0 0}] times outputs inputs
    lassign [nisku::compression::level_gains $times $outputs $inputs 12e9 1e-9] levels gains drifts
    list $levels [lmap gain $gains {format %.3f $gain}] [expr {[nisku::figures::max_of $drifts] < 1e-3}]
} -result {{-10 0 10} {-8.000 -8.200 -9.500} 1}

test levels-2 "drift of a level between its last two windows" -body {
    lassign [staircase {-10 0 10} {-8.0 -8.2 -9.5} {0 0.005 0.02}] times outputs inputs
    lassign [nisku::compression::level_gains $times $outputs $inputs 12e9 1e-9] levels gains drifts
    lmap drift $drifts {format %.4f $drift}
} -result {0.0000 0.0050 0.0200}

test levels-3 "a hold shorter than two windows fails" -body {
    lassign [staircase {-10 0} {-8.0 -8.0} {0 0}] times outputs inputs
    nisku::compression::level_gains $times $outputs $inputs 12e9 1.5e-9
} -returnCodes error -match glob -result "*shorter than two windows"

test levels-4 "falling levels fail" -body {
    lassign [staircase {0 -10} {-8.0 -8.0} {0 0}] times outputs inputs
    nisku::compression::level_gains $times $outputs $inputs 12e9 1e-9
} -returnCodes error -match glob -result "input levels must rise*"

test settle-1 "the first level past 1 dB compression still moving 0.02 dB fails" -body {
    lassign [staircase {0 10} {-8.2 -9.5} {0 0.02}] times outputs inputs
    lassign [nisku::compression::level_gains $times $outputs $inputs 12e9 1e-9] levels gains drifts
    nisku::compression::settled_drift -8.0 $levels $gains $drifts
} -returnCodes error -match glob -result "output at 10 dBm still moves 0.0200 dB*"

test settle-2 "a moving level above the first compressed one is not judged" -body {
    lassign [staircase {0 10 15} {-8.2 -9.5 -11.0} {0.004 0 0.05}] times outputs inputs
    lassign [nisku::compression::level_gains $times $outputs $inputs 12e9 1e-9] levels gains drifts
    format %.4f [nisku::compression::settled_drift -8.0 $levels $gains $drifts]
} -result 0.0040

test settle-3 "a moving level below compression fails" -body {
    nisku::compression::settled_drift -8.0 {0 10 15} {-8.2 -9.5 -11.0} {0.02 0 0}
} -returnCodes error -match glob -result "output at 0 dBm still moves*"

test settle-4 "without compression every level is judged" -body {
    nisku::compression::settled_drift -8.0 {0 10} {-8.2 -8.9} {0 0.012}
} -returnCodes error -match glob -result "output at 10 dBm still moves 0.0120 dB*"

test settle-5 "a garbled drift fails" -body {
    nisku::compression::settled_drift -8.0 {0 10} {-8.2 -9.5} {x 0}
} -returnCodes error -match glob -result "drift at 0 dBm is not a number*"

test settle-6 "a missing drift fails" -body {
    nisku::compression::settled_drift -8.0 {0 10} {-8.2 -9.5} {0}
} -returnCodes error -result "need a gain and a drift for each level"

test compressed-1 "first level at least 1 dB down, not an expansion" -body {
    list [nisku::compression::compressed_index -8.0 {-8.5 -9.0 -9.5}] \
        [nisku::compression::compressed_index -8.0 {-7.0 -6.0}] \
        [nisku::compression::compressed_index -8.0 {-8.99 -10.0}]
} -result {1 -1 1}

test compressed-2 "a garbled gain fails" -body {
    nisku::compression::compressed_index -8.0 {-8.5 nine}
} -returnCodes error -match glob -result "gain is not a number*"

test small-1 "transducer gain of a unit source into 50 ohm" -body {
    lmap phasor {{0.5 0.0} {0.3 -0.4} {0.25 0.0}} {
        format %.4f [nisku::compression::small_signal_gain_db $phasor]
    }
} -result {0.0000 0.0000 -6.0206}

test small-2 "no output fails" -body {
    nisku::compression::small_signal_gain_db {0.0 0.0}
} -returnCodes error -result "no ac output"

test power-1 "0.316 V peak in 50 ohm is 0 dBm" -body {
    near 0.0 [nisku::compression::power_dbm [expr {sqrt(0.1)}]]
} -result 1

test p1db-1 "interpolated from the level below the 1 dB point, not the one above" -body {
    lassign [nisku::compression::input_p1db -8.0 {0 10 20} {-7.9 -8.8 -9.6}] p1db bound
    list [format %.4f $p1db] $bound
} -result {12.5000 0}

test p1db-2 "no compression in the sweep gives the last level as a bound" -body {
    nisku::compression::input_p1db -8.0 {0 10} {-8.2 -8.9}
} -result {10 1}

test p1db-3 "unmatched lists fail" -body {
    nisku::compression::input_p1db -8.0 {0 10 20} {-8.2 -8.9}
} -returnCodes error -match glob -result "need matching*"

test p1db-4 "compression at the lowest level fails" -body {
    nisku::compression::input_p1db -8.0 {9 12} {-9.1 -10.0}
} -returnCodes error -match glob -result "already 1 dB compressed at the lowest level, 9 dBm"

test p1db-5 "the small signal gain sets the 1 dB point" -body {
    lassign [nisku::compression::input_p1db -7.8 {9 12} {-8.3 -9.3}] p1db bound
    list [format %.4f $p1db] $bound
} -result {10.5000 0}

test wave-1 "three points are read" -body {
    lassign [nisku::compression::read_wave [file join $::cases wave_three_points.txt] {v(rfout) v(level)}] times values levels
    list [llength $times] [lindex $values end] [lindex $levels end]
} -result {3 2.3e-02 -1.0e+01}

test wave-4 "a wave without its level column fails" -body {
    nisku::compression::read_wave [file join $::cases wave_three_points.txt] {v(rfout)}
} -returnCodes error -match glob -result "*unexpected header*"

test wave-2 "a garbled value fails" -body {
    nisku::compression::read_wave [file join $::cases wave_garbled.txt] {v(rfout) v(level)}
} -returnCodes error -match glob -result "*garbled*"

test wave-5 "a nan from a failed run fails" -body {
    nisku::compression::read_wave [file join $::cases wave_nan.txt] {v(rfout) v(level)}
} -returnCodes error -match glob -result "*garbled line*nan*"

test wave-3 "a missing wave fails" -body {
    nisku::compression::read_wave [file join $::cases no_wave.txt] {v(rfout) v(level)}
} -returnCodes error -match glob -result "no waveform*"

test finite-1 "nan and inf are not numbers of a run" -body {
    lmap value {1.5e-3 -2 nan inf -Inf 1e400 x} {nisku::compression::finite $value}
} -result {1 1 0 0 0 0 0}

test peak-1 "0 and 10 dBm available from 50 ohm" -body {
    list [format %.4f [nisku::compression::source_peak 0]] [format %.4f [nisku::compression::source_peak 10]]
} -result {0.6325 2.0000}

test switches-1 "rf nmos devices of a listing with their nodes" -body {
    nisku::compression::rf_switches [file join $::cases p1db_listing.txt]
} -result {{n.xdut.xbit11.xcore.xq1_0.nsg13_lv_nmos xdut.xbit11.core_in xdut.xbit11.xcore.gate1 xdut.xbit11.core_out} {n.xdut.xbit11.xcore.xq3_0.nsg13_lv_nmos xdut.xbit11.m xdut.xbit11.xcore.gate3 0}}

test switches-2 "a listing without rf switches fails" -body {
    nisku::compression::rf_switches [file join $::cases wave_three_points.txt]
} -returnCodes error -match glob -result "*no rf switch*"

test switches-3 "a missing listing fails" -body {
    nisku::compression::rf_switches [file join $::cases no_listing.txt]
} -returnCodes error -match glob -result "no listing*"

set ::dc_vectors {v(xdut.xbit11.core_in) v(xdut.xbit11.xcore.gate1) v(xdut.xbit11.m)}
set ::ac_vectors {v(xdut.xbit11.core_in) v(xdut.xbit11.m)}

test row-1 "dc and complex rows" -body {
    set dc [nisku::compression::read_row [file join $::cases p1db_dc.txt] $::dc_vectors 0]
    set ac [nisku::compression::read_row [file join $::cases p1db_ac.txt] $::ac_vectors 1]
    list [dict get $dc v(xdut.xbit11.xcore.gate1)] [dict get $ac v(xdut.xbit11.m)]
} -result {1.1999000000e+00 {3.0000000000e-01 -4.0000000000e-01}}

test row-2 "a real read of a complex file fails" -body {
    nisku::compression::read_row [file join $::cases p1db_ac.txt] $::ac_vectors 0
} -returnCodes error -match glob -result "*unexpected header*"

test row-3 "a nan fails" -body {
    nisku::compression::read_row [file join $::cases p1db_ac_garbled.txt] $::ac_vectors 1
} -returnCodes error -match glob -result "*garbled row*"

test row-4 "two rows fail" -body {
    nisku::compression::read_row [file join $::cases p1db_ac_two_rows.txt] $::ac_vectors 1
} -returnCodes error -match glob -result "*expected one row, found 2"

test row-5 "a missing file fails" -body {
    nisku::compression::read_row [file join $::cases no_ac.txt] $::ac_vectors 1
} -returnCodes error -match glob -result "no data file*"

# two series switches, one shunt switch and one trim switch at 1.2 V
set ::switches {{q1 in g1 out} {q2 out g2 in} {q3 m g3 0} {q4 0 g4 m}}
set ::dc {in 0.0 out 0.0 m 0.0 g1 0.0 g2 1.2 g3 0.3 g4 0.7}
set ::ac {in {0.3 0.0} out {-0.1 0.3} m {0.0 0.2} g1 {0 0} g2 {0 0} g3 {0 0} g4 {0 0}}

test swing-1 "drain to source across off switches only" -body {
    lmap entry [nisku::compression::off_swings $::switches $::dc $::ac 1.2] {
        list [lindex $entry 0] [format %.4f [lindex $entry 1]]
    }
} -result {{q1 0.5000} {q3 0.2000}}

test swing-2 "a gate that sits on a biased source is off" -body {
    set dc [dict merge $::dc {in 1.0 out 1.0 g1 1.2}]
    lmap entry [nisku::compression::off_swings [lrange $::switches 0 0] $dc $::ac 1.2] {lindex $entry 0}
} -result q1

test swing-3 "a node without a voltage fails" -body {
    nisku::compression::off_swings $::switches [dict remove $::dc m] $::ac 1.2
} -returnCodes error -match glob -result "no voltage of node m of q3"

test largest-1 "largest either way round, first of a tie" -body {
    list [nisku::compression::largest {{a 0.2} {b 0.5} {c 0.1}}] \
        [nisku::compression::largest {{c 0.1} {b 0.5} {a 0.2}}] \
        [nisku::compression::largest {{a 0.5} {b 0.5}}]
} -result {{b 0.5} {b 0.5} {a 0.5}}

test largest-2 "a garbled entry fails" -body {
    nisku::compression::largest {{a 0.2} {b}}
} -returnCodes error -match glob -result "entry is not a key and a number*"

test largest-3 "no entries fail" -body {
    nisku::compression::largest {}
} -returnCodes error -result "no entries"

cleanupTests
