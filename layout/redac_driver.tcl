# redac_driver: three-state driver of the RC network (cells/redac_driver.spice)
#
# Floor plan, bottom to top:
#   y 0.3 to 2.7   channel of met1 tracks joining the gate-drive cells (met2 drops from the pins)
#   y 3.6 to 6.3   one row of kit cells, flipped so that VPWR is at the bottom (VDDA pin) and
#                  VGND at the top, next to the NMOS rings that tie to it
#   y 8.4 to 16.6  output stack: N2 N1 | P2 P1, with out taken between N1 and P2 straight up
#   right          one-shot resistor snake and its MIM, next to the inverters that use them
# All sizes in um.

proc drv_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Square pad of side s centred on (x, y)
proc drv_sq {layer x y s} {
    set h [expr {$s / 2.0}]
    drv_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# li to met1
proc drv_mcon {x y} {
    drv_sq metal1 $x $y 0.29
    drv_sq mcon $x $y 0.17
}

# met1 to met2, 0.085 um of both metals round the cut
proc drv_via1 {x y} {
    drv_sq metal1 $x $y 0.32
    drv_sq metal2 $x $y 0.32
    drv_sq via1 $x $y 0.26
}

proc drv_via2 {x y} {
    drv_sq metal2 $x $y 0.40
    drv_sq metal3 $x $y 0.40
    drv_sq via2 $x $y 0.28
}

proc drv_via3 {x y} {
    drv_sq metal3 $x $y 0.42
    drv_sq metal4 $x $y 0.42
    drv_sq via3 $x $y 0.32
}

# li pin of a kit cell up to met2
proc drv_pinstack {x y} {
    drv_mcon $x $y
    drv_via1 $x $y
}

# Vertical met2 line 0.2 wide
proc drv_m2v {x y1 y2} {
    drv_box metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Horizontal met1 track 0.3 wide
proc drv_m1h {y x1 x2} {
    drv_box metal1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
}

# Draw a kit device in a scratch cell and place its definition with its origin at (x, y)
proc drv_device {top inst x y device args} {
    load drv_scratch_$inst
    box 0 0 0 0
    eval magic::gencell sky130::$device $inst $args
    set def [lindex [cellname list children drv_scratch_$inst] 0]
    load $top
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $inst
    select clear
}

proc drv_cell {top def inst x y} {
    load $top
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $inst
    select cell $inst
    upsidedown
    select clear
}

proc drv_pin {name layer x1 y1 x2 y2} {
    drv_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set ::pin(redac_driver/$name) [list $layer $x1 $y1 $x2 $y2]
}

# NMOS w=5 nf=2 centred on (xc, yc): stripes at xc-0.48 (s) xc (d) xc+0.48 (s).
# Gate contacts alternate top and bottom; a met1 frame on the left joins them.
# Ring contacts on the right on a met1 strap that runs down to VSS.
proc drv_nmos_frame {xc yc ybot} {
    drv_box metal1 [expr {$xc - 1.2}] $ybot [expr {$xc - 0.9}] [expr {$yc + 2.89}]
    drv_box metal1 [expr {$xc - 1.2}] [expr {$yc + 2.66}] [expr {$xc + 0.385}] [expr {$yc + 2.89}]
    drv_box metal1 [expr {$xc - 1.2}] [expr {$yc - 2.89}] [expr {$xc - 0.095}] [expr {$yc - 2.66}]
}

proc drv_nmos_ring {xc yc ytop ybot} {
    drv_box metal1 [expr {$xc + 0.935}] $ybot [expr {$xc + 1.165}] $ytop
    foreach dy {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
        drv_sq mcon [expr {$xc + 1.05}] [expr {$yc + $dy}] 0.17
    }
}

# PMOS w=6 nf=8 centred on (xc, yc): stripe k at xc-1.92+0.48k, even k one side, odd k the other
proc drv_pmos_frame {xc yc ybot} {
    drv_box metal1 [expr {$xc - 2.64}] $ybot [expr {$xc - 2.34}] [expr {$yc + 3.435}]
    drv_box metal1 [expr {$xc - 2.64}] [expr {$yc + 3.205}] [expr {$xc + 1.825}] [expr {$yc + 3.435}]
    drv_box metal1 [expr {$xc - 2.64}] [expr {$yc - 3.435}] [expr {$xc + 1.345}] [expr {$yc - 3.205}]
}

proc drv_pmos_ring {xc yc ytop} {
    drv_box metal1 [expr {$xc + 2.375}] [expr {$yc - 3.435}] [expr {$xc + 2.605}] $ytop
    foreach dy {-3 -2 -1 0 1 2 3} {
        drv_sq mcon [expr {$xc + 2.49}] [expr {$yc + $dy}] 0.17
    }
}

# met2 bar across a PMOS at height y, with via1 on the stripes of one parity
proc drv_pmos_bar {xc y parity x1 x2 h} {
    drv_box metal2 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
    for {set k $parity} {$k <= 8} {incr k 2} {
        drv_via1 [expr {$xc - 1.92 + 0.48 * $k}] $y
    }
}

proc draw_redac_driver {} {
    set top redac_driver
    set sc sky130_fd_sc_hd
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/$sc/mag

    # Start from an empty cell, even if one of this name was read from disk
    load $top
    box -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # Output stack centre line, device centres
    set yc 12.5
    set xn2 3.5
    set xn1 6.7
    set xp2 11.8
    set xp1 18.0
    # One-shot resistor and MIM centres
    set xr 29.5
    set yr 8.2
    set xm 45.0
    set ym 8.2

    # Devices. Each MOS carries its own guard ring (the generator's); the PMOS wells are joined.
    drv_device $top XN2 $xn2 $yc sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2
    drv_device $top XN1 $xn1 $yc sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2
    drv_device $top XP2 $xp2 $yc sky130_fd_pr__pfet_01v8_hvt w 6 l 0.15 nf 8
    drv_device $top XP1 $xp1 $yc sky130_fd_pr__pfet_01v8_hvt w 6 l 0.15 nf 8
    # 113 um as ten 11.3 um pieces in one poly snake: one pair of heads, as the schematic
    drv_device $top XRd $xr $yr sky130_fd_pr__res_high_po_0p69 l 11.3 nx 10 snake 1
    drv_device $top XCd $xm $ym sky130_fd_pr__cap_mim_m3_1 w 14 l 14

    # Kit cell row, flipped: VPWR rail on y 3.6, VGND rail on y 6.32.
    # Order follows the signal: muxes and buffers under the gates they drive, the one-shot
    # inverters at the right end next to the resistor.
    set yrow 3.6
    drv_cell $top ${sc}__mux2i_1 Xmuxn 1.8 $yrow
    drv_cell $top ${sc}__buf_2 Xbufn 5.48 $yrow
    drv_cell $top ${sc}__tapvpwrvgnd_1 Xtap 7.32 $yrow
    drv_cell $top ${sc}__mux2i_1 Xmuxp 7.78 $yrow
    drv_cell $top ${sc}__buf_4 Xbufp 11.46 $yrow
    drv_cell $top ${sc}__inv_1 Xreld 14.22 $yrow
    drv_cell $top ${sc}__inv_1 Xrelb 15.6 $yrow
    load $top

    # Pin heights in the flipped row (local y 1.19, 1.53, 1.87, 0.85)
    set y119 5.13
    set y153 4.79
    set y187 4.45
    set y085 5.47

    # Channel tracks
    set t0 0.55 ;# tdel
    set t1 1.05 ;# bit
    set t2 1.55 ;# rel
    set t3 2.05 ;# reld
    set t4 2.55 ;# ngi, pgi, relb

    # bit: mux A0 inputs
    drv_pinstack 2.03 $y119
    drv_pinstack 8.01 $y119
    drv_m1h $t1 2.03 8.01
    drv_via1 2.03 $t1
    drv_via1 8.01 $t1
    drv_m2v 2.03 0 $y119
    drv_m2v 8.01 $t1 $y119
    drv_pin bit metal2 1.87 0 2.19 1.0

    # rel: mux selects and the one-shot's first inverter
    drv_pinstack 5.245 $y085
    drv_pinstack 11.225 $y085
    drv_pinstack 16.045 $y119
    drv_m1h $t2 5.245 16.045
    foreach x {5.245 11.225 16.045} { drv_via1 $x $t2 }
    drv_m2v 5.245 0 $y085
    drv_m2v 11.225 $t2 $y085
    drv_m2v 16.045 $t2 $y119
    drv_pin rel metal2 5.085 0 5.405 1.0

    # reld: delayed release into mux_n A1
    drv_pinstack 2.95 $y153
    drv_pinstack 15.125 $y119
    drv_m1h $t3 2.95 15.125
    drv_via1 2.95 $t3
    drv_via1 15.125 $t3
    drv_m2v 2.95 $t3 $y153
    drv_m2v 15.125 $t3 $y119

    # ngi and pgi: mux outputs into the buffers
    drv_pinstack 2.49 $y187
    drv_pinstack 5.71 $y119
    drv_m1h $t4 2.49 5.71
    drv_via1 2.49 $t4
    drv_via1 5.71 $t4
    drv_m2v 2.49 $t4 $y187
    drv_m2v 5.71 $t4 $y119
    drv_pinstack 8.47 $y187
    drv_pinstack 11.695 $y119
    drv_m1h $t4 8.47 11.695
    drv_via1 8.47 $t4
    drv_via1 11.695 $t4
    drv_m2v 8.47 $t4 $y187
    drv_m2v 11.695 $t4 $y119

    # mux_p A1 tied low: met1 straight to the VGND rail
    drv_mcon 8.93 $y153
    drv_box metal1 8.815 $y153 9.045 6.32

    # Rails out to the left edge: VDDA on the VPWR rail, VSS on the VGND rail
    drv_box metal1 0 3.36 1.8 3.84
    drv_box metal1 0 6.08 1.8 6.56
    drv_pin VDDA metal1 0 3.2 1.2 4.0
    drv_pin VSS metal1 0 5.92 1.2 6.72

    # ng: buf_2 X up to the NMOS gate frames
    drv_pinstack 6.625 $y187
    drv_m2v 6.625 $y187 8.55
    drv_box metal2 2.3 8.25 6.725 8.55
    drv_nmos_frame $xn2 $yc 8.25
    drv_nmos_frame $xn1 $yc 8.25
    drv_via1 [expr {$xn2 - 1.05}] 8.4
    drv_via1 [expr {$xn1 - 1.05}] 8.4

    # pg: buf_4 X up to the PMOS gate frames
    drv_pinstack 12.99 $y085
    drv_m2v 12.99 $y085 7.6
    drv_box metal2 [expr {$xp2 - 2.64}] 7.3 [expr {$xp1 - 2.34}] 7.6
    drv_pmos_frame $xp2 $yc 7.3
    drv_pmos_frame $xp1 $yc 7.3
    drv_via1 [expr {$xp2 - 2.49}] 7.45
    drv_via1 [expr {$xp1 - 2.49}] 7.45

    # NMOS rings down to the VGND rail
    drv_nmos_ring $xn2 $yc [expr {$yc + 2.89}] 6.08
    drv_nmos_ring $xn1 $yc [expr {$yc + 2.89}] 6.08

    # N2: sources (outer stripes) to its ring strap, i.e. VSS
    set ylo [expr {$yc - 0.8}]
    set yhi [expr {$yc + 0.8}]
    drv_box metal2 [expr {$xn2 - 0.64}] [expr {$ylo - 0.25}] [expr {$xn2 + 1.21}] [expr {$ylo + 0.25}]
    drv_via1 [expr {$xn2 - 0.48}] $ylo
    drv_via1 [expr {$xn2 + 0.48}] $ylo
    drv_via1 [expr {$xn2 + 1.05}] $ylo
    # n1: N2 drain (middle) jogs down to N1 sources
    drv_box metal2 [expr {$xn2 - 0.16}] [expr {$yhi - 0.25}] 5.25 [expr {$yhi + 0.25}]
    drv_via1 $xn2 $yhi
    drv_box metal2 4.85 [expr {$ylo - 0.25}] 5.25 [expr {$yhi + 0.25}]
    drv_box metal2 4.85 [expr {$ylo - 0.25}] [expr {$xn1 + 0.64}] [expr {$ylo + 0.25}]
    drv_via1 [expr {$xn1 - 0.48}] $ylo
    drv_via1 [expr {$xn1 + 0.48}] $ylo

    # out: N1 drain and P2 drains (odd stripes) on one wide met2 plate between them, 1.5 um
    # wide straight up to the top edge; the stack is about 150 ohm and this path well under 1 ohm
    set ypo [expr {$yc + 1.0}]
    set ypl [expr {$yc - 1.0}]
    drv_via1 $xn1 $yhi
    drv_box metal2 [expr {$xn1 - 0.16}] [expr {$yhi - 0.4}] 10.0 [expr {$ypo + 0.4}]
    drv_pmos_bar $xp2 $ypo 1 9.0 [expr {$xp2 + 1.6}] 0.8
    drv_box metal2 7.9 [expr {$yhi - 0.4}] 9.4 17.6
    drv_pin out metal2 7.9 16.6 9.4 17.6

    # p1: P2 sources (even stripes) to P1 drains (odd stripes)
    drv_pmos_bar $xp2 $ypl 0 [expr {$xp2 - 2.08}] [expr {$xp1 + 1.6}] 0.5
    drv_pmos_bar $xp1 $ypl 1 [expr {$xp2 - 2.08}] [expr {$xp1 + 1.6}] 0.5

    # VDDA: P1 sources (even stripes) to its ring strap; rings up to a met1 rail along the top,
    # which comes down the right side to the row's VPWR rail
    drv_pmos_bar $xp1 $ypo 0 [expr {$xp1 - 2.08}] [expr {$xp1 + 2.65}] 0.5
    drv_via1 [expr {$xp1 + 2.49}] $ypo
    drv_pmos_ring $xp2 $yc 17.4
    drv_pmos_ring $xp1 $yc 17.4
    drv_box metal1 9.7 16.6 21.8 17.4
    drv_box metal1 21.0 3.36 21.8 17.4
    drv_box metal1 16.9 3.36 21.8 3.84
    # one n-well for both PMOS
    drv_box nwell [expr {$xp2 + 2.7}] [expr {$yc - 4.095}] [expr {$xp1 - 2.7}] [expr {$yc + 4.095}]

    # relb: inverter output to the resistor's left head
    set hy [expr {$yr - 5.91}]
    set hl [expr {$xr - 5.265}]
    set hr [expr {$xr + 5.265}]
    drv_pinstack 16.505 $y119
    drv_via1 16.505 $t4
    drv_m2v 16.505 $t4 $y119
    drv_m1h $t4 16.505 $hl
    foreach dy {-0.6 0 0.6} { drv_mcon $hl [expr {$hy + $dy}] }
    drv_box metal1 [expr {$hl - 0.145}] [expr {$hy - 0.745}] [expr {$hl + 0.145}] [expr {$hy + 0.745}]
    drv_box metal1 [expr {$hl - 0.145}] $t4 [expr {$hl + 0.145}] $hy

    # tdel: right head, MIM top plate (met4) and the second inverter's input
    drv_pinstack 14.665 $y119
    drv_via1 14.665 $t0
    drv_m2v 14.665 $t0 $y119
    drv_m1h $t0 14.665 35.5
    foreach dy {-0.6 0 0.6} { drv_mcon $hr [expr {$hy + $dy}] }
    drv_box metal1 [expr {$hr - 0.145}] $t0 [expr {$hr + 0.145}] [expr {$hy + 0.745}]
    # via stack 1.34 um clear of the MIM's capm (capm.11); met3 0.5 um square for its area
    drv_via1 35.5 $t0
    drv_via2 35.5 $t0
    drv_sq metal3 35.5 $t0 0.5
    drv_via3 35.5 $t0
    drv_box metal4 35.29 0.34 35.71 4.0
    drv_box metal4 35.29 3.0 [expr {$xm - 7.4}] 4.0

    # VSS: resistor ring and MIM bottom plate (met3) on a met2 strip from the VGND rail
    set yv 6.32
    drv_via1 16.9 $yv
    drv_box metal2 16.74 [expr {$yv - 0.3}] 37.2 [expr {$yv + 0.3}]
    set xg [expr {$xr - 6.175}]
    drv_box metal1 [expr {$xg - 0.145}] [expr {$yv - 1.0}] [expr {$xg + 0.145}] [expr {$yv + 1.0}]
    foreach dy {-0.8 -0.4 0 0.4 0.8} { drv_sq mcon $xg [expr {$yv + $dy}] 0.17 }
    drv_via1 $xg $yv
    drv_box metal3 36.6 [expr {$yv - 0.5}] [expr {$xm - 7.8}] [expr {$yv + 0.5}]
    drv_via2 36.85 $yv

    save $top
}
