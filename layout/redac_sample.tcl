# redac_sample: T-switch sample-and-hold with its phase generator (cells/redac_sample.spice)
#
# Bottom to top:
#   y 0.4 to 3.6   row A of kit cells, the phase generator's main chain, flipped so that VPWR is at
#                  the bottom and VGND at the top
#   y 3.4 to 6.1   row B at the left end, the three cells that make the outer gates' phase (go,
#                  gop), unflipped on row A's VGND rail
#   y 4 to 20.9    the switch: five columns, each an NMOS (lower row) under a PMOS (upper row)
#                  sharing its two stripe nets: inner gate (mid | hold), dummies (hold),
#                  outer gate (in | mid), outer dummies (mid), middle-node drive (vout | mid)
#   above          the hold capacitor
# The capacitor's vertical centre line runs between the inner gate and the dummies: the inner gate and its dummies
# are mirror images about it (the gate's hold stripe and the dummies' inner stripe at equal
# distance), and one hold line on that centre line goes up to the plate.
# Source and drain nets run on met2 tracks in the channel between the rows; the gate buses run
# on met2 below the NMOS row and above the PMOS row, fed from the kit cells by met2 risers and
# met1 connectors left of the inner gate. The generator's long nets run on met3 over row A. All sizes in um.

proc smp_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc smp_sq {layer x y s} {
    set h [expr {$s / 2.0}]
    smp_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# li to met1
proc smp_mcon {x y} {
    smp_sq metal1 $x $y 0.29
    smp_sq mcon $x $y 0.17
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

# Horizontal met1 0.29 wide, to run between the kit cells' pin pads
proc smp_m1h {y x1 x2} {
    smp_box metal1 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.145}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.145}]
}

# Vertical met2 0.2 wide, horizontal met3 0.3 wide
proc smp_m2v {x y1 y2} {
    smp_box metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc smp_m3h {y x1 x2} {
    smp_box metal3 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.15}]
}

# li pin of a kit cell up to met2
proc smp_pinstack {x y} {
    smp_mcon $x $y
    smp_via1 $x $y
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

# a kit cell with its lower-left corner at (x, y), flipped upside down in row A
proc smp_cell {top def inst x y {flip 1}} {
    load $top
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $inst
    if {$flip} {
        select cell $inst
        upsidedown
    }
    select clear
}

# a kit cell's pin at dx from the cell's left edge and local height h: in the flipped row A, and
# in row B
proc smp_kpin {inst dx h} {
    return [list [expr {$::smp_at($inst) + $dx}] [expr {$::smp_row + 2.72 - $h}]]
}

proc smp_bpin {inst dx h} {
    return [list [expr {$::smp_at($inst) + $dx}] [expr {$::smp_rowb + $h}]]
}

proc smp_pin {name layer x1 y1 x2 y2} {
    smp_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set ::pin(redac_sample/$name) [list $layer $x1 $y1 $x2 $y2]
}

proc draw_redac_sample {} {
    set top redac_sample
    set sc sky130_fd_sc_hd
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/$sc/mag
    load $top
    box -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    set yrow 0.65 ;# row A, VPWR rail
    set ::smp_row $yrow
    set yg 3.37 ;# VGND rail of both rows
    set ::smp_rowb $yg
    set yb2 6.09 ;# row B, VPWR rail
    set yn 10.2 ;# NMOS row
    set yp 15.6 ;# PMOS row
    set xc 14.0 ;# capacitor centre line
    set ym 34.5
    set xr 27.5 ;# right edge

    # name column nmos w pmos w l; the NMOS has its gate contact below, the PMOS above.
    # The L = 1 rings are wide: Xdo stands 3.35 right of Xo and Xm 3.05 right of Xdo, which keeps
    # the n-implants of the PMOS rings 0.38 apart (nsdm.1)
    set cols [list \
        Xh [expr {$xc - 1.6}] sky130_fd_pr__nfet_01v8_lvt 0.84 sky130_fd_pr__pfet_01v8_lvt 0.84 0.35 \
        Xd [expr {$xc + 1.6}] sky130_fd_pr__nfet_01v8_lvt 0.5 sky130_fd_pr__pfet_01v8_lvt 0.5 0.35 \
        Xo 18.9 sky130_fd_pr__nfet_01v8_lvt 0.84 sky130_fd_pr__pfet_01v8_lvt 0.84 1 \
        Xdo 22.25 sky130_fd_pr__nfet_01v8_lvt 0.42 sky130_fd_pr__pfet_01v8_lvt 0.42 1 \
        Xm 25.3 sky130_fd_pr__nfet_01v8_lvt 0.42 sky130_fd_pr__pfet_01v8_lvt 0.42 0.35]
    set names {}
    foreach {nm x nd nw pd pw pl} $cols {
        smp_device $top ${nm}n $x $yn $nd w $nw l 0.15 nf 1 topc 0
        smp_device $top ${nm}p $x $yp $pd w $pw l $pl nf 1 botc 0
        lappend names $nm
        set colx($nm) $x

        # Device geometry as the generator draws it, relative to the device centre: stripes at
        # l/2 + 0.145 either side, the ring's strap at l/2 + 0.715 left; NMOS stripe top and gate
        # pad bottom, PMOS stripe bottom and gate pad top
        set nsx($nm) [expr {0.15 / 2.0 + 0.145}]
        set nrs($nm) [expr {0.15 / 2.0 + 0.715}]
        set psx($nm) [expr {$pl / 2.0 + 0.145}]
        set prs($nm) [expr {$pl / 2.0 + 0.715}]
        set ntop($nm) [expr {$nw / 2.0 + 0.155}]
        set ngp($nm) [expr {-($nw / 2.0 + 0.235)}]
        set pbot($nm) [expr {-($pw / 2.0 + 0.18)}]
        set pgp($nm) [expr {$pw / 2.0 + 0.255}]
    }
    set xfirst $colx(Xh)
    set xlast $colx(Xm)
    # 22.4 um square, 1 pF, hold on the top plate
    smp_device $top Xch $xc $ym sky130_fd_pr__cap_mim_m3_1 w 22.4 l 22.4

    # PHASE GENERATOR
    # row A in signal order, with a tap cell at each end and one in the middle; row B, unflipped,
    # from the left end with its own tap
    set width {tapvpwrvgnd_1 0.46 and2_1 2.3 or2_1 2.3 inv_1 1.38 nor2_1 1.38 dlygate4sd3_1 3.68}
    set x 2.3
    foreach {def inst} [list tapvpwrvgnd_1 Xtap1 and2_1 Xand inv_1 Xinvg inv_1 Xinvx \
            dlygate4sd3_1 Xdlyx1 dlygate4sd3_1 Xdlyx2 tapvpwrvgnd_1 Xtap2 nor2_1 Xnor inv_1 Xinvm \
            dlygate4sd3_1 Xdlym1 dlygate4sd3_1 Xdlym2 tapvpwrvgnd_1 Xtap3] {
        set ::smp_at($inst) $x
        smp_cell $top ${sc}__$def $inst $x $yrow
        set x [expr {$x + [dict get $width $def]}]
    }
    set xenda $x
    set x 2.3
    foreach {def inst} [list tapvpwrvgnd_1 Xtap4 dlygate4sd3_1 Xdlyo or2_1 Xoro inv_1 Xinvo] {
        set ::smp_at($inst) $x
        smp_cell $top ${sc}__$def $inst $x $yg 0
        set x [expr {$x + [dict get $width $def]}]
    }
    set xendb $x
    load $top

    # Rails: VDDA under row A, over row B and above the PMOS gate buses, VSS on the rows' shared
    # VGND rail; VSS and VDDA pins on the left edge, and a met2 riser up the left joins the VDDA rails
    set yv 20.5
    smp_box metal1 1.45 [expr {$yrow - 0.3}] $xenda [expr {$yrow + 0.3}]
    smp_box metal1 0 [expr {$yg - 0.24}] $xenda [expr {$yg + 0.28}]
    smp_box metal1 1.45 [expr {$yb2 - 0.3}] $xendb [expr {$yb2 + 0.3}]
    smp_box metal1 0 [expr {$yv - 0.4}] $xr [expr {$yv + 0.4}]
    smp_pin VSS metal1 0 [expr {$yg - 0.24}] 1.2 [expr {$yg + 0.28}]
    smp_pin VDDA metal1 0 [expr {$yv - 0.4}] 1.2 [expr {$yv + 0.4}]
    set xv 1.7
    smp_via1 $xv $yrow
    smp_via1 $xv $yb2
    smp_box metal2 [expr {$xv - 0.2}] $yrow [expr {$xv + 0.2}] $yv
    smp_via1 $xv $yv

    # Rings: a met1 strap on each ring's left side, NMOS down to VSS, PMOS up to VDDA
    foreach nm $names {
        set x $colx($nm)
        set xs [expr {$x - $nrs($nm)}]
        smp_m1v $xs $yg [expr {$yn + 0.46}]
        foreach dy {-0.3 0.3} { smp_sq mcon $xs [expr {$yn + $dy}] 0.17 }
        set xs [expr {$x - $prs($nm)}]
        smp_m1v $xs [expr {$yp - 0.46}] $yv
        foreach dy {-0.3 0.3} { smp_sq mcon $xs [expr {$yp + $dy}] 0.17 }
    }
    # one n-well for the PMOS row
    smp_box nwell [expr {$xfirst - 1.155}] [expr {$yp - 1.42}] [expr {$xlast + 1.155}] [expr {$yp + 1.42}]

    # Channel tracks
    set tmid [expr {$yn + 1.7}]
    set thold [expr {$yn + 2.2}]
    set tin [expr {$yn + 2.7}]
    set tvout [expr {$yn + 3.2}]
    # Gate buses below the NMOS row (gop, go, gp and gn over row B) and above the PMOS row
    set bmn 4.2
    set bgop 6.8
    set bgo 7.3
    set bgp 7.8
    set bgn 8.3
    set tgp [expr {$yp + 2.0}] ;# and mp, further right
    set tgn [expr {$yp + 2.5}]
    set tgop [expr {$yp + 3.0}]
    set tgo [expr {$yp + 3.5}]

    # Kit cell pins: the points on their li where the contacts go
    set and_a [smp_kpin Xand 0.23 1.45]
    set and_b [smp_kpin Xand 1.165 1.2]
    set and_x [smp_kpin Xand 2.09 1.2]
    foreach inst {Xinvg Xinvx Xinvm} {
        set inv_a($inst) [smp_kpin $inst 0.485 1.195]
        set inv_hi($inst) [smp_kpin $inst 0.885 1.9]
        set inv_lo($inst) [smp_kpin $inst 0.885 0.57]
    }
    foreach inst {Xdlyx1 Xdlyx2 Xdlym1 Xdlym2} {
        set dly_a($inst) [smp_kpin $inst 0.43 1.335]
        set dly_hi($inst) [smp_kpin $inst 3.4 2.0]
        set dly_lo($inst) [smp_kpin $inst 3.455 1.16]
    }
    set nor_a [smp_kpin Xnor 1.12 1.2]
    set nor_b [smp_kpin Xnor 0.26 1.2]
    set nor_y [smp_kpin Xnor 0.26 2.06]
    set dlyo_a [smp_bpin Xdlyo 0.43 1.5]
    set dlyo_x [smp_bpin Xdlyo 3.4 0.93]
    set or_b [smp_bpin Xoro 0.23 0.93]
    set or_a [smp_bpin Xoro 1.15 1.15]
    set or_x [smp_bpin Xoro 2.09 1.2]
    set invo_a [smp_bpin Xinvo 0.485 1.195]
    set invo_y [smp_bpin Xinvo 0.885 1.9]
    # met3 tracks over row A
    set msamp 0.45
    set mmpd 1.3
    set mmp 2.25

    # samp: the pin at the bottom edge under the AND gate's A, and on met3 to the NOR's A
    lassign $and_a xa ya
    smp_pinstack $xa $ya
    smp_box metal2 [expr {$xa - 0.16}] 0 [expr {$xa + 0.16}] $ya
    smp_pin samp metal2 [expr {$xa - 0.16}] 0 [expr {$xa + 0.16}] 1.0
    smp_via2 $xa $msamp
    lassign $nor_a xb yb
    smp_pinstack $xb $yb
    smp_m2v $xb $msamp $yb
    smp_via2 $xb $msamp
    smp_m3h $msamp $xa $xb

    # gn: AND output into the gp inverter and up to its bus; on the way, met1 across row B into
    # the delay cell and the OR gate
    lassign $and_x xgn ya
    lassign $inv_a(Xinvg) xb yb
    smp_pinstack $xgn $ya
    smp_mcon $xb $yb
    smp_m1h $ya $xgn $xb
    smp_m2v $xgn $ya $bgn
    lassign $dlyo_a xa ya
    lassign $or_a xb yb
    smp_mcon $xa $ya
    smp_via1 $xgn $ya
    smp_m1h $ya $xa $xb
    smp_mcon $xb $yb
    smp_box metal1 [expr {$xb - 0.145}] $yb [expr {$xb + 0.145}] $ya

    # gp: inverter output up to its bus
    lassign $inv_lo(Xinvg) xa ya
    smp_pinstack $xa $ya
    smp_m2v $xa $ya $bgp

    # gnd1: delay output into the OR gate, under gn
    lassign $dlyo_x xa ya
    lassign $or_b xb yb
    smp_mcon $xa $ya
    smp_mcon $xb $yb
    smp_m1h $ya $xa $xb

    # go: OR output into the gop inverter, and up to its bus
    lassign $or_x xa ya
    lassign $invo_a xb yb
    smp_pinstack $xa $ya
    smp_mcon $xb $yb
    smp_m1h $ya $xa $xb
    smp_m2v $xa $ya $bgo

    # gop: inverter output up to its bus, and down on met2 into row A's x inverter
    lassign $invo_y xa ya
    lassign $inv_a(Xinvx) xb yb
    set ydown [lindex $inv_lo(Xinvg) 1]
    smp_pinstack $xa $ya
    smp_pinstack $xb $yb
    smp_m2v $xa $ydown $bgop
    smp_m2h $ydown $xb $xa
    smp_m2v $xb $yb $ydown

    # x, xd1: met1 into the next cell's A
    foreach {from to} {Xinvx Xdlyx1 Xdlyx1 Xdlyx2} {
        lassign [expr {$from eq "Xinvx" ? $inv_hi($from) : $dly_hi($from)}] xa ya
        lassign $dly_a($to) xb yb
        smp_mcon $xa $ya
        smp_mcon $xb $yb
        smp_m1h $ya $xa $xb
        smp_m1v $xb $ya $yb
    }

    # xd: delay output into the NOR's B
    lassign $dly_lo(Xdlyx2) xa ya
    lassign $nor_b xb yb
    smp_mcon $xa $ya
    smp_mcon $xb $yb
    smp_m1h $ya $xa $xb

    # mn: NOR output into the mp inverter, and up to its bus
    lassign $nor_y xa ya
    lassign $inv_a(Xinvm) xb yb
    smp_pinstack $xa $ya
    smp_mcon $xb $yb
    smp_m1h $ya $xa $xb
    smp_m1v $xb $ya $yb
    smp_m2v $xa $ya $bmn

    # mp: inverter output into the first delay cell, and on met3 to a riser right of the drive
    set xmp 26.9
    lassign $inv_lo(Xinvm) xa ya
    lassign $dly_a(Xdlym1) xb yb
    smp_pinstack $xa $ya
    smp_mcon $xb $yb
    smp_m1h $ya $xa $xb
    smp_m1v $xb $ya $yb
    smp_m2v $xa $mmp $ya
    smp_via2 $xa $mmp
    smp_m3h $mmp $xa $xmp
    smp_via2 $xmp $mmp
    smp_m2v $xmp $mmp $bmn
    smp_via1 $xmp $bmn
    smp_m1v $xmp $bmn $tgp
    smp_via1 $xmp $tgp
    smp_m2h $tgp $xlast $xmp

    # mpd1: met1 into the second delay cell
    lassign $dly_hi(Xdlym1) xa ya
    lassign $dly_a(Xdlym2) xb yb
    smp_mcon $xa $ya
    smp_mcon $xb $yb
    smp_m1h $ya $xa $xb
    smp_m1v $xb $ya $yb

    # mpd: back along the row on met3 into the AND's B
    lassign $dly_lo(Xdlym2) xa ya
    lassign $and_b xb yb
    smp_pinstack $xa $ya
    smp_pinstack $xb $yb
    smp_m2v $xa $mmpd $ya
    smp_m2v $xb $mmpd $yb
    smp_via2 $xa $mmpd
    smp_via2 $xb $mmpd
    smp_m3h $mmpd $xa $xb

    # Gate buses: each from its riser to its NMOS gate; gn, gp, go and gop reach the upper buses
    # through met1 connectors left of the inner gate
    smp_m2h $bgn [lindex $and_x 0] $colx(Xh)
    smp_m2h $bgp [lindex $inv_lo(Xinvg) 0] $colx(Xd)
    smp_m2h $bgo [lindex $or_x 0] $colx(Xo)
    smp_m2h $bgop [lindex $invo_y 0] $colx(Xdo)
    smp_m2h $bmn [lindex $nor_y 0] $colx(Xm)
    foreach {x lower upper last} [list 9.0 $bgn $tgn Xd 9.5 $bgp $tgp Xh \
            10.0 $bgo $tgo Xdo 10.5 $bgop $tgop Xo] {
        smp_via1 $x $lower
        smp_m1v $x $lower $upper
        smp_via1 $x $upper
        smp_m2h $upper $x $colx($last)
    }

    # Gates: NMOS net, PMOS net per column (each dummy takes the opposite phase of its gate)
    array set ng [list Xh $bgn Xd $bgp Xo $bgo Xdo $bgop Xm $bmn]
    array set pg [list Xh $tgp Xd $tgn Xo $tgop Xdo $tgo Xm $tgp]
    foreach nm $names {
        set x $colx($nm)
        smp_m1v $x $ng($nm) [expr {$yn + $ngp($nm)}]
        smp_via1 $x $ng($nm)
        smp_m1v $x [expr {$yp + $pgp($nm)}] $pg($nm)
        smp_via1 $x $pg($nm)
    }

    # Source and drain stripes down/up to their channel track: name left-net right-net
    foreach {nm tl tr} [list Xh $tmid $thold Xd $thold $thold Xo $tin $tmid Xdo $tmid $tmid \
            Xm $tvout $tmid] {
        set x $colx($nm)
        foreach side {-1 1} t [list $tl $tr] {
            set xn [expr {$x + $side * $nsx($nm)}]
            set xp [expr {$x + $side * $psx($nm)}]
            # the two stripes meet at the track (a met1 jog where the PMOS is wider); one via
            # on the PMOS stripe's line
            smp_m1v $xn [expr {$yn + $ntop($nm)}] [expr {$t + 0.16}]
            smp_m1v $xp [expr {$yp + $pbot($nm)}] [expr {$t - 0.16}]
            smp_box metal1 [expr {min($xn, $xp) - 0.115}] [expr {$t - 0.16}] [expr {max($xn, $xp) + 0.115}] [expr {$t + 0.16}]
            smp_via1 $xp $t
        }
    }
    smp_m2h $tmid [expr {$xfirst - $psx(Xh)}] [expr {$xlast + $psx(Xm)}]
    smp_m2h $thold [expr {$colx(Xh) + $psx(Xh)}] [expr {$colx(Xd) + $psx(Xd)}]
    smp_m2h $tin [expr {$colx(Xo) - $psx(Xo)}] [expr {$xr - 0.16}]
    smp_m2h $tvout [expr {$colx(Xm) - $psx(Xm)}] [expr {$xr - 0.16}]
    smp_pin in metal2 [expr {$xr - 1.0}] [expr {$tin - 0.16}] $xr [expr {$tin + 0.16}]
    smp_pin vout metal2 [expr {$xr - 1.0}] [expr {$tvout - 0.16}] $xr [expr {$tvout + 0.16}]

    # hold: one line on the centre line from the hold track to the plate and the top edge;
    # the via stack is 1.34 um below the capm edge (capm.11)
    set yh [expr {$tgo + 0.5}]
    smp_via1 $xc $thold
    smp_m1v $xc $thold $yh
    smp_via1 $xc $yh
    set ytop [expr {$ym + 11.8}]
    smp_box metal2 [expr {$xc - 0.3}] $yh [expr {$xc + 0.3}] $ytop
    set ys [expr {$ym - 12.9}]
    smp_via2 $xc $ys
    smp_via3 $xc $ys
    smp_box metal4 [expr {$xc - 0.21}] [expr {$ys - 0.21}] [expr {$xc + 0.21}] [expr {$ym - 10.9}]
    smp_pin hold metal2 [expr {$xc - 0.3}] [expr {$ytop - 1.0}] [expr {$xc + 0.3}] $ytop

    # VSS to the bottom plate (met3) up the left edge on met2
    set yb [expr {$ym - 7.2}]
    smp_via1 0.8 $yg
    smp_box metal2 0.6 $yg 1.0 $yb
    smp_via2 0.8 $yb
    smp_box metal3 0.55 [expr {$yb - 0.3}] [expr {$xc - 12.0}] [expr {$yb + 0.3}]

    save $top
}
