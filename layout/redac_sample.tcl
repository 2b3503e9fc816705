# redac_sample: T-switch sample-and-hold (cells/redac_sample.spice)
#
# Six columns, each an NMOS (lower row) over a PMOS (upper row) sharing its two stripe nets:
#   C1 samp inverter, C2 second inverter, C3 inner gate (mid | hold), C4 dummies (hold),
#   C5 outer gate (in | mid), C6 middle-node drive (vout | mid)
# The hold capacitor sits above. Its vertical centre line runs between C3 and C4: the inner
# gate and its dummies are mirror images about it (the gate's hold stripe and the dummies'
# inner stripe at equal distance), and one hold line on that centre line goes up to the plate.
# Source and drain nets run on met2 tracks in the channel between the rows; gate buses sb and
# sd run on met2 below the NMOS row and above the PMOS row. All sizes in um.

proc smp_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc smp_sq {layer x y s} {
    set h [expr {$s / 2.0}]
    smp_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc smp_via1 {x y} {
    smp_sq metal1 $x $y 0.32
    smp_sq metal2 $x $y 0.32
    smp_sq via1 $x $y 0.26
}

proc smp_via2 {x y} {
    smp_sq metal2 $x $y 0.40
    smp_sq metal3 $x $y 0.50
    smp_sq via2 $x $y 0.28
}

proc smp_via3 {x y} {
    smp_sq metal3 $x $y 0.50
    smp_sq metal4 $x $y 0.42
    smp_sq via3 $x $y 0.32
}

# Vertical met1 0.23 wide, horizontal met2 0.3 wide
proc smp_m1v {x y1 y2} {
    smp_box metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc smp_m2h {y x1 x2} {
    smp_box metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
}

proc smp_device {top inst x y device args} {
    load smp_scratch_$inst
    box 0 0 0 0
    eval magic::gencell sky130::$device $inst $args
    set def [lindex [cellname list children smp_scratch_$inst] 0]
    load $top
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $inst
    select clear
}

proc smp_pin {name layer x1 y1 x2 y2} {
    smp_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set ::pin(redac_sample/$name) [list $layer $x1 $y1 $x2 $y2]
}

proc draw_redac_sample {} {
    set top redac_sample
    load $top
    box -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    set yn 3.9 ;# NMOS row
    set yp 9.3 ;# PMOS row
    set xc 14.0 ;# capacitor centre line
    set c1 6.4
    set c2 9.4
    set c3 [expr {$xc - 1.6}]
    set c4 [expr {$xc + 1.6}]
    set c5 18.6
    set c6 21.6
    set ym 27.2
    set xr [expr {$xc + 12.13}] ;# right edge

    # name column nmos w pmos w l; the NMOS has its gate contact below, the PMOS above
    set cols [list \
        Xi1 $c1 sky130_fd_pr__nfet_01v8 0.42 sky130_fd_pr__pfet_01v8 1 0.15 \
        Xi2 $c2 sky130_fd_pr__nfet_01v8 0.42 sky130_fd_pr__pfet_01v8 1 0.15 \
        Xh $c3 sky130_fd_pr__nfet_01v8_lvt 0.84 sky130_fd_pr__pfet_01v8_lvt 0.84 0.35 \
        Xd $c4 sky130_fd_pr__nfet_01v8_lvt 0.42 sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 \
        Xo $c5 sky130_fd_pr__nfet_01v8_lvt 0.84 sky130_fd_pr__pfet_01v8_lvt 0.84 0.35 \
        Xm $c6 sky130_fd_pr__nfet_01v8_lvt 0.42 sky130_fd_pr__pfet_01v8_lvt 0.42 0.35]
    foreach {nm x nd nw pd pw pl} $cols {
        smp_device $top ${nm}n $x $yn $nd w $nw l 0.15 nf 1 topc 0
        smp_device $top ${nm}p $x $yp $pd w $pw l $pl nf 1 botc 0
    }
    # 22.4 um square, 1 pF, hold on the top plate
    smp_device $top Xch $xc $ym sky130_fd_pr__cap_mim_m3_1 w 22.4 l 22.4
    load $top

    # Generator geometry (relative to the device centre) for each column:
    # NMOS stripe x, stripe top, gate pad bottom; PMOS stripe x, stripe bottom, gate pad top,
    # ring strap x offset
    array set nsx {Xi1 0.22 Xi2 0.22 Xh 0.22 Xd 0.22 Xo 0.22 Xm 0.22}
    array set psx {Xi1 0.22 Xi2 0.22 Xh 0.32 Xd 0.32 Xo 0.32 Xm 0.32}
    array set ntop {Xi1 0.365 Xi2 0.365 Xh 0.575 Xd 0.365 Xo 0.575 Xm 0.365}
    array set ngp {Xi1 -0.445 Xi2 -0.445 Xh -0.655 Xd -0.445 Xo -0.655 Xm -0.445}
    array set pbot {Xi1 -0.68 Xi2 -0.68 Xh -0.6 Xd -0.39 Xo -0.6 Xm -0.39}
    array set pgp {Xi1 0.755 Xi2 0.755 Xh 0.675 Xd 0.465 Xo 0.675 Xm 0.465}
    array set nrs {Xi1 0.79 Xi2 0.79 Xh 0.79 Xd 0.79 Xo 0.79 Xm 0.79}
    array set prs {Xi1 0.79 Xi2 0.79 Xh 0.89 Xd 0.89 Xo 0.89 Xm 0.89}
    array set colx [list Xi1 $c1 Xi2 $c2 Xh $c3 Xd $c4 Xo $c5 Xm $c6]

    # Rails: VSS at the bottom, VDDA above the PMOS gate buses, both out to the left edge
    smp_box metal1 0 0.3 $xr 1.0
    smp_box metal1 0 12.8 $xr 13.6
    smp_pin VSS metal1 0 0.3 1.2 1.0
    smp_pin VDDA metal1 0 12.8 1.2 13.6

    # Rings: a met1 strap on each ring's left side, NMOS down to VSS, PMOS up to VDDA
    foreach nm {Xi1 Xi2 Xh Xd Xo Xm} {
        set x $colx($nm)
        set xs [expr {$x - $nrs($nm)}]
        smp_m1v $xs 0.65 [expr {$yn + 0.46}]
        foreach dy {-0.3 0.3} { smp_sq mcon $xs [expr {$yn + $dy}] 0.17 }
        set xs [expr {$x - $prs($nm)}]
        smp_m1v $xs [expr {$yp - 0.46}] 13.2
        foreach dy {-0.3 0.3} { smp_sq mcon $xs [expr {$yp + $dy}] 0.17 }
    }
    # one n-well for the PMOS row
    smp_box nwell [expr {$c1 - 1.055}] [expr {$yp - 1.42}] [expr {$c6 + 1.155}] [expr {$yp + 1.42}]

    # Inverters: sources on the left stripe, bridged to the ring strap; drains joined straight
    # across the channel on the right stripe
    foreach nm {Xi1 Xi2} {
        set x $colx($nm)
        smp_box metal1 [expr {$x - 0.905}] [expr {$yn + 0.05}] [expr {$x - 0.105}] [expr {$yn + 0.3}]
        smp_box metal1 [expr {$x - 0.905}] [expr {$yp - 0.3}] [expr {$x - 0.105}] [expr {$yp - 0.05}]
        smp_m1v [expr {$x + 0.22}] [expr {$yn + 0.365}] [expr {$yp - 0.68}]
    }

    # Channel tracks
    set tmid 5.6
    set thold 6.1
    set tin 6.6
    set tvout 7.1
    # Gate buses
    set bsb 1.5
    set bsd 2.0
    set tsb 11.3
    set tsd 11.8

    # sb: inverter 1 output, through a connector between C1 and C2 to both sb buses
    set xsb 7.9
    smp_via1 [expr {$c1 + 0.22}] $tmid
    smp_m2h $tmid [expr {$c1 + 0.22}] $xsb
    smp_via1 $xsb $tmid
    smp_m1v $xsb $bsb $tsb
    smp_via1 $xsb $bsb
    smp_via1 $xsb $tsb
    smp_m2h $bsb $xsb $c6
    smp_m2h $tsb $xsb $c5
    # sd: inverter 2 output, connector between C2 and C3
    set xsd 10.9
    smp_via1 [expr {$c2 + 0.22}] $tmid
    smp_m2h $tmid [expr {$c2 + 0.22}] $xsd
    smp_via1 $xsd $tmid
    smp_m1v $xsd $bsd $tsd
    smp_via1 $xsd $bsd
    smp_via1 $xsd $tsd
    smp_m2h $bsd $xsd $c5
    smp_m2h $tsd $xsd $c6

    # Gates: NMOS net, PMOS net per column (the dummies take the opposite phase of the inner gate)
    array set ng [list Xi2 $bsb Xh $bsd Xd $bsb Xo $bsd Xm $bsb]
    array set pg [list Xi2 $tsb Xh $tsb Xd $tsd Xo $tsb Xm $tsd]
    foreach nm {Xi2 Xh Xd Xo Xm} {
        set x $colx($nm)
        smp_m1v $x $ng($nm) [expr {$yn + $ngp($nm)}]
        smp_via1 $x $ng($nm)
        smp_m1v $x [expr {$yp + $pgp($nm)}] $pg($nm)
        smp_via1 $x $pg($nm)
    }

    # samp: bottom edge, up the left of C1 to both its gates
    set xsa 4.6
    smp_box metal2 [expr {$xsa - 0.16}] 0 [expr {$xsa + 0.16}] [expr {$tsb + 0.15}]
    smp_pin samp metal2 [expr {$xsa - 0.16}] 0 [expr {$xsa + 0.16}] 1.0
    smp_m2h $bsd $xsa $c1
    smp_via1 $c1 $bsd
    smp_m1v $c1 $bsd [expr {$yn + $ngp(Xi1)}]
    smp_m2h $tsb $xsa $c1
    smp_via1 $c1 $tsb
    smp_m1v $c1 [expr {$yp + $pgp(Xi1)}] $tsb

    # Source and drain stripes down/up to their channel track: name left-net right-net
    foreach {nm tl tr} [list Xh $tmid $thold Xd $thold $thold Xo $tin $tmid Xm $tvout $tmid] {
        set x $colx($nm)
        foreach side {-1 1} t [list $tl $tr] {
            set xn [expr {$x + $side * $nsx($nm)}]
            set xp [expr {$x + $side * $psx($nm)}]
            # the two stripes overlap at the track; one via on the PMOS stripe's line
            smp_m1v $xn [expr {$yn + $ntop($nm)}] [expr {$t + 0.16}]
            smp_m1v $xp [expr {$yp + $pbot($nm)}] [expr {$t - 0.16}]
            smp_via1 $xp $t
        }
    }
    smp_m2h $tmid [expr {$c3 - 0.32}] [expr {$c6 + 0.32}]
    smp_m2h $thold [expr {$c3 + 0.32}] [expr {$c4 + 0.32}]
    smp_m2h $tin [expr {$c5 - 0.32}] [expr {$xr - 0.16}]
    smp_m2h $tvout [expr {$c6 - 0.32}] [expr {$xr - 0.16}]
    smp_pin in metal2 [expr {$xr - 1.0}] [expr {$tin - 0.16}] $xr [expr {$tin + 0.16}]
    smp_pin vout metal2 [expr {$xr - 1.0}] [expr {$tvout - 0.16}] $xr [expr {$tvout + 0.16}]

    # hold: one line on the centre line from the hold track to the plate and the top edge;
    # the via stack is 1.34 um below the capm edge (capm.11)
    smp_via1 $xc $thold
    smp_m1v $xc $thold 12.3
    smp_via1 $xc 12.3
    set ytop [expr {$ym + 11.8}]
    smp_box metal2 [expr {$xc - 0.3}] 12.3 [expr {$xc + 0.3}] $ytop
    smp_via2 $xc 14.3
    smp_via3 $xc 14.3
    smp_box metal4 [expr {$xc - 0.21}] 14.09 [expr {$xc + 0.21}] [expr {$ym - 10.9}]
    smp_pin hold metal2 [expr {$xc - 0.3}] [expr {$ytop - 1.0}] [expr {$xc + 0.3}] $ytop

    # VSS to the bottom plate (met3) up the left edge on met2
    set yb 20.0
    smp_via1 0.8 0.65
    smp_box metal2 0.6 0.5 1.0 $yb
    smp_via2 0.8 $yb
    smp_box metal3 0.55 [expr {$yb - 0.3}] [expr {$xc - 12.0}] [expr {$yb + 0.3}]

    save $top
}
