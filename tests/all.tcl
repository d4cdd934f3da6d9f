package require tcltest 2.5
tcltest::configure {*}$argv

set ::totals {Total 0 Passed 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Total Passed Failed} {
        dict incr ::totals $key $numTests($key)
    }
}

set broken 0
foreach file [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file] did not run: $message"
        set broken 1
    }
}

puts "unit: [dict get $::totals Passed] passed, [dict get $::totals Failed] failed"
exit [expr {[dict get $::totals Failed] > 0 || $broken || [dict get $::totals Total] == 0}]
