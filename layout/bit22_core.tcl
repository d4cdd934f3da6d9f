units microns
drc off
snap internal
load bit22_core
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

set pitch 4.0
set arm_row 12.7
set trim_row -15.0
set bypass_x 18.4
set bypass_upper 12.7
set bypass_lower 6.52
set gate_row -1.5

# capacitor array
# 23 of the 24 places of a 6 by 4 array. the three left columns and the top of the fourth hold the
# main and trim units on the plate of m, and the rest hold the arm units on their own plate of vss.
# the empty place between the two plates carries the join of the arm's top plates to m. the weight 2
# pair sits on one diagonal of a centre square of the m plate and the weight 1 unit beside it, so the
# three centroids lie within one unit of each other
set trims {1,1 xct0 1,2 xct1_0 2,1 xct1_1}
set main 0
set arm 0
for {set column 0} {$column < 6} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        set x [expr {($column - 2.5) * $pitch}]
        set y [expr {($row - 1.5) * $pitch}]
        if {$column == 3 && $row == 2} {
            continue
        }
        if {$column > 3 || ($column == 3 && $row < 2)} {
            set name xc3_$arm
            incr arm
        } elseif {[dict exists $trims $column,$row]} {
            set name [dict get $trims $column,$row]
            rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        } else {
            set name xc2_$main
            incr main
        }
        place $name cap_cmim $x $y w 2.0 l 2.0
    }
}

# bottom plates
# 0.8 um between the two plates, above the 0.6 um that M5.f asks of lines wider than 10 um
rect metal5 -11.95 -7.95 -0.4 7.95
rect metal5 -0.4 0.2 3.6 7.95
rect metal5 0.4 -7.95 4.4 -0.4
rect metal5 4.4 -7.95 11.95 7.95

# main units to t
# the bottom row runs 0.68 um past the units, so that the t tab below it keeps 0.6 um from every
# MIM (MIM.e)
rect metal6 -10.82 -7.68 -9.18 6.82
rect metal6 -10.82 -7.68 -1.18 -5.18
rect metal6 -10.82 5.18 2.82 6.82
rect metal6 -2.82 1.18 -1.18 6.82

# arm units to m
rect metal6 1.18 -6.82 10.82 -5.18
rect metal6 1.18 -6.82 2.82 2.82
foreach x {6 10} {
    rect metal6 [expr {$x - 0.82}] -6.82 [expr {$x + 0.82}] 6.82
}
foreach y {1.0 2.0} {
    rect via5 1.69 [expr {$y - 0.31}] 2.31 [expr {$y + 0.31}]
}

# trim units
rect metal7 -7 -13.14 -5 -1
rect metal7 -7.51 -13.14 -5.51 -11.14
rect metal7 -7 1 -1 3
rect metal7 -3 -13.14 -1 3
rect metal7 -3 -13.14 0.02 -11.14
foreach x {-6.51 -0.98} {
    rect metal6 [expr {$x - 1}] -13.14 [expr {$x + 1}] -11.14
    rect via6 [expr {$x - 0.95}] -13.09 [expr {$x + 0.95}] -11.19
    rect via5 [expr {$x - 0.31}] -12.45 [expr {$x + 0.31}] -11.83
    rect via4 [expr {$x - 0.25}] -12.39 [expr {$x + 0.25}] -11.89
    rect via3 [expr {$x - 0.25}] -12.39 [expr {$x + 0.25}] -11.89
}

# t to the arm and trim switches
foreach {x y} {-2.0 8.8 -4.0 -8.8} {
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.5}] [expr {$x + 0.8}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
rect metal6 -2.82 6.82 -1.18 9.45
rect metal6 -4.82 -9.45 -3.18 -7.68

# m and vss down to the plates
foreach x {2.0 10.1} {
    rect metal5 [expr {$x - 1.0}] 7.5 [expr {$x + 1.0}] 9.35
    rect via4 [expr {$x - 0.25}] 8.55 [expr {$x + 0.25}] 9.05
    rect via3 [expr {$x - 0.25}] 8.55 [expr {$x + 0.25}] 9.05
}

# arm switches, drains on the m spine they share
transistor xq2 -0.01 $arm_row 5 2
transistor xq3 6.05 $arm_row 5 10
straps -0.01 $arm_row 5 2 0 2.0
straps 6.05 $arm_row 5 10 0 2.0
rect metal3 -3.2 8.3 -1.02 10.35
rect metal3 1.0 8.3 3.0 10.35
rect metal3 9.1 8.3 11.1 10.35

# bypass switch, drains alternating between in and out
# the halves overlap by one ring width and share it, because abutted rings leave an Activ gap
transistor xq1_0 $bypass_x $bypass_upper 5 10
transistor xq1_1 $bypass_x $bypass_lower 5 10
straps $bypass_x $bypass_upper 5 10 1 2.0
straps $bypass_x $bypass_lower 5 10 0 2.0
rect metal3 13.35 8.75 15.35 10.45
rect metal3 21.45 8.75 23.45 10.45

# trim switches, sources on the t spine they share
transistor xs0 -5.255 $trim_row 4 1
transistor xs1 -2.49 $trim_row 4 2
straps -5.255 $trim_row 4 1 1 1.0
straps -2.49 $trim_row 4 2 0 1.0
rect metal3 -7.01 -13.15 -6.01 -11.8
rect metal3 -1.48 -13.15 1.1 -11.8
rect metal3 -4.5 -13.15 -3.5 -8.3

# resistors
resistor xrt -4.0 $arm_row
resistor xrg2 14.4 $gate_row
resistor xrg3 16.4 $gate_row
resistor xrg1 $bypass_x $gate_row
resistor xrgt0 -11.2 $trim_row
resistor xrt0 -8.6 $trim_row
resistor xrt1 1.2 $trim_row
resistor xrgt1 3.8 $trim_row

# gates
gate -0.01 $arm_row 5 2 -1
gate 6.05 $arm_row 5 10 -1
gate $bypass_x $bypass_lower 5 10 -1
gate -5.255 $trim_row 4 1 -1
gate -5.255 $trim_row 4 1 1
gate -2.49 $trim_row 4 2 -1
rect metal2 15.85 9.095 20.95 10.125
wire metal2 -0.01 9.98 -0.01 8.45
wire metal2 -0.16 8.6 12.75 8.6
wire metal2 12.6 8.75 12.6 1.13
wire metal2 12.45 1.28 14.4 1.28
wire metal2 8.0 9.98 8.0 9.05
wire metal2 7.85 9.2 13.35 9.2
wire metal2 13.2 9.35 13.2 1.85
wire metal2 13.05 2.0 16.55 2.0
wire metal2 16.4 2.15 16.4 1.28
wire metal2 $bypass_x 3.8 $bypass_x 1.28
wire metal2 -5.255 -17.22 -5.255 -18.75
wire metal2 -5.405 -18.6 -11.05 -18.6
wire metal2 -11.2 -18.75 -11.2 -17.78
wire metal2 -2.49 -17.22 -2.49 -18.75
wire metal2 -2.64 -18.6 3.95 -18.6
wire metal2 3.8 -18.75 3.8 -17.78

# cb from both gate resistors
wire metal2 14.4 -4.28 14.4 -5.15
wire metal2 14.25 -5.0 18.55 -5.0
wire metal2 $bypass_x -5.15 $bypass_x -4.28

# dc returns
rect metal2 -4.0 9.77 -2.75 10.07
rect via2 -3.1 9.77 -2.8 10.07
wire metal2 -8.6 -12.22 -6.66 -12.22
rect via2 -6.96 -12.37 -6.66 -12.07
wire metal2 0.7 -12.22 1.2 -12.22
rect via2 0.7 -12.37 1.0 -12.07

# substrate ties and returns to vss
# the rails join every ring through metal, not only through the substrate
rect metal1 -12.4 15.33 -1.07 15.63
rect metal1 1.05 12.4 2.95 13.0
rect metal1 9.15 12.4 15.3 13.0
rect via1 9.9 12.5 10.3 12.9
rect via2 9.9 12.5 10.3 12.9
rect metal1 -4.45 -15.3 -3.55 -14.7
rect metal1 -8.6 -17.93 -5.94 -17.51
rect metal1 -1.55 -17.93 1.2 -17.51
rect metal1 -2.69 -19.5 -2.29 -17.51
rect metal1 -12.4 -19.5 21.4 -19.1
rect metal1 -12.4 -19.5 -12.0 15.63
rect metal1 21.0 -19.5 21.4 3.45

# ports
pin in metal3 14.35 9.6
pin out metal3 22.45 9.6
pin t metal3 -2.02 $arm_row
pin m metal3 2.0 $arm_row
pin vss metal3 10.1 $arm_row
pin c metal2 16.4 -4.28
pin cb metal2 17.4 -5.0
pin trim_1 metal2 3.8 -12.22
pin trim_0 metal2 -11.2 -12.22

select top cell
gds write bit22_core.gds
quit -noprompt
