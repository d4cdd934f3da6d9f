units microns
drc off
snap internal
load bit45_core
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

set pitch 4.0
set arm_row 12.7
set trim_row -15.0
set bypass_x 14.04
set bypass_upper 12.7
set bypass_lower 6.52

# capacitor array
# the weight 2 pair sits on one diagonal of the inner square and the weight 1 unit beside the
# centre, so the three centroids lie within one unit of each other. every unit has the same
# plate cover and sits on one shared bottom plate
set trims {1,1 xct0 2,1 xct1_0 1,2 xct1_1}
set main 0
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {($column - 1.5) * $pitch}]
        set y [expr {($row - 1.5) * $pitch}]
        if {[dict exists $trims $row,$column]} {
            set name [dict get $trims $row,$column]
            rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        } else {
            set name xc2_$main
            incr main
        }
        place $name cap_cmim $x $y w 2.25 l 2.25
        rect metal6 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    }
}
rect metal5 -7.725 -7.725 7.725 7.725

# main units to t
# the bottom row runs 0.68 um past the units, because the t tab below it must keep 0.6 um from
# every MIM (MIM.e)
rect metal6 -7 -7.8 7 -5
rect metal6 -7 5 7 7
rect metal6 -7 -7 -5 7
rect metal6 5 -7 7 7
rect metal6 1 1 5 3
rect metal6 1 1 3 5

# trim units
rect metal7 -3 -13.14 -1 -1
rect metal7 -3.51 -13.14 -1.51 -11.14
rect metal7 -3 1 3 3
rect metal7 1 -13.14 3 3
rect metal7 2.02 -13.14 4.02 -11.14
foreach x {-2.51 3.02} {
    rect metal6 [expr {$x - 1}] -13.14 [expr {$x + 1}] -11.14
    rect via6 [expr {$x - 0.95}] -13.09 [expr {$x + 0.95}] -11.19
    rect via5 [expr {$x - 0.31}] -12.45 [expr {$x + 0.31}] -11.83
    rect via4 [expr {$x - 0.25}] -12.39 [expr {$x + 0.25}] -11.89
    rect via3 [expr {$x - 0.25}] -12.39 [expr {$x + 0.25}] -11.89
}

# t down to the arm and trim switches
foreach {x y} {-6 8.8 0 -8.8} {
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.5}] [expr {$x + 0.8}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
rect metal6 -6.82 7 -5.18 9.45
rect metal6 -0.82 -9.45 0.82 -7.8

# m up to the arm switches
rect metal5 -0.94 7.725 1.06 8.85
rect via4 -0.19 8.1 0.31 8.6
rect via3 -0.19 8.1 0.31 8.6

# arm switches
transistor xq2 -2.97 $arm_row 5 6
transistor xq3 4.11 $arm_row 5 10
straps -2.97 $arm_row 5 6 0 2.0
straps 4.11 $arm_row 5 10 0 2.0
rect metal3 -7 8.3 -5 10.35
rect metal3 -0.94 8.0 1.06 10.35

# bypass switch, drains alternating between in and out
# the halves overlap by one ring width and share it, because abutted rings leave an Activ gap
transistor xq1_0 $bypass_x $bypass_upper 5 8
transistor xq1_1 $bypass_x $bypass_lower 5 8
straps $bypass_x $bypass_upper 5 8 1 2.0
straps $bypass_x $bypass_lower 5 8 0 2.0
rect metal3 9.5 8.87 11.5 10.35
rect metal3 16.58 8.87 18.58 10.35

# trim switches
transistor xs0 -1.255 $trim_row 5 1
transistor xs1 1.51 $trim_row 5 2
straps -1.255 $trim_row 5 1 1 1.0
straps 1.51 $trim_row 5 2 0 1.0
rect metal3 -3.01 -12.65 -2.01 -11.8
rect metal3 2.52 -12.65 3.52 -11.8
rect metal3 -0.5 -12.65 0.5 -8.3

# resistors
resistor xrt -7.8 $arm_row
resistor xrg3 10.5 -0.8
resistor xrg1 $bypass_x -0.8
resistor xrg2 10.5 -7.6
resistor xrgt0 -7.2 $trim_row
resistor xrt0 -4.6 $trim_row
resistor xrt1 5.0 $trim_row
resistor xrgt1 7.6 $trim_row

# gates
gate -2.97 $arm_row 5 6 -1
gate 4.11 $arm_row 5 10 -1
gate $bypass_x $bypass_lower 5 8 -1
gate -1.255 $trim_row 5 1 -1
gate -1.255 $trim_row 5 1 1
gate 1.51 $trim_row 5 2 -1
rect metal2 12.0 9.095 16.08 10.125
wire metal2 -2.97 9.98 -2.97 8.45
wire metal2 -3.12 8.6 8.55 8.6
wire metal2 8.4 8.75 8.4 -4.97
wire metal2 8.25 -4.82 10.5 -4.82
wire metal2 4.11 9.98 4.11 9.05
wire metal2 3.96 9.2 9.15 9.2
wire metal2 9.0 9.35 9.0 1.83
wire metal2 8.85 1.98 10.5 1.98
wire metal2 $bypass_x 3.8 $bypass_x 1.98
wire metal2 -1.255 -17.72 -1.255 -18.75
wire metal2 -1.405 -18.6 -7.35 -18.6
wire metal2 -7.2 -18.75 -7.2 -17.78
wire metal2 1.51 -17.72 1.51 -18.75
wire metal2 1.36 -18.6 7.75 -18.6
wire metal2 7.6 -18.75 7.6 -17.78

# cb from both gate resistors
wire metal2 $bypass_x -3.58 $bypass_x -10.53
wire metal2 10.5 -10.38 [expr {$bypass_x + 0.15}] -10.38

# dc returns
rect metal2 -7.8 9.77 -6.55 10.07
rect via2 -6.9 9.77 -6.6 10.07
wire metal2 -4.6 -12.22 -2.36 -12.22
rect via2 -2.66 -12.37 -2.36 -12.07
wire metal2 2.87 -12.22 5.0 -12.22
rect via2 2.87 -12.37 3.17 -12.07

# substrate ties and returns to vss
rect metal1 -7.8 15.33 -5.05 15.63
rect metal1 -0.9 12.4 1.0 13.0
rect metal1 7.1 12.4 11.5 13.0
rect via1 8.3 12.5 8.7 12.9
rect via2 8.3 12.5 8.7 12.9
rect metal1 -0.45 -15.3 0.45 -14.7
rect metal1 -4.6 -17.93 -2.05 -17.63
rect metal1 2.55 -17.93 5.0 -17.63
rect metal1 1.3 -19.5 1.7 -18.05
rect metal1 1.3 -19.5 12.6 -19.1
rect metal1 12.2 -19.5 12.6 3.4

# ports
pin in metal3 10.5 9.4
pin out metal3 17.58 9.4
pin t metal3 -6.0 $arm_row
pin m metal3 0.06 $arm_row
pin vss metal3 7.6 $arm_row
pin c metal2 10.5 -3.58
pin cb metal2 12.3 -10.38
pin trim_1 metal2 7.6 -12.22
pin trim_0 metal2 -7.2 -12.22

select top cell
gds write bit45_core.gds
quit -noprompt
