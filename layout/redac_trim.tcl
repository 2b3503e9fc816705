namespace eval redac_trim {
    variable gap 2.0       ;# capm to capm, every unit
    variable rim 0.15      ;# met3 beyond capm
    variable tab 0.42      ;# capm edge to the centre of a bottom-plate via
    variable line 0.34     ;# met1 line width
    variable ydiff 1.5     ;# diffusion bottom of every switch
}

proc redac_trim::grid {v {step 0.005}} {
    return [format %.3f [expr {round($v / $step) * $step}]]
}

proc redac_trim::rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc redac_trim::clear {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    erase $layer
}

# one square unit, capm lower-left at (x, y); drawn by hand because the kit generator
# refuses plates under 2 um
proc redac_trim::plate {x y s} {
    variable rim
    rect m3 [expr {$x - $rim}] [expr {$y - $rim}] [expr {$x + $s + $rim}] [expr {$y + $s + $rim}]
    rect mimcap $x $y [expr {$x + $s}] [expr {$y + $s}]
    rect m4 [expr {$x + 0.19}] [expr {$y + 0.19}] [expr {$x + $s - 0.19}] [expr {$y + $s - 0.19}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $s - 0.2}] [expr {$y + $s - 0.2}]
}

# met3 down to met1 through an island in the shield; the hole is cut later
proc redac_trim::drop {x y} {
    variable holes
    set x [grid $x 0.01]
    set y [grid $y 0.01]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    lappend holes [list $x $y]
}

proc redac_trim::island {x y} {
    rect m2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc redac_trim::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# substrate tap with its stack up to the shield
proc redac_trim::tap {x y} {
    set x [grid $x 0.01]
    set y [grid $y 0.01]
    rect psd [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect li [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# NMOS with its drain contact centred on x; diffusion bottom at y
proc redac_trim::nmos {name x y w l} {
    set half [expr {$l / 2.0 + 0.29}]
    set centre [expr {$x - $l / 2.0 - 0.145}]
    box [grid [expr {$centre - $half}]]um [grid [expr {$y - 0.44}]]um \
        [grid [expr {$centre - $half}]]um [grid [expr {$y - 0.44}]]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0 topc 0 botc 1 full_metal 1
    # source widened to carry a via up to the shield
    set sx [expr {$centre - $l / 2.0 - 0.145}]
    rect m1 [expr {$sx - 0.3}] $y [expr {$sx + 0.115}] [expr {$y + $w}]
    via1 [expr {$sx - 0.13}] [expr {$y + $w / 2.0}]
    return $centre
}

proc draw_redac_trim {} {
    namespace eval redac_trim {
        variable holes {}
        load redac_trim
        snap internal
        select top cell
        box values 0 0 0 0

        # PLACEMENT
        # Every unit is a square with the same met3 rim and the same capm gap to its neighbours.
        # Only the shield may lie under a capm (capm.10), so each column sends one bottom-plate line
        # down from its lowest unit and at most one down each side gap; the small units use the
        # left margin. The lines then reach the switch row in bit order, each straight above its
        # switch. Columns are top-aligned so one met4 strip joins the node plates.
        # Sizes are rounded to the 5 nm grid (within 0.2% of the schematic).
        set s(0) 1.75; set s(1) 1.265; set s(2) 1.655; set s(3) 2.155; set s(4) 2.87
        set s(5) 4.02; set s(6) 5.505; set s(7) 7.76; set s(8) 10.755; set s(9) 14.88
        set s(10) 20.565; set s(11) 28.405

        set ytop 32.905                         ;# top of every column
        set ybase [expr {$ytop - $s(11)}]
        set xs 5.5                              ;# small column, after the line margin
        # C5 C6 C7, beyond capm.11 reach of the series pair's middle-plate run
        set x2 [expr {$xs + max($s(4) + $gap, $s(0) + 3.25)}]
        set x3 [expr {$x2 + $s(7) + $gap}]      ;# C8 C9
        set x4 [expr {$x3 + $s(9) + $gap}]      ;# C10
        set x5 [expr {$x4 + $s(10) + $gap}]     ;# C11
        set width [grid [expr {$x5 + $s(11) + 0.35}]]

        # small column, top down: the series pair sits together so its middle plate stays short
        set y 0
        foreach name {0a 0b 1 2 3 4} size [list $s(0) $s(0) $s(1) $s(2) $s(3) $s(4)] {
            set y [expr {($y == 0 ? $ytop : $y - $gap) - $size}]
            set at($name) [list $xs $y $size]
        }
        set y [expr {$ytop - $s(7)}];               set at(7) [list $x2 $y $s(7)]
        set y [expr {$y - $gap - $s(5)}];           set at(5) [list $x2 $y $s(5)]
        set y [expr {$y - $gap - $s(6)}];           set at(6) [list $x2 $y $s(6)]
        set at(9) [list $x3 [expr {$ytop - $s(9)}] $s(9)]
        set at(8) [list $x3 [expr {$ytop - $s(9) - $gap - $s(8)}] $s(8)]
        set at(10) [list $x4 [expr {$ytop - $s(10)}] $s(10)]
        set at(11) [list $x5 $ybase $s(11)]
        # one VSS plane under every plate, drawn first so the vias land on it
        rect m2 0 1.3 $width [expr {$ytop + 0.3}]
        foreach name [array names at] {
            plate {*}$at($name)
        }

        # BOTTOM-PLATE LINES
        # lines(bit) = {x of the line, y where it leaves its plate}
        foreach {bit name} {0 0b 1 1 2 2 3 3} {
            lassign $at($name) x y size
            set lx [grid [expr {$xs - $tab - 1.4 * (3 - $bit)}] 0.01]
            set ly [grid [expr {$y + $size / 2.0}] 0.01]
            rect m3 [expr {$lx - 0.2}] [expr {$ly - 0.2}] $x [expr {$ly + 0.2}]
            set lines($bit) [list $lx $ly]
        }
        foreach {bit lx} [list 4 [expr {$xs + 1.5}] 6 [expr {$x2 + 2.6}] 8 [expr {$x3 + 3.0}] \
                              10 [expr {$x4 + 3.0}] 11 [expr {$x5 + 3.0}]] {
            lassign $at($bit) x y size
            set lx [grid $lx 0.01]
            set ly [grid [expr {$y - $tab}] 0.01]
            rect m3 [expr {$lx - 0.2}] [expr {$ly - 0.2}] [expr {$lx + 0.2}] $y
            set lines($bit) [list $lx $ly]
        }
        foreach {bit side} {5 left 7 right 9 right} {
            lassign $at($bit) x y size
            set ly [grid [expr {$y + 0.4}] 0.01]
            if {$side eq "left"} {
                set lx [grid [expr {$x - $tab}] 0.01]
                rect m3 [expr {$lx - 0.2}] [expr {$ly - 0.2}] $x [expr {$ly + 0.2}]
            } else {
                set lx [grid [expr {$x + $size + $tab}] 0.01]
                rect m3 [expr {$x + $size}] [expr {$ly - 0.2}] [expr {$lx + 0.2}] [expr {$ly + 0.2}]
            }
            set lines($bit) [list $lx $ly]
        }

        # SWITCHES
        set sw(10) {0.55 0.18}
        set sw(11) {1.0 0.18}
        for {set bit 0} {$bit < 12} {incr bit} {
            lassign $lines($bit) lx ly
            lassign {0.42 0.18} w l
            if {[info exists sw($bit)]} {
                lassign $sw($bit) w l
            }
            drop $lx $ly
            rect m1 [expr {$lx - $line / 2}] [expr {$ydiff + 0.05}] [expr {$lx + $line / 2}] $ly
            set gx [nmos XS$bit $lx $ydiff $w $l]
            set gate($bit) $gx
            # gate down to its pin
            rect m1 [expr {$gx - 0.17}] 0.3 [expr {$gx + 0.17}] [expr {$ydiff - 0.16}]
            via1 $gx 0.5
            rect m2 [expr {$gx - 0.17}] 0 [expr {$gx + 0.17}] 1.0
        }

        # substrate taps between the lines, one strip above the switches
        set ytap [expr {$ydiff + 1.55}]
        rect psd 0.3 [expr {$ytap - 0.2}] [expr {$width - 0.3}] [expr {$ytap + 0.2}]
        rect li 0.3 [expr {$ytap - 0.2}] [expr {$width - 0.3}] [expr {$ytap + 0.2}]
        set line_xs {}
        for {set bit 0} {$bit < 12} {incr bit} {
            lappend line_xs [lindex $lines($bit) 0]
        }
        set previous 0.3
        foreach lx [concat $line_xs [expr {$width - 0.3}]] {
            if {$lx - $previous > 1.0} {
                tap [expr {($lx + $previous) / 2.0}] $ytap
            }
            set previous $lx
        }

        # SERIES PAIR AND KEEPER
        # The middle plate's met3 runs out to the right of the pair, past capm.11 reach of the lower
        # unit, drops to its keeper and climbs by via3 to the lower unit's top plate.
        foreach {bit upper lower} {0 0a 0b} {
            lassign $at($upper) x yu size
            lassign $at($lower) x yl size
            set tx [expr {$x + $size + 1.615}]
            rect m3 [expr {$x + $size}] [expr {$yu + $size / 2.0 - 0.2}] [expr {$tx + 0.25}] [expr {$yu + $size / 2.0 + 0.2}]
            rect m3 [expr {$tx - 0.25}] [expr {$yl + $size / 2.0 - 0.25}] [expr {$tx + 0.25}] [expr {$yu + $size / 2.0 + 0.2}]
            set ym [expr {$yl + $size / 2.0}]
            rect m4 [expr {$x + 0.19}] [expr {$ym - 0.2}] [expr {$tx + 0.2}] [expr {$ym + 0.2}]
            rect via3 [expr {$tx - 0.16}] [expr {$ym - 0.16}] [expr {$tx + 0.16}] [expr {$ym + 0.16}]
            # keeper in the gap between the two units, drain under the drop
            set yk [expr {$yu - $gap / 2.0}]
            drop $tx $yk
            set kx [nmos XK$bit $tx [expr {$yk - 0.21}] 0.42 0.5]
            set yd [expr {$yk - 0.21}]
            # gate, source and tap joined on met1
            rect m1 [expr {$kx - 0.695}] [expr {$yd - 0.44}] [expr {$kx + 0.15}] [expr {$yd - 0.11}]
            rect m1 [expr {$kx - 0.695}] [expr {$yd - 0.44}] [expr {$kx - 0.28}] $yd
            rect m1 [expr {$kx - 1.3}] $yd [expr {$kx - 0.6}] [expr {$yd + 0.42}]
            tap [expr {$kx - 1.1}] [expr {$yd + 0.21}]
        }

        # NODE
        set ybus [expr {$ytop - 0.5}]
        rect m4 0 [expr {$ybus - 0.3}] [expr {$x5 + $s(11) - 0.19}] [expr {$ybus + 0.3}]
        # C4-C3-C2-C1 chain and its bridge from C4 to C6
        rect m4 [expr {$xs + 0.4}] [expr {[lindex $at(4) 1] + 0.4}] [expr {$xs + 1.0}] [expr {[lindex $at(1) 1] + 1.0}]
        set yb [expr {[lindex $at(4) 1] + $s(4) / 2.0}]
        rect m4 [expr {$xs + 1.0}] [expr {$yb - 0.4}] [expr {$x2 + 1.0}] [expr {$yb + 0.4}]
        rect m4 [expr {$x2 + 1.0}] [expr {[lindex $at(6) 1] + 0.4}] [expr {$x2 + 2.0}] [expr {$ytop - 1.0}]
        rect m4 [expr {$x3 + 1.0}] [expr {[lindex $at(8) 1] + 0.4}] [expr {$x3 + 2.0}] [expr {$ytop - 1.0}]

        # SHIELD
        # holes only round the bottom-plate drops
        foreach hole $holes {
            lassign $hole x y
            clear m2 [expr {$x - 0.52}] [expr {$y - 0.52}] [expr {$x + 0.52}] [expr {$y + 0.52}]
            island $x $y
        }
        # VSS pin reaches the bottom edge at the right-hand end
        rect m2 [expr {$width - 1.3}] 0 [expr {$width - 0.3}] 1.3

        # PINS
        set ::pin(redac_trim/VSS) [list m2 [grid [expr {$width - 1.3}]] 0 [grid [expr {$width - 0.3}]] 1.0]
        set ::pin(redac_trim/node) [list m4 0 [grid [expr {$ybus - 0.3}]] 1.0 [grid [expr {$ybus + 0.3}]]]
        for {set bit 0} {$bit < 12} {incr bit} {
            set gx $gate($bit)
            set ::pin(redac_trim/t$bit) [list m2 [grid [expr {$gx - 0.17}]] 0 [grid [expr {$gx + 0.17}]] 1.0]
        }
        set index 0
        foreach port {VSS node t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11} {
            lassign $::pin(redac_trim/$port) layer left bottom right top
            box ${left}um ${bottom}um ${right}um ${top}um
            label $port c $layer
            port make [incr index]
        }

        select clear
        save redac_trim
    }
}
