units microns
drc off
snap internal
load bit90_core
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

set row2 -12.48
set array -25.0
set row4 -35.0
set pitch 4.5

# series switches
transistor xq3 0 0 10 10
transistor xq1 7.59 0 10 8
transistor xq2 14.67 0 10 8
transistor xq4 22.26 0 10 10
straps 0 0 10 10 1 2.0
straps 7.59 0 10 8 0 2.0
straps 14.67 0 10 8 1 2.0
straps 22.26 0 10 10 0 2.0

# resonator ground switch
transistor xq5 15.18 $row2 10 10
straps 15.18 $row2 10 10 0 2.0
rect metal3 10.13 -22.3 12.13 -4.85

# gate resistors and dc returns
resistor xr5 -4.05 $row2
resistor xr3 -1.5 $row2
resistor xr1 6.0 $row2
resistor xr7 8.6 $row2
resistor xr2 21.0 $row2
resistor xr4 23.6 $row2
resistor xr6 26.31 $row2

# gates
gate 0 0 10 10 -1
gate 7.59 0 10 8 -1
gate 14.67 0 10 8 -1
gate 22.26 0 10 10 -1
gate 15.18 $row2 10 10 1
wire metal2 -1.5 -5.15 -1.5 -9.7
wire metal2 6.0 -5.15 6.0 -9.7
wire metal2 23.6 -5.15 23.6 -9.7
wire metal2 16.2 -5.15 16.2 -6.25
wire metal2 16.05 -6.25 21.15 -6.25
wire metal2 21.0 -6.25 21.0 -9.7
wire metal2 15.18 -7.3 15.18 -6.25
wire metal2 8.45 -6.25 15.33 -6.25
wire metal2 8.6 -6.25 8.6 -9.7

# line returns
rect metal3 -5.05 -9.95 -3.05 -4.85
rect metal3 25.31 -9.95 27.31 -4.85
rect via2 -4.2 -9.85 -3.9 -9.55
rect via2 26.16 -9.85 26.46 -9.55

# control buses
rect metal4 -1.8 -19.0 23.8 -18.5
rect metal4 5.7 -19.8 21.3 -19.3
foreach {x bus} {-1.5 -18.75 8.6 -18.75 23.6 -18.75 6.0 -19.55 21.0 -19.55} {
    wire metal2 $x -15.26 $x [expr {$bus - 0.2}]
    rect via2 [expr {$x - 0.2}] [expr {$bus - 0.2}] [expr {$x + 0.2}] [expr {$bus + 0.2}]
    rect via3 [expr {$x - 0.2}] [expr {$bus - 0.2}] [expr {$x + 0.2}] [expr {$bus + 0.2}]
}

# capacitor array
# trim and main units alternate as weight 2, main, weight 1, main, weight 2, and every unit
# has the same top plate cover and the same bottom plate tab
set units {xc3 xc1_0 xc2 xc1_1 xc4}
for {set k 0} {$k < 5} {incr k} {
    set x [expr {11.13 + ($k - 2) * $pitch}]
    place [lindex $units $k] cap_cmim $x $array w 3 l 3
    rect metal5 [expr {$x - 0.5}] [expr {$array - 3.3}] [expr {$x + 0.5}] [expr {$array - 2.1}]
    rect via4 [expr {$x - 0.25}] [expr {$array - 3.25}] [expr {$x + 0.25}] [expr {$array - 2.75}]
}
rect metal6 0.03 [expr {$array - 2.1}] 22.23 [expr {$array + 2.1}]

# top plate to r
rect metal6 10.13 [expr {$array + 2.1}] 12.13 -20.3
rect metal5 10.13 -22.3 12.13 -20.3
rect via3 10.43 -22.0 11.83 -20.6
rect via4 10.43 -22.0 11.83 -20.6
rect via5 10.63 -21.8 11.63 -20.8

# bottom plates
rect metal3 1.75 -29.6 20.63 -29.0
rect metal3 5.79 -30.6 16.13 -30.1
foreach {x y} {2.13 -29.3 20.13 -29.3 6.63 -30.35 15.63 -30.35} {
    wire metal4 $x [expr {$array - 2.75}] $x [expr {$y - 0.25}] 0.5
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
wire metal4 11.13 [expr {$array - 2.75}] 11.13 -31.2 0.5
rect metal4 9.06 -31.2 11.38 -30.7
wire metal4 9.31 -30.7 9.31 -33.1 0.5
rect via3 9.11 -33.05 9.51 -32.65

# trim switches
transistor xq7_0 4.27 $row4 5 4
transistor xq6_0 7.8 $row4 5 2
straps 4.27 $row4 5 4 0 1.0
straps 7.8 $row4 5 2 1 1.0
gate 4.27 $row4 5 4 -1
gate 7.8 $row4 5 2 -1
rect metal3 1.75 -37.93 2.75 -29.0
rect metal3 5.79 -32.65 6.79 -30.1
rect metal3 8.81 -32.65 9.81 -32.0

# trim resistors
resistor xr11 -2.6 $row4
resistor xr10 0.0 $row4
resistor xr9 11.2 $row4
resistor xr8 13.8 $row4
rect via2 -2.75 -37.93 -2.45 -37.63
rect metal3 -2.75 -37.93 2.75 -37.63
rect metal2 0.0 -37.865 3.6 -37.575
rect metal2 9.16 -32.37 11.2 -32.07
rect via2 9.16 -32.37 9.46 -32.07
rect via2 13.65 -37.93 13.95 -37.63
rect metal3 7.6 -37.93 13.95 -37.63
rect via2 7.65 -37.865 7.95 -37.575

# substrate ties
foreach {x1 x2} {2.98 5.12 10.06 12.2 17.14 19.28} {
    rect metal1 $x1 -0.3 $x2 0.3
}
rect metal1 17.0 -6.95 17.3 -5.55
rect metal1 18.2 -12.78 19.6 -12.18
rect via1 19.0 -12.68 19.4 -12.28
rect via2 19.0 -12.68 19.4 -12.28
rect metal1 5.7 -35.3 6.9 -34.7
rect metal2 6.04 -35.2 6.54 -34.8
rect via1 6.14 -35.15 6.44 -34.85
rect via2 6.14 -35.15 6.44 -34.85

# returns to vss
rect metal1 -4.95 -38.55 -4.55 -5.37
rect metal1 -4.95 -38.55 3.0 -38.1
rect metal1 -4.95 -5.67 -3.0 -5.37
rect metal1 -4.95 -15.4 -3.82 -15.1
rect metal1 -4.95 -32.37 -2.37 -32.07
rect metal1 26.8 -15.4 27.2 -5.37
rect metal1 25.3 -5.67 27.2 -5.37
rect metal1 26.08 -15.4 27.2 -15.1
rect metal1 8.8 -37.93 11.43 -37.63

# ports
pin in metal3 4.05 0
pin out metal3 18.21 0
pin r metal3 11.13 0
pin line_in metal3 -4.05 0
pin line_out metal3 26.31 0
pin c metal4 -1.0 -18.75
pin cb metal4 7.5 -19.55
pin trim_1 metal2 0.0 -32.22
pin trim_0 metal2 13.8 -32.22
pin vss metal3 14.0 -30.35

select top cell
gds write bit90_core.gds
quit -noprompt
