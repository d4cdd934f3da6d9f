proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    }
}

proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

proc transistor {name x y w nf} {
    place $name sg13_lv_nmos $x $y w $w l 0.13 nf $nf guard 1 full_metal 1 conn_gates 1 viasrc 0 viadrn 0
}

# no guard ring on the resistors, because magic merges the ring's pSD with the resistor's,
# which then cannot equal its nSD as rule Rhi.b requires
proc resistor {name x y {length 5}} {
    place $name rhigh $x $y w 0.5 l $length bar 0 guard 0
    set reach [expr {$length / 2.0 + 0.28}]
    foreach end [list -$reach $reach] {
        rect metal2 [expr {$x - 0.2}] [expr {$y + $end - 0.2}] [expr {$x + 0.2}] [expr {$y + $end + 0.2}]
    }
}

# metal2 over the whole gate bar, which closes the notches between its via1 pads
proc gate {x y w nf side} {
    set inner [expr {$y + $side * ($w / 2.0 + 0.075)}]
    set outer [expr {$y + $side * ($w / 2.0 + 0.365)}]
    rect metal2 [expr {$x - 0.255 * $nf}] [expr {min($inner, $outer)}] [expr {$x + 0.255 * $nf}] [expr {max($inner, $outer)}]
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# metal3 straps of a switch
# the strips are left in metal1 alone, because metal2 along every strip doubles the coupling
# between source and drain. bars alternate between the nets of the left and right spines and
# reach down only to the strips of their own net. even strips include both outer strips.
proc straps {x y w nf left_even spine} {
    set reach [expr {0.255 * $nf + 0.15}]
    set bars [expr {$w >= 10 ? 4 : 2}]
    set height [expr {($w - 0.3 * $bars) / $bars}]
    set top [expr {$y + ($w - 0.3) / 2.0}]
    set left [expr {$x - $reach - 0.35}]
    set right [expr {$x + $reach + 0.35}]
    rect metal3 [expr {$left - $spine}] [expr {2 * $y - $top}] $left $top
    rect metal3 $right [expr {2 * $y - $top}] [expr {$right + $spine}] $top
    for {set bar 0} {$bar < $bars} {incr bar} {
        set y2 [expr {$top - $bar * ($height + 0.3)}]
        set y1 [expr {$y2 - $height}]
        set side [expr {$bar % 2}]
        if {$side == 0} {
            rect metal3 $left $y1 [expr {$x + $reach}] $y2
        } else {
            rect metal3 [expr {$x - $reach}] $y1 $right $y2
        }
        for {set strip [expr {$side == $left_even ? 1 : 0}]} {$strip <= $nf} {incr strip 2} {
            set xs [expr {$x + ($strip - $nf / 2.0) * 0.51}]
            rect via1 [expr {$xs - 0.1}] [expr {$y1 + 0.05}] [expr {$xs + 0.1}] [expr {$y2 - 0.05}]
            rect via2 [expr {$xs - 0.15}] [expr {$y1 + 0.05}] [expr {$xs + 0.15}] [expr {$y2 - 0.05}]
        }
    }
}
