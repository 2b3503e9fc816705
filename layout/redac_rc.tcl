proc redac_rc_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc redac_rc_place {instance cx cy} {
    select cell $instance
    set bb [box values]
    set dx [expr {round($cx * 200) - ([lindex $bb 0] + [lindex $bb 2]) / 2}]
    set dy [expr {round($cy * 200) - ([lindex $bb 1] + [lindex $bb 3]) / 2}]
    move e ${dx}i
    move n ${dy}i
    select clear
}

proc redac_rc_pin {name layer x1 y1 x2 y2 index} {
    foreach v {x1 y1 x2 y2} {
        set $v [format %.3f [set $v]]
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    set ::pin(redac_rc/$name) [list $layer $x1 $y1 $x2 $y2]
}

# coordinates in um from the lower-left corner
proc draw_redac_rc {} {
    load redac_rc
    select top cell
    erase *
    set saved_snap [snap]
    snap internal

    # RESISTOR
    # Ten equal straight segments share one guard ring: the outer two are
    # dummies, the inner eight are wired in series by met1 jumpers at
    # alternate ends. The generator's dummy option draws nothing in this kit,
    # and its poly snake would merge the eight pieces into one bent device.
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xres l 96.5 nx 10 \
        snake 0 guard 1
    set cx 11.355
    set cy 51.16
    redac_rc_place xres $cx $cy

    set pitch 1.89
    set x0 [expr {$cx - 4.5 * $pitch}]
    set pad 0.655
    set top1 99.355
    set top2 101.46
    set bot1 0.86
    set bot2 2.965

    # series jumpers: segment 1 up, 2 down, and so on
    for {set k 1} {$k < 8} {incr k} {
        set xa [expr {$x0 + $k * $pitch - $pad}]
        set xb [expr {$x0 + ($k + 1) * $pitch + $pad}]
        if {$k % 2} {
            redac_rc_rect metal1 $xa $top1 $xb $top2
        } else {
            redac_rc_rect metal1 $xa $bot1 $xb $bot2
        }
    }

    # dummies to the ring and the shield
    set ring_left 1.495
    set ring_right 21.215
    foreach k {0 9} {
        set xc [expr {$x0 + $k * $pitch}]
        if {$k == 0} {
            set xa $ring_left
            set xb $xc
        } else {
            set xa $xc
            set xb $ring_right
        }
        foreach {ya yb} [list 1.2 2.6 99.7 101.1] {
            redac_rc_rect locali $xa $ya $xb $yb
            redac_rc_rect via1 [expr {$xc - 0.13}] $ya [expr {$xc + 0.13}] $yb
        }
    }

    # FIXED CAPACITOR
    # Four 19.8 um units in a column over the resistor. The column is
    # mirrored so that its bottom-plate contact strip (VSS on met4) lies on
    # the left and the node strap can leave on the right.
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcap w 19.8 l 19.8 \
        nx 1 ny 4
    select cell xcap
    sideways
    select clear
    redac_rc_place xcap $cx $cy

    # bottom plates down to the shield, beside the via3 strip
    foreach {ya yb} {8.96 29.16 30.36 50.56 51.76 71.96 73.16 93.36} {
        redac_rc_rect via2 1.245 [expr {$ya + 0.3}] 1.525 [expr {$yb - 0.3}]
    }

    # SHIELD
    # One met2 plane on VSS between the resistor and the plates, with a
    # hole where node climbs from the last segment.
    redac_rc_rect metal2 0 0 22.71 102.32
    box 17.0um 1.06um 18.91um 2.76um
    erase metal2

    # NODE
    # stack on the lower head of segment 8 (x 17.97), then east on met4
    redac_rc_rect metal2 17.45 1.51 18.46 2.31
    redac_rc_rect via1 18.1 1.78 18.36 2.04
    redac_rc_rect metal3 17.45 1.51 18.75 2.31
    redac_rc_rect via2 17.55 1.77 17.83 2.05
    redac_rc_rect via3 18.36 1.75 18.68 2.07
    redac_rc_rect metal4 11.825 1.0 22.71 3.0
    redac_rc_rect metal4 11.825 1.0 12.825 8.7

    # DRIVE
    redac_rc_rect metal1 [expr {$x0 + $pitch - $pad}] 0 \
        [expr {$x0 + $pitch + $pad}] $bot2

    # PINS
    redac_rc_pin drive met1 [expr {$x0 + $pitch - $pad}] 0 \
        [expr {$x0 + $pitch + $pad}] 1.0 1
    redac_rc_pin node met4 20.71 1.0 22.71 3.0 2
    redac_rc_pin VSS met2 8.0 0 10.0 1.0 3

    select top cell
    snap $saved_snap
    save redac_rc
}
