units microns
drc off
snap internal
load bit11_core
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

set pitch 4.2  ;# 0.6 um between the 3.6 um metal5 plates of neighbouring units (M5.f)
set arm_row 10.0
set trim_row -13.0
set arm_x -5.49
set shunt_x -0.45
set bypass_x 12.2
set bypass_upper 10.0
set bypass_lower 3.82  ;# 6.18 um below the upper half, so that the two halves share one ring
set trim1_x -5.5
set trim0_x -1.2

# capacitor array
# the arm row on its own vss plate at the top, with its middle place empty, and the main row and the
# trim row on the m plate below. the weight 2 pair sits at opposite corners of the two lower rows, so
# the main, weight 2 and weight 1 centroids lie within one unit of each other
set units {
    2 {xc3_0 - xc3_1}
    1 {xc2_0 xc2_1 xct1_0}
    0 {xct1_1 xct0 xc2_2}
}
foreach {row names} $units {
    foreach name $names column {0 1 2} {
        if {$name ne "-"} {
            place $name cap_cmim [expr {($column - 1) * $pitch}] [expr {($row - 1) * $pitch}] w 2.4 l 2.4
        }
    }
}
rect metal5 -6.0 -6.0 6.0 1.8
rect metal5 -6.0 2.4 6.0 6.0

# arm units to m
rect metal6 -5.2 3.2 5.2 5.2
rect metal6 -5.2 5.2 -3.2 7.73

# main units to t
# the lone main unit joins the others over TopMetal2, which crosses the weight 1 unit
rect metal6 -7.58 -1.0 1.0 1.0
foreach {x y} {0 0 4.2 -4.2} {
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}
rect metal7 -1.0 -5.2 5.2 -3.2
rect metal7 -1.0 -5.2 1.0 1.0

# trim units out of the array
rect metal6 5.2 -1.0 7.58 1.0
rect metal6 -5.2 -7.93 -3.2 -5.2
rect metal6 -1.0 -9.63 1.0 -5.2

# drops from TopMetal1
foreach {x y} {-3.95 7.1 -6.95 0 6.95 0 -4.2 -7.3 0 -9.0} {
    rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# m plate up to the arm switches
rect via4 -4.2 1.25 -3.7 1.75
rect metal4 -4.2 1.25 -3.7 7.35
rect via3 -4.2 6.85 -3.7 7.35
rect metal3 -4.48 6.85 -2.48 7.65

# t down the left edge, joining q2, xs1 and xs0
rect via3 -7.2 -0.25 -6.7 0.25
rect metal3 -8.5 -14.85 -6.5 13.0
rect metal4 -7.25 -10.75 -2.2 -10.25
rect via3 -7.25 -10.75 -6.75 -10.25
rect via3 -2.7 -10.75 -2.2 -10.25
rect metal3 -2.955 -11.15 -1.955 -10.2

# unit1 under the array to xs1 and xrt1
rect metal4 -4.45 -7.55 10.05 -7.05
rect metal4 6.7 -7.55 7.2 0.25
rect metal4 9.55 -10.47 10.05 -7.05
rect via3 -4.05 -7.55 -3.55 -7.05
rect metal3 -4.49 -11.15 -3.49 -7.05
rect via3 9.6 -10.42 10.0 -10.02
rect via2 9.65 -10.37 9.95 -10.07
rect metal3 9.55 -10.47 10.05 -9.97

# unit0 to xs0 and xrt0
rect via3 -0.2 -9.25 0.3 -8.75
rect metal3 -0.445 -11.15 0.555 -8.75
rect metal3 -0.445 -9.85 4.8 -9.55
rect via2 4.45 -9.85 4.75 -9.55
rect metal2 4.4 -10.42 4.8 -9.5

# arm switches
# q2 and q3 share the m spine, which drops to the plate and to the arm units' TopMetal1
transistor xq2 $arm_x $arm_row 5 2
transistor xq3 $shunt_x $arm_row 5 6
straps $arm_x $arm_row 5 2 1 2.0
straps $shunt_x $arm_row 5 6 1 2.0

# vss spine of q3 down to the arm plate
rect metal3 1.58 3.95 3.58 7.65
rect via3 1.85 3.95 2.35 4.45
rect via4 1.85 3.95 2.35 4.45

# bypass switch, drains alternating between in and out
# the halves overlap by one ring width and share it, because abutted rings leave an Activ gap
transistor xq1_0 $bypass_x $bypass_upper 5 8
transistor xq1_1 $bypass_x $bypass_lower 5 8
straps $bypass_x $bypass_upper 5 8 1 2.0
straps $bypass_x $bypass_lower 5 8 0 2.0
rect metal3 7.66 6.07 9.66 7.75
rect metal3 14.74 6.07 16.74 7.75

# trim switches
transistor xs1 $trim1_x $trim_row 4 2
transistor xs0 $trim0_x $trim_row 4 1
straps $trim1_x $trim_row 4 2 1 1.0
straps $trim0_x $trim_row 4 1 0 1.0

# resistors
resistor xrt -10.0 $arm_row
resistor xrg3 4.6 $arm_row
resistor xrg2 7.2 $arm_row
resistor xrg1 7.2 -1.0
resistor xrgt0 2.0 $trim_row
resistor xrt0 4.6 $trim_row
resistor xrgt1 7.2 $trim_row
resistor xrt1 9.8 $trim_row

# gates
gate $arm_x $arm_row 5 2 1
gate $shunt_x $arm_row 5 6 -1
gate $bypass_x $bypass_lower 5 8 -1
gate $trim1_x $trim_row 4 2 -1
gate $trim0_x $trim_row 4 1 1
gate $trim0_x $trim_row 4 1 -1
rect metal2 10.16 6.395 14.24 7.425
wire metal2 0.9 7.28 4.6 7.28
wire metal2 $arm_x 12.72 $arm_x 13.65
wire metal2 [expr {$arm_x - 0.15}] 13.5 7.35 13.5
wire metal2 7.2 13.65 7.2 12.78
wire metal2 7.2 1.78 7.2 7.22
wire metal2 7.2 -3.78 12.35 -3.78
wire metal2 12.2 -3.93 12.2 1.1
wire metal2 $trim0_x -10.78 2.2 -10.78
rect metal2 1.8 -10.93 2.2 -10.22
wire metal2 $trim1_x -15.22 $trim1_x -16.75
wire metal2 [expr {$trim1_x - 0.15}] -16.6 7.35 -16.6
wire metal2 7.2 -16.75 7.2 -15.78

# dc return of t
wire metal2 -10.0 12.78 -7.9 12.78
rect via2 -8.2 12.63 -7.9 12.93

# substrate ties and returns to vss
# every ring reaches the others through metal, not only through the substrate
rect metal1 -10.2 -17.5 11.4 -17.1
rect metal1 -9.3 -17.5 -8.9 10.3
rect metal1 11.0 -17.5 11.4 0.75
rect metal1 -9.3 9.7 -6.45 10.3
rect metal1 -4.54 9.7 -2.42 10.3
rect metal1 1.52 9.7 3.4 10.3
rect via1 2.8 9.8 3.2 10.2
rect via2 2.8 9.8 3.2 10.2
rect metal1 -10.2 7.07 -9.3 7.37
rect metal1 -6.0 -17.5 -5.0 -15.6
rect metal1 -1.7 -17.5 -0.7 -15.6
rect metal1 4.45 -17.5 4.75 -15.78
rect metal1 9.65 -17.5 9.95 -15.78

# ports
pin in metal3 8.66 $bypass_upper
pin out metal3 15.74 $bypass_upper
pin t metal3 -7.5 $arm_row
pin m metal3 -3.48 $arm_row
pin vss metal3 2.58 $arm_row
pin c metal2 4.6 12.78
pin cb metal2 7.2 4.5
pin trim_1 metal2 7.2 -10.22
pin trim_0 metal2 2.0 -15.78

select top cell
gds write bit11_core.gds
quit -noprompt
