units microns
drc off
snap internal
load driver
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

set second 1.53
set upper 6.0

# inverters
# the second inverter shares the middle side of both rings with the first
foreach {name device x y w} [list xn1 sg13_lv_nmos 0 0 1.0 xp1 sg13_lv_pmos 0 $upper 2.0 \
        xn2 sg13_lv_nmos $second 0 1.0 xp2 sg13_lv_pmos $second $upper 2.0] {
    place $name $device $x $y w $w l 0.13 nf 1 guard 1 full_metal 1
}

# sources to the rings
foreach x [list 0 $second] {
    foreach y [list 0 $upper] {
        rect metal1 [expr {$x - 0.76}] [expr {$y - 0.2}] [expr {$x - 0.2}] [expr {$y + 0.2}]
    }
}

# gates
# the outer gate pads get stubs, because their own metal2 is below the minimum area
foreach x [list 0 $second] {
    rect metal2 [expr {$x - 0.1}] 0.575 [expr {$x + 0.1}] [expr {$upper - 1.075}]
    rect metal2 [expr {$x - 0.1}] -1.3 [expr {$x + 0.1}] -0.575
    rect metal2 [expr {$x - 0.1}] [expr {$upper + 1.075}] [expr {$x + 0.1}] [expr {$upper + 1.8}]
}

# cb from the first drains to the second gate
foreach y [list 0 $upper] {
    rect via2 0.155 [expr {$y - 0.1}] 0.355 [expr {$y + 0.1}]
}
rect metal3 0.155 -0.2 0.355 [expr {$upper + 0.2}]
rect metal3 0.155 2.85 [expr {$second + 0.1}] 3.15
rect via2 [expr {$second - 0.1}] 2.9 [expr {$second + 0.1}] 3.1

# c on metal4, clear of the cb wire
foreach y [list 0 $upper] {
    set x [expr {$second + 0.255}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
rect metal4 [expr {$second + 0.155}] -0.2 [expr {$second + 0.355}] [expr {$upper + 0.2}]

# ports
pin phase metal2 0 2.0
pin cb metal3 0.8 3.0
pin c metal4 [expr {$second + 0.255}] 3.0
pin vdd metal1 0.765 [expr {$upper + 1.59}]
pin vss metal1 0.765 -1.09

select top cell
gds write driver.gds
quit -noprompt
