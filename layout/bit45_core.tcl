units microns
drc off
snap internal
load bit45_core
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

set pitch 4.0
set arm_row 12.7
set arm_upper 18.88
set trim_row -15.0
set arm_x -11.15
set bypass_x 17.61
set bypass_upper 12.7
set bypass_lower 7.02

# capacitor array
# the weight 2 pair sits on one diagonal of the inner square and the weight 1 unit beside the
# centre, so the three centroids lie within one unit of each other. every unit sits on one
# shared bottom plate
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
        place $name cap_cmim $x $y w 2.7 l 2.7
    }
}
rect metal5 -7.95 -7.95 7.95 7.95

# main units to t
# the strips are as wide as the plates, because TopMetal1 needs 1.64 um of space even across
# a notch. the bottom row runs 0.68 um past the units, so that the t tab below it keeps 0.6 um
# from every MIM (MIM.e)
rect metal6 -7.15 -8.03 7.15 -4.85
rect metal6 -7.15 4.85 7.15 7.15
rect metal6 -7.15 -7.15 -4.85 7.15
rect metal6 4.85 -7.15 7.15 7.15
rect metal6 0.85 0.85 7.15 3.15
rect metal6 0.85 0.85 3.15 7.15

# trim units
rect metal7 -3 -13.14 -1 -1
rect metal7 -3.51 -13.14 -1.51 -11.14
rect metal7 -3 1 3 3
rect metal7 1 -13.14 3 3
rect metal7 1 -13.14 5.02 -11.14
foreach x {-2.51 4.02} {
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
rect metal6 -6.82 7.15 -5.18 9.45
rect metal6 -0.82 -9.45 0.82 -8.03

# m up to the arm switches
rect metal5 -0.94 7.5 1.06 8.85
rect via4 -0.19 8.1 0.31 8.6
rect via3 -0.19 8.1 0.31 8.6

# arm capacitor
# its own vss plate in a column beside the array, with the top plates on m through a tab of the
# array's plate
foreach y {3.3 -1.3 -5.9 -10.5} {
    place xc3_[expr {round((3.3 - $y) / 4.6)}] cap_cmim $arm_x $y w 4.0 l 4.0
    rect via4 -14.45 [expr {$y - 0.25}] -13.95 [expr {$y + 0.25}]
    rect via3 -14.45 [expr {$y - 0.25}] -13.95 [expr {$y + 0.25}]
    rect via2 -14.4 [expr {$y - 0.2}] -14.0 [expr {$y + 0.2}]
    rect via1 -14.4 [expr {$y - 0.2}] -14.0 [expr {$y + 0.2}]
}
rect metal5 -14.5 -13.1 -8.55 5.9
rect metal6 -12.95 -12.3 -9.35 7.95
rect metal5 -12.95 6.15 -7.5 7.95
rect via5 [expr {$arm_x - 0.31}] 6.74 [expr {$arm_x + 0.31}] 7.36

# arm switches
# q3 in two halves that share a ring, drains on the m spine it shares with q2
transistor xq2 -2.46 $arm_row 5 4
transistor xq3_0 5.64 $arm_row 5 16
transistor xq3_1 5.64 $arm_upper 5 16
straps -2.46 $arm_row 5 4 0 2.0
straps 5.64 $arm_row 5 16 0 2.0
straps 5.64 $arm_upper 5 16 0 2.0
rect metal3 -7 8.3 -3.98 10.35
rect metal3 -0.94 8.0 1.06 10.35
rect metal3 -0.94 15.0 1.06 16.6
rect metal3 10.22 15.0 12.22 16.6

# bypass switch, drains alternating between in and out
# the halves overlap by one ring width and share it, because abutted rings leave an Activ gap
transistor xq1_0 $bypass_x $bypass_upper 4.5 10
transistor xq1_1 $bypass_x $bypass_lower 4.5 10
straps $bypass_x $bypass_upper 4.5 10 1 2.0
straps $bypass_x $bypass_lower 4.5 10 0 2.0
rect metal3 12.56 9.0 14.56 10.7
rect metal3 20.66 9.0 22.66 10.7

# trim switches
transistor xs0 -1.51 $trim_row 5 2
transistor xs1 2.02 $trim_row 5 4
straps -1.51 $trim_row 5 2 1 1.0
straps 2.02 $trim_row 5 4 0 1.0
rect metal3 -3.01 -12.65 -2.01 -11.8
rect metal3 3.52 -12.65 6.0 -11.8
rect metal3 -0.5 -12.65 0.5 -8.3

# resistors
resistor xrt -7.8 $arm_row
resistor xrg3 10.5 -0.8
resistor xrg1 $bypass_x -0.8
resistor xrg2 10.5 -7.6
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
rect metal2 1.56 15.275 9.72 16.305
rect metal2 15.06 9.345 20.16 10.375
wire metal2 -2.46 9.98 -2.46 8.45
wire metal2 -2.61 8.6 8.55 8.6
wire metal2 8.4 8.75 8.4 -4.97
wire metal2 8.25 -4.82 10.5 -4.82
wire metal2 5.64 9.98 5.64 9.05
wire metal2 5.49 9.2 9.15 9.2
wire metal2 9.0 9.35 9.0 1.83
wire metal2 8.85 1.98 10.5 1.98
wire metal2 $bypass_x 4.55 $bypass_x 1.98
wire metal2 -1.51 -17.72 -1.51 -18.75
wire metal2 -1.66 -18.6 -7.35 -18.6
wire metal2 -7.2 -18.75 -7.2 -17.78
wire metal2 2.02 -17.72 2.02 -18.75
wire metal2 1.87 -18.6 8.95 -18.6
wire metal2 8.8 -18.75 8.8 -17.78

# cb from both gate resistors
wire metal2 $bypass_x -3.58 $bypass_x -10.53
wire metal2 10.5 -10.38 [expr {$bypass_x + 0.15}] -10.38

# dc returns
rect metal2 -7.8 9.77 -6.55 10.07
rect via2 -6.9 9.77 -6.6 10.07
wire metal2 -4.6 -12.22 -2.36 -12.22
rect via2 -2.66 -12.37 -2.36 -12.07
wire metal2 5.6 -12.22 6.2 -12.22
rect via2 5.6 -12.37 5.9 -12.07

# substrate ties and returns to vss
# the rail down the left edge also takes the arm capacitor's plate, and it joins the rings of
# the arm and trim switches through metal, not only through the substrate
rect metal1 -14.4 15.33 -4.03 15.63
rect metal1 -0.9 12.4 1.0 13.0
rect metal1 10.16 12.4 14.56 13.0
rect via1 10.9 12.5 11.3 12.9
rect via2 10.9 12.5 11.3 12.9
rect metal1 -0.45 -15.3 0.45 -14.7
rect metal1 -4.6 -17.93 -2.57 -17.63
rect metal1 3.59 -17.93 6.2 -17.63
rect metal1 1.82 -19.5 2.22 -18.05
rect metal1 -14.4 -19.5 15.6 -19.1
rect metal1 -14.4 -19.5 -14.0 15.63
rect metal1 15.2 -19.5 15.6 4.15

# ports
pin in metal3 13.56 9.85
pin out metal3 21.66 9.85
pin t metal3 -4.98 $arm_row
pin m metal3 0.06 $arm_row
pin vss metal3 11.22 $arm_row
pin c metal2 10.5 -3.58
pin cb metal2 12.3 -10.38
pin trim_1 metal2 8.8 -12.22
pin trim_0 metal2 -7.2 -12.22

select top cell
gds write bit45_core.gds
quit -noprompt
