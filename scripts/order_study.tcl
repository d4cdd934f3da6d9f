lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nisku

set root [pwd]
set script [file normalize [info script]]
set pi [expr {acos(-1)}]
set w0 [expr {2.0 * $pi * 12e9}]

proc read_table {directory} {
    set table [nisku::model::empty_table]
    foreach bit [nisku::trim::bits] {
        for {set code 0} {$code < 4} {incr code} {
            foreach state {0 1} {
                set table [nisku::model::add_file $table $bit $state $code \
                    [file join $directory bit${bit}_${state}_$code.txt]]
            }
        }
    }
    nisku::model::check $table
}

# every order of the five bits
proc permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -exact -not $items $item]] {
            lappend result [list $item {*}$rest]
        }
    }
    return $result
}

# band rms after the model's trim, and the 90 degree step over the other bits' states at the default
# codes as the bit90 bench takes it, one line an order
proc evaluate {directory defaults} {
    set table [read_table $directory]
    foreach order [permutations [nisku::trim::bits]] {
        nisku::model::set_order $order
        set codes [dict get [nisku::model::trim $table $defaults] codes]
        set points [nisku::model::sweep $table $codes]
        set rms [nisku::figures::max_of [lmap point $points {dict get $point rms_phase_deg}]]
        lassign [nisku::model::band_step_extremes [nisku::model::sweep $table $defaults] 90] least greatest
        puts [format "%s | %.4f %.4f %.4f | %s" [join $order ,] $rms $least $greatest [join [dict values $codes] ,]]
    }
}

if {[lindex $argv 0] eq "evaluate"} {
    evaluate [lindex $argv 1] [lindex $argv 2]
    exit 0
}

# ideal networks: switches as separate paths, inductors and lines with a Q of 15, every capacitor
# scaled by the cmim corner and the main one by its trim code, whose four codes span the corners'
# 10 percent in steps of 6 percent
proc ideal_deck {root bit scale} {
    global pi w0
    set trim "(0.91+0.06*code)"
    set lines [list "nisku order study, ideal $bit degree bit, capacitors x$scale" \
        ".include [file join $root spice inductor.spice]" \
        ".include [file join $root spice line.spice]" \
        ".param code=0" \
        "rthrough reference reference_out 1e-6"]
    switch -- $bit {
        180 {
            # two t sections a path, centred at 11.6 GHz
            set k [expr {12.0 / 11.6}]
            lappend lines \
                [format "ch1 reference h1 %.6e" [expr {640e-15 * $k * $scale}]] \
                [format "xh1 h1 0 inductor l=%.6e" [expr {0.938e-9 * $k}]] \
                [format "ch2 h1 h2 %.6e" [expr {320e-15 * $k * $scale}]] \
                [format "xh2 h2 0 inductor l=%.6e" [expr {0.938e-9 * $k}]] \
                [format "ch3 h2 high_out %.6e" [expr {640e-15 * $k * $scale}]] \
                [format "xl1 delayed l1 inductor l=%.6e" [expr {0.275e-9 * $k}]] \
                [format "cl1 l1 0 {%.6e*$trim}" [expr {188e-15 * $k * $scale}]] \
                [format "xl2 l1 l2 inductor l=%.6e" [expr {0.549e-9 * $k}]] \
                [format "cl2 l2 0 {%.6e*$trim}" [expr {188e-15 * $k * $scale}]] \
                [format "xl3 l2 delayed_out inductor l=%.6e" [expr {0.275e-9 * $k}]] \
                "vport1 reference 0 dc 0 ac 1 portnum 1 z0 50" \
                "vport2 high_out 0 dc 0 ac 0 portnum 2 z0 50"
            set lines [lsearch -all -inline -not $lines "rthrough*"]
        }
        90 {
            set theta [nisku::band::broadband_theta 1.0]
            set capacitance [expr {(1.0 / 50.0) / tan($theta) / $w0}]
            set section [expr {$theta * 180.0 / $pi / 3.0}]
            lappend lines \
                [format "cresonator reference 0 {%.6e*$trim}" [expr {$capacitance * $scale}]] \
                [format "xstub1 reference stub_1 0 line z0=50 deg=%.6f" $section] \
                [format "xstub2 stub_1 stub_2 0 line z0=50 deg=%.6f" $section] \
                [format "xstub3 stub_2 0 0 line z0=50 deg=%.6f" $section] \
                "vport1 reference 0 dc 0 ac 1 portnum 1 z0 50" \
                "vport2 reference_out 0 dc 0 ac 0 portnum 2 z0 50"
            set node delayed
            for {set index 1} {$index <= 6} {incr index} {
                set next [expr {$index == 6 ? "delayed_out" : "delayed_$index"}]
                lappend lines "xline$index $node $next 0 line z0=50 deg=15"
                set node $next
            }
        }
        default {
            # bridged-t from its formulas: the reference state is the open arm behind both l1 in
            # parallel, the delayed state the t with shunt c2
            set phi [expr {[nisku::trim::nominal $bit] * $pi / 180.0}]
            set l1 [expr {50.0 * tan($phi / 2.0) / $w0}]
            set c2 [expr {sin($phi) / ($w0 * 50.0)}]
            set c3 [expr {2.0 * $l1 / 2500.0}]
            set l2 [expr {1.0 / ($w0 * $w0 * $c3)}]
            lappend lines \
                [format "xa1 reference t inductor l=%.6e" $l1] \
                [format "xa2 reference t inductor l=%.6e" $l1] \
                [format "xarm t 0 inductor l=%.6e" $l2] \
                [format "carm t 0 %.6e" [expr {$c3 * $scale}]] \
                "vport1 reference 0 dc 0 ac 1 portnum 1 z0 50" \
                "vport2 reference_out 0 dc 0 ac 0 portnum 2 z0 50" \
                [format "xd1 delayed d inductor l=%.6e" $l1] \
                [format "cd d 0 {%.6e*$trim}" [expr {$c2 * $scale}]] \
                [format "xd2 d delayed_out inductor l=%.6e" $l1]
        }
    }
    lappend lines \
        "vport3 delayed 0 dc 0 ac 1 portnum 3 z0 50" \
        "vport4 delayed_out 0 dc 0 ac 0 portnum 4 z0 50" \
        ".sp lin 121 9e9 15e9"
    return [join $lines "\n"]
}

if {[llength $argv] != 1} {
    error "usage: tclsh scripts/order_study.tcl RUNS, where RUNS holds signoff sim runs of the model bench"
}
set runs [lindex $argv 0]
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set top [file join $root build order]
set defaults [nisku::bench::default_codes $root]

# ideal networks at the typical, slow and fast cmim
set cases {}
foreach {name scale} {ideal_tt 1.0 ideal_slow_cmim 1.1 ideal_fast_cmim 0.9} {
    set directory [file join $top $name]
    file delete -force $directory
    file mkdir $directory
    nisku::bench::write_spiceinit $directory $root
    foreach bit [nisku::trim::bits] {
        set commands {}
        for {set code 0} {$code < 4} {incr code} {
            lappend commands "alterparam code=$code" reset run \
                "wrdata bit${bit}_0_$code.txt s_1_1 s_2_1 s_1_2 s_2_2" \
                "wrdata bit${bit}_1_$code.txt s_3_3 s_4_3 s_3_4 s_4_4" destroy
        }
        nisku::bench::run_deck $directory bit$bit [ideal_deck $root $bit $scale] $commands
    }
    lappend cases $name $directory {180 2 90 2 45 2 22 2 11 2}
}

# the present bits at each corner, from the model bench's block runs
foreach corner {tt ss_hot ss_cold ff_cold} {
    lappend cases $corner [nisku::bench::one_run [file join $runs spec model ${corner}*] "model $corner"] $defaults
}

# one process a case, four at a time
set results {}
set queue $cases
set running {}
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < 4} {
        set queue [lassign $queue name directory codes]
        dict set running $name [open [list | tclsh $script evaluate $directory $codes 2>@1] r]
    }
    set name [lindex [dict keys $running] 0]
    set handle [dict get $running $name]
    set text [read $handle]
    if {[catch {close $handle} message]} {
        error "order study of $name failed: $message\n$text"
    }
    dict unset running $name
    foreach line [split [string trim $text] "\n"] {
        if {![regexp {^([0-9,]+) \| (\S+) (\S+) (\S+) \| (\S+)$} $line -> order rms least greatest codes]} {
            error "order study of $name: unread line '$line'"
        }
        dict set results $order $name [list $rms $least $greatest $codes]
    }
}

# eligible orders keep the 90 degree step 3 degrees inside 80 to 100 at the default codes with the
# bits of the tree at every corner. No order can keep it with the ideal networks, whose 90 degree
# step spreads over more than 14 degrees across the cmim corners. Eligible orders rank by the worst
# band rms of the bits of the tree over the four corners, within 0.1 degree as a tie, then by the
# worst of the three ideal cases, then with a bridged-t bit at rfin, then by name. An order and its
# mirror tie to within a few hundredths of a degree, because every bit is nearly symmetric.
set names [lmap {name directory codes} $cases {set name}]
set ideal {ideal_tt ideal_slow_cmim ideal_fast_cmim}
set present {tt ss_hot ss_cold ff_cold}
set ranked {}
dict for {order entries} $results {
    if {[dict size $entries] != [llength $names]} {
        error "order $order was not evaluated in every case"
    }
    set worst_ideal 0.0
    foreach name $ideal {
        set worst_ideal [expr {max($worst_ideal, [lindex [dict get $entries $name] 0])}]
    }
    set eligible 1
    set worst_present 0.0
    foreach name $present {
        lassign [dict get $entries $name] rms least greatest
        set worst_present [expr {max($worst_present, $rms)}]
        if {$least < 83.0 || $greatest > 97.0} {
            set eligible 0
        }
    }
    set bridged_first [expr {[lindex [split $order ,] 0] in {45 22 11} ? 0 : 1}]
    lappend ranked [list $order $eligible $worst_ideal $worst_present $bridged_first]
}

proc compare_orders {a b} {
    lassign $a - eligible_a ideal_a present_a port_a
    lassign $b - eligible_b ideal_b present_b port_b
    if {$eligible_a != $eligible_b} {
        return [expr {$eligible_b - $eligible_a}]
    }
    if {abs($present_a - $present_b) > 0.1} {
        return [expr {$present_a < $present_b ? -1 : 1}]
    }
    if {abs($ideal_a - $ideal_b) > 0.1} {
        return [expr {$ideal_a < $ideal_b ? -1 : 1}]
    }
    if {$port_a != $port_b} {
        return [expr {$port_a - $port_b}]
    }
    return [string compare [lindex $a 0] [lindex $b 0]]
}
set ranked [lsort -command compare_orders [lsort -real -index 3 $ranked]]

set handle [open [file join $top orders.txt] w]
puts $handle "# band rms after trim (deg) and the 90 degree step's least and greatest over 9 to 15 GHz"
set header [format "%-16s %-8s" order eligible]
foreach name $names {
    append header [format " %16s" $name]
}
puts $handle $header
foreach entry $ranked {
    lassign $entry order eligible
    set line [format "%-16s %-8s" $order [expr {$eligible ? "yes" : "no"}]]
    foreach name $names {
        lassign [dict get $results $order $name] rms least greatest
        append line [format " %5.2f %4.1f-%5.1f" $rms $least $greatest]
    }
    puts $handle $line
}
close $handle
puts [nisku::files::read_text [file join $top orders.txt] "order table"]
puts "chosen order: [lindex $ranked 0 0]"
puts "top level order: [join [nisku::model::netlist_order [file join $root spice nisku.spice]] ,]"
