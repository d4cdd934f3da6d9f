units microns
drc off
snap internal
load bit45_core
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

set pitch 4.0
set arm_row 16.7
set arm_upper 22.88
set trim_row -19.0
set arm_x -11.15
set bypass_x 17.61
set bypass_upper 16.7
set bypass_lower 11.02

# capacitor array
# 23 of the 24 places of a 4 by 6 array, with the top left one empty. the weight 2 pair sits on one
# diagonal of the centre square and the weight 1 unit beside it, so the three centroids lie within
# one unit of each other. every unit sits on one shared bottom plate
set trims {2,1 xct0 3,1 xct1_0 2,2 xct1_1}
set main 0
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        if {$row == 5 && $column == 0} {
            continue
        }
        set x [expr {($column - 1.5) * $pitch}]
        set y [expr {($row - 2.5) * $pitch}]
        if {[dict exists $trims $row,$column]} {
            set name [dict get $trims $row,$column]
            rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        } else {
            set name xc2_$main
            incr main
        }
        place $name cap_cmim $x $y w 2.0 l 2.0
    }
}
rect metal5 -7.95 -11.95 7.95 11.95

# main units to t
# the strips are as wide as the plates, because TopMetal1 needs 1.64 um of space even across
# a notch. the bottom row runs 0.68 um past the units, so that the t tab below it keeps 0.6 um
# from every MIM (MIM.e)
rect metal6 -6.82 -11.68 6.82 -9.18
rect metal6 -6.82 9.18 6.82 10.82
rect metal6 -6.82 -10.82 -5.18 10.82
rect metal6 5.18 -10.82 6.82 10.82
rect metal6 -6.82 -6.82 6.82 -5.18
rect metal6 -6.82 5.18 6.82 6.82
rect metal6 1.18 1.18 2.82 6.82

# trim units
rect metal7 -3 -17.14 -1 -1
rect metal7 -3.51 -17.14 -1.51 -15.14
rect metal7 -3 1 3 3
rect metal7 1 -17.14 3 3
rect metal7 1 -17.14 5.02 -15.14
foreach x {-2.51 4.02} {
    rect metal6 [expr {$x - 1}] -17.14 [expr {$x + 1}] -15.14
    rect via6 [expr {$x - 0.95}] -17.09 [expr {$x + 0.95}] -15.19
    rect via5 [expr {$x - 0.31}] -16.45 [expr {$x + 0.31}] -15.83
    rect via4 [expr {$x - 0.25}] -16.39 [expr {$x + 0.25}] -15.89
    rect via3 [expr {$x - 0.25}] -16.39 [expr {$x + 0.25}] -15.89
}

# t down to the arm and trim switches
foreach {x y} {-6 12.8 0 -12.8} {
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.5}] [expr {$x + 0.8}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
rect metal6 -6.82 10.82 -5.18 13.45
rect metal6 -0.82 -13.45 0.82 -11.68

# m up to the arm switches
rect metal5 -0.94 11.5 1.06 12.85
rect via4 -0.19 12.1 0.31 12.6
rect via3 -0.19 12.1 0.31 12.6

# arm capacitor
# its own vss plate in a column beside the array, with the top plates on m through a tab of the
# array's plate
foreach y {7.3 2.7 -1.9 -6.5 -11.1} {
    place xc3_[expr {round((7.3 - $y) / 4.6)}] cap_cmim $arm_x $y w 4.0 l 4.0
    rect via4 -14.45 [expr {$y - 0.25}] -13.95 [expr {$y + 0.25}]
    rect via3 -14.45 [expr {$y - 0.25}] -13.95 [expr {$y + 0.25}]
    rect via2 -14.4 [expr {$y - 0.2}] -14.0 [expr {$y + 0.2}]
    rect via1 -14.4 [expr {$y - 0.2}] -14.0 [expr {$y + 0.2}]
}
rect metal5 -14.5 -13.7 -8.55 9.9
rect metal6 -12.95 -12.9 -9.35 11.95
rect metal5 -12.95 10.15 -7.5 11.95
rect via5 [expr {$arm_x - 0.31}] 10.74 [expr {$arm_x + 0.31}] 11.36

# arm switches
# q3 in two halves that share a ring, drains on the m spine it shares with q2
transistor xq2 -2.46 $arm_row 5 4
transistor xq3_0 5.64 $arm_row 5 16
transistor xq3_1 5.64 $arm_upper 5 16
straps -2.46 $arm_row 5 4 0 2.0
straps 5.64 $arm_row 5 16 0 2.0
straps 5.64 $arm_upper 5 16 0 2.0
rect metal3 -7 12.3 -3.98 14.35
rect metal3 -0.94 12 1.06 14.35
rect metal3 -0.94 19 1.06 20.6
rect metal3 10.22 19 12.22 20.6

# bypass switch, drains alternating between in and out
# the halves overlap by one ring width and share it, because abutted rings leave an Activ gap
transistor xq1_0 $bypass_x $bypass_upper 4.5 10
transistor xq1_1 $bypass_x $bypass_lower 4.5 10
straps $bypass_x $bypass_upper 4.5 10 1 2.0
straps $bypass_x $bypass_lower 4.5 10 0 2.0
rect metal3 12.56 13 14.56 14.7
rect metal3 20.66 13 22.66 14.7

# trim switches
transistor xs0 -1.51 $trim_row 5 2
transistor xs1 2.02 $trim_row 5 4
straps -1.51 $trim_row 5 2 1 1.0
straps 2.02 $trim_row 5 4 0 1.0
rect metal3 -3.01 -16.65 -2.01 -15.8
rect metal3 3.52 -16.65 6.0 -15.8
rect metal3 -0.5 -16.65 0.5 -12.3

# resistors
resistor xrt -7.8 $arm_row
resistor xrg3 10.5 -0.8
resistor xrg1 $bypass_x -0.8
resistor xrg2 10.5 -11.6
resistor xrgt0 -7.2 $trim_row
resistor xrt0 -4.6 $trim_row
resistor xrt1 6.2 $trim_row
resistor xrgt1 8.8 $trim_row

# gates
gate -2.46 $arm_row 5 4 -1
gate 5.64 $arm_row 5 16 -1
gate $bypass_x $bypass_lower 4.5 10 -1
gate -1.51 $trim_row 5 2 -1
gate 2.02 $trim_row 5 4 -1
rect metal2 1.56 19.275 9.72 20.305
rect metal2 15.06 13.345 20.16 14.375
wire metal2 -2.46 13.98 -2.46 12.45
wire metal2 -2.61 12.6 8.55 12.6
wire metal2 8.4 12.75 8.4 -8.97
wire metal2 8.25 -8.82 10.5 -8.82
wire metal2 5.64 13.98 5.64 13.05
wire metal2 5.49 13.2 9.15 13.2
wire metal2 9.0 13.35 9.0 1.83
wire metal2 8.85 1.98 10.5 1.98
wire metal2 $bypass_x 8.55 $bypass_x 1.98
wire metal2 -1.51 -21.72 -1.51 -22.75
wire metal2 -1.66 -22.6 -7.35 -22.6
wire metal2 -7.2 -22.75 -7.2 -21.78
wire metal2 2.02 -21.72 2.02 -22.75
wire metal2 1.87 -22.6 8.95 -22.6
wire metal2 8.8 -22.75 8.8 -21.78

# cb from both gate resistors
wire metal2 $bypass_x -3.58 $bypass_x -14.53
wire metal2 10.5 -14.38 [expr {$bypass_x + 0.15}] -14.38

# dc returns
rect metal2 -7.8 13.77 -6.55 14.07
rect via2 -6.9 13.77 -6.6 14.07
wire metal2 -4.6 -16.22 -2.36 -16.22
rect via2 -2.66 -16.37 -2.36 -16.07
wire metal2 5.6 -16.22 6.2 -16.22
rect via2 5.6 -16.37 5.9 -16.07

# substrate ties and returns to vss
# the rail down the left edge also takes the arm capacitor's plate, and it joins the rings of
# the arm and trim switches through metal, not only through the substrate
rect metal1 -14.4 19.33 -4.03 19.63
rect metal1 -0.9 16.4 1.0 17
rect metal1 10.16 16.4 14.56 17
rect via1 10.9 16.5 11.3 16.9
rect via2 10.9 16.5 11.3 16.9
rect metal1 -0.45 -19.3 0.45 -18.7
rect metal1 -4.6 -21.93 -2.57 -21.63
rect metal1 3.59 -21.93 6.2 -21.63
rect metal1 1.82 -23.5 2.22 -22.05
rect metal1 -14.4 -23.5 15.6 -23.1
rect metal1 -14.4 -23.5 -14.0 19.63
rect metal1 15.2 -23.5 15.6 8.15

# ports
pin in metal3 13.56 13.85
pin out metal3 21.66 13.85
pin t metal3 -4.98 $arm_row
pin m metal3 0.06 $arm_row
pin vss metal3 11.22 $arm_row
pin c metal2 10.5 -3.58
pin cb metal2 12.3 -14.38
pin trim_1 metal2 8.8 -16.22
pin trim_0 metal2 -7.2 -16.22

select top cell
gds write bit45_core.gds
quit -noprompt
