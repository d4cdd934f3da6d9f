units microns
drc off
snap internal
load bit180_core
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# 9.1 um places keep 0.6 um between the 8.45 um bottom plates of different nets (M5.f)
set pitch 9.1
set switch_row 40.0
set gate_row 48.5
set return_row 51.0

proc column_x {column} {
    expr {($column - 4.5) * $::pitch}
}

proc row_y {row} {
    expr {($row - 3) * $::pitch}
}

proc tm2_drop {x y} {
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

proc stack {x y bottom} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$bottom eq "metal3"} {
        rect via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

proc down_to_metal1 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# capacitor array
# a 10 by 7 grid without its two lower corners. the high-pass plates on hm1, hm2 and hm3 take the
# left four, middle two and right four columns, mirrored about the centre. the five low-pass units
# sit on the centre row, and two of them are on the edge, as are 24 of the 60 high-pass units. the
# trim units sit in the top rows of the centre columns, which keeps their plate tracks short. every
# low-pass and trim unit is an island of its own bottom plate
# entry: name, bottom net, top net, tm2 track
set places {}
foreach {column row name bottom top track} {
    0 3 xcl1_0 vss lm1 inner
    2 3 xcl1_1 vss lm1 inner
    4 3 xcl2_0 vss lm2 outer
    9 3 xcl3_0 vss lm3 inner
    7 3 xcl3_1 vss lm3 inner
    4 6 xct0 lm2 plate0 inner
    5 6 xct1_0 lm2 plate1 inner
    5 5 xct1_1 lm2 plate1 outer
    0 1 xch2_0 hm1 hm2 inner
    2 1 xch2_1 hm1 hm2 inner
    1 3 xch2_2 hm1 hm2 inner
    1 5 xch2_3 hm1 hm2 inner
    3 5 xch2_4 hm1 hm2 inner
    4 0 xch2_5 hm2 hm1 outer
    4 1 xch2_6 hm2 hm1 outer
    4 2 xch2_7 hm2 hm1 outer
    4 4 xch2_8 hm2 hm1 inner
    4 5 xch2_9 hm2 hm1 inner
    9 1 xch3_0 hm3 hm2 inner
    7 1 xch3_1 hm3 hm2 inner
    8 3 xch3_2 hm3 hm2 inner
    8 5 xch3_3 hm3 hm2 inner
    6 5 xch3_4 hm3 hm2 inner
    5 0 xch3_5 hm2 hm3 outer
    5 1 xch3_6 hm2 hm3 outer
    5 2 xch3_7 hm2 hm3 outer
    5 3 xch3_8 hm2 hm3 outer
    5 4 xch3_9 hm2 hm3 inner
} {
    dict set places $column,$row [list $name $bottom $top $track]
}
set first 0
set last 0
for {set column 0} {$column < 10} {incr column} {
    for {set row 0} {$row < 7} {incr row} {
        if {[dict exists $places $column,$row] || "$column,$row" in {0,0 9,0}} {
            continue
        }
        if {$column < 4} {
            dict set places $column,$row [list xch1_$first hm1 ha outer]
            incr first
        } else {
            dict set places $column,$row [list xch4_$last hm3 hb outer]
            incr last
        }
    }
}

proc bottom_net {column row} {
    if {![dict exists $::places $column,$row]} {
        return ""
    }
    lindex [dict get $::places $column,$row] 1
}

proc track_x {column track} {
    set side [expr {$column < 5 ? -1 : 1}]
    if {$track eq "inner"} {
        set side [expr {-$side}]
    }
    expr {[column_x $column] + 2.0 * $side}
}

dict for {place entry} $places {
    lassign [split $place ,] column row
    lassign $entry name bottom top track
    set x [column_x $column]
    set y [row_y $row]

    # trim units keep 4 um, and their top plate reaches out to the track
    if {[string match xct* $name]} {
        place $name cap_cmim $x $y w 4.0 l 4.0
        set reach [expr {[track_x $column $track] - $x}]
        if {$reach > 0} {
            rect metal6 [expr {$x - 1.8}] [expr {$y - 1.8}] [expr {$x + $reach + 0.95}] [expr {$y + 1.8}]
        } else {
            rect metal6 [expr {$x + $reach - 0.95}] [expr {$y - 1.8}] [expr {$x + 1.8}] [expr {$y + 1.8}]
        }
    } else {
        place $name cap_cmim $x $y w 7.25 l 7.25
    }
    tm2_drop [track_x $column $track] $y

    # shared bottom plates, 0.6 um from every plate of another net
    if {[string match hm* $bottom]} {
        set edges {}
        foreach {dx dy} {-1 0 0 -1 1 0 0 1} {
            lappend edges [expr {[bottom_net [expr {$column + $dx}] [expr {$row + $dy}]] eq $bottom ? 4.55 : 4.25}]
        }
        lassign $edges left lower right upper
        rect metal5 [expr {$x - $left}] [expr {$y - $lower}] [expr {$x + $right}] [expr {$y + $upper}]
    }
}

# tm2 tracks
# outer tracks of the high-pass side columns carry ha and hb up. inner tracks carry hm2 down and
# lm1 or lm3 up, and the centre columns carry hm1 and hm3 down and lm2 and the trim plates up
foreach side {-1 1} {
    foreach column {0 1 2 3} {
        set x [expr {$side * -[track_x $column outer]}]
        rect metal7 [expr {$x - 1}] [expr {$column == 0 ? -19.2 : -28.3}] [expr {$x + 1}] 34.4
        tm2_drop $x 33.4
        set x [expr {$side * -[track_x $column inner]}]
        set top [expr {$column % 2 ? 19.2 : -17.2}]
        rect metal7 [expr {$x - 1}] -38.04 [expr {$x + 1}] $top
        tm2_drop $x -37.04
        if {$column % 2 == 0} {
            rect metal7 [expr {$x - 1}] -1.0 [expr {$x + 1}] 62.0
        }
    }
    foreach {track top} [expr {$side < 0 ? {outer -8.1 inner 19.2} : {outer 1.0 inner 10.1}}] {
        set x [expr {$side * -[track_x 4 $track]}]
        rect metal7 [expr {$x - 1}] -34.4 [expr {$x + 1}] $top
        tm2_drop $x -33.4
    }
    rect metal7 [expr {min($side * 39.95, $side * 19.75)}] 60.0 [expr {max($side * 39.95, $side * 19.75)}] 62.0
}
rect metal7 -7.55 -1.0 -5.55 62.0
rect metal7 -3.55 26.3 -1.55 37.5
rect metal7 1.55 26.3 3.55 37.5
rect metal7 5.55 17.2 7.55 37.5
foreach x {-6.55 -2.55 2.55 6.55} {
    tm2_drop $x 36.5
}

# ha and hb bars
rect metal6 -44.0 32.4 -14.6 34.4
rect metal6 14.6 32.4 44.0 34.4
foreach x {-19.26 19.26} {
    stack $x 33.4 metal3
    rect metal3 [expr {$x - 1}] 33.15 [expr {$x + 1}] 37.65
}

# hm bars
# hm1 and hm3 share the upper row, and hm2 passes between them on metal5
rect metal6 -46.6 -34.4 -1.55 -32.4
rect metal6 1.55 -34.4 46.6 -32.4
rect metal6 -40.5 -38.04 40.5 -36.04
rect metal5 -45.2 -34.4 -9.4 -31.55
rect metal5 9.4 -34.4 45.2 -31.55
rect metal5 -1.0 -38.04 1.0 -31.55
for {set x -44.0} {$x <= -12.0} {set x [expr {$x + 4.0}]} {
    foreach side {-1 1} {
        set xs [expr {$side * -$x}]
        rect via5 [expr {$xs - 0.31}] -33.71 [expr {$xs + 0.31}] -33.09
    }
}
rect via5 -0.31 -37.35 0.31 -36.73

# low-pass bottom plates to vss
foreach x {-44.875 -26.675 -8.475 26.675 44.875} {
    rect via4 [expr {$x - 0.25}] -0.25 [expr {$x + 0.25}] 0.25
}
rect metal4 -48.6 -0.25 -8.225 0.25
rect metal4 26.425 -0.25 48.6 0.25
foreach x {-48.4 48.4} {
    rect via3 [expr {$x - 0.2}] -0.2 [expr {$x + 0.2}] 0.2
    rect metal3 [expr {$x - 0.25}] -0.25 [expr {$x + 0.25}] 0.25
    down_to_metal1 $x 0
}

# trim bottom plates to lm2
foreach {x y} {-4.55 29.6 4.55 29.6 4.55 25.0 4.55 20.5} {
    rect via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
rect metal4 -4.8 29.35 -4.3 33.75
rect metal4 4.3 20.25 4.8 33.75
rect metal4 -6.8 33.25 4.8 33.75
rect metal4 -6.8 33.25 -6.3 45.97
rect metal4 -9.05 45.47 -6.3 45.97

# lm2 and plate pads
rect metal6 -7.55 35.5 -5.55 39.5
rect metal6 -3.55 35.5 -1.55 39.5
rect metal6 1.55 35.5 7.55 39.5
stack -6.55 38.6 metal4
stack -2.55 38.6 metal3
stack 2.55 38.6 metal3

# series switches
# drains on in and out, which share a spine between the two switches of each side
foreach {name x left_even} {xs1 -36.0 1 xs3 -24.84 0 xs4 24.84 1 xs2 36.0 0} {
    transistor $name $x $switch_row 5 16
    straps $x $switch_row 5 16 $left_even 2.0
    gate $x $switch_row 5 16 1
}

# trim switches
transistor xs5 -4.06 $switch_row 5 2
straps -4.06 $switch_row 5 2 1 1.0
gate -4.06 $switch_row 5 2 1
transistor xs6 4.57 $switch_row 5 4
straps 4.57 $switch_row 5 4 0 1.0
gate 4.57 $switch_row 5 4 1

# gate resistors
foreach {name x} {xr1 -36.0 xr3 -24.84 xr4 24.84 xr2 36.0 xr5 -4.06 xr7 4.57} {
    resistor $name $x $gate_row
    wire metal2 $x [expr {$switch_row + 2.72}] $x [expr {$gate_row - 2.78}]
}

# dc returns
foreach {name x} {xr9 -30.42 xr12 -19.26 xr13 19.26 xr10 30.42 xr11 -8.8 xr6 -1.2 xr8 1.2} {
    resistor $name $x $return_row 10
    rect via2 [expr {$x - 0.15}] 45.57 [expr {$x + 0.15}] 45.87
    wire metal1 $x 56.28 $x 57.4
}
foreach x {-30.42 -19.26 19.26 30.42} {
    rect metal3 [expr {$x - 1}] 42.35 [expr {$x + 1}] 45.97
}
rect metal3 -3.05 42.35 -2.05 45.97
rect metal3 -3.05 45.47 -0.95 45.97
rect metal3 2.05 42.35 3.05 45.97
rect metal3 0.95 45.47 3.05 45.97
rect metal3 -9.05 45.47 -8.55 45.97
rect via3 -9.0 45.52 -8.6 45.92

# control buses
wire metal2 -24.99 52.6 24.99 52.6
wire metal2 -36.15 54.2 36.15 54.2
foreach x {-24.84 24.84} {
    wire metal2 $x [expr {$gate_row + 2.78}] $x 52.75
}
foreach x {-36.0 36.0} {
    wire metal2 $x [expr {$gate_row + 2.78}] $x 54.35
}

# substrate ties and returns to vss
rect metal1 -48.6 -41.2 -48.2 57.4
rect metal1 48.2 -41.2 48.6 57.4
rect metal1 -48.6 -41.2 48.6 -40.8
rect metal1 -48.6 57.0 48.6 57.4
rect metal1 -48.6 35.6 48.6 36.0
foreach x {-36.0 -24.84 24.84 36.0 -4.06 4.57} {
    rect metal1 [expr {$x - 0.5}] 35.8 [expr {$x + 0.5}] 36.9
}
rect metal3 -6.07 35.6 -5.07 37.65
rect metal3 6.09 35.6 7.09 37.65
down_to_metal1 -5.57 35.8
down_to_metal1 6.59 35.8

# ports
pin in metal3 -30.42 $switch_row
pin out metal3 30.42 $switch_row
pin la metal3 -41.58 $switch_row
pin lb metal3 41.58 $switch_row
pin ha metal3 -19.26 $switch_row
pin hb metal3 19.26 $switch_row
pin lm1 metal7 -29.85 61.0
pin lm2 metal7 -6.55 61.0
pin lm3 metal7 29.85 61.0
pin hm1 metal6 -45.8 -33.4
pin hm2 metal6 0 -37.04
pin hm3 metal6 45.8 -33.4
pin c metal2 0 54.2
pin cb metal2 0 52.6
pin trim_0 metal2 -4.06 [expr {$gate_row + 2.78}]
pin trim_1 metal2 4.57 [expr {$gate_row + 2.78}]
pin vss metal1 0 57.2

select top cell
gds write bit180_core.gds
quit -noprompt
