# granite-relax core: driver, RC network, trim bank and sampling switch, drawn in Magic.
# Run from the build folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   ../../layout/redac_core.tcl
# Writes redac_core.gds and prints "core written" and the core's size.
#
# Floorplan (um, lower left at 0 0):
#   - supply buses on met3 along the bottom (VSS, then VDDA above it);
#   - one row of blocks above them, each with its control pins on met2 along its lower edge, which run
#     straight down to the core's lower edge: driver, sampling switch, trim bank, left to right;
#   - the RC network stands over the driver, its head above the driver's output;
#   - the node leaves the RC network on met4, climbs clear of the sampling switch and lands on the
#     bank's top-plate bus; a met3 VSS strip under that run shields it from the output lines that
#     cross it on met2. The bit, rel and samp lines stay on met2 at the bottom, far from the node.

set here [file dirname [file normalize [info script]]]
foreach block {redac_driver redac_rc redac_trim redac_sample} {
    source [file join $here $block.tcl]
}

# Each block draws itself with its lower-left corner at 0 0 and records its pins in ::pin.
if {[catch {
    draw_redac_driver
    draw_redac_rc
    draw_redac_trim
    draw_redac_sample
} error]} {
    puts "error: a block failed to draw: $error"
    exit 1
}

units microns
snap internal

proc core_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# block size: width height
proc core_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# a pin of a placed block in core coordinates: x1 y1 x2 y2
proc core_pin {cell port} {
    lassign $::pin($cell/$port) layer x1 y1 x2 y2
    lassign $::at($cell) dx dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc core_place {cell x y} {
    set ::at($cell) [list $x $y]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    select clear
}

# one via of each layer pair at a point; sizes as Magic draws them (cut plus its surround)
proc core_via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    core_rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc core_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

foreach cell {redac_driver redac_rc redac_trim redac_sample} {
    set size($cell) [core_size $cell]
}
lassign $size(redac_driver) driver_w driver_h
lassign $size(redac_rc) rc_w rc_h
lassign $size(redac_trim) trim_w trim_h
lassign $size(redac_sample) sample_w sample_h

load redac_core
select top cell
erase *

# PLACEMENT
# y: VSS bus 1..3, VDDA bus 4..6, blocks from 7.5; the RC network 5 um over the driver
set row 7.5
set driver_x 6.0
set sample_x [expr {$driver_x + $driver_w + 6.0}]
set trim_x [expr {$sample_x + $sample_w + 5.0}]
# the RC network's drive pin straight above the driver's output pin
lassign $::pin(redac_driver/out) - out_x1
lassign $::pin(redac_rc/drive) - drive_x1
set rc_x [expr {$driver_x + $out_x1 - $drive_x1}]
set rc_y [expr {$row + $driver_h + 5.0}]
core_place redac_driver $driver_x $row
core_place redac_sample $sample_x $row
core_place redac_trim $trim_x $row
core_place redac_rc $rc_x $rc_y
set right [expr {$trim_x + $trim_w}]
set top [expr {$rc_y + $rc_h}]

# SUPPLY BUSES
core_rect metal3 1.0 1.0 $right 3.0
core_rect metal3 1.0 4.0 $right 6.0
core_label VSS metal3 1.0 1.0 3.0 3.0
core_label VDDA metal3 1.0 4.0 3.0 6.0

# a met1 stub from a block's left-edge supply pin to a met2 riser at x, down to its bus
proc core_supply {cell port x bus_y} {
    lassign [core_pin $cell $port] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2}]
    core_rect metal1 [expr {$x - 0.5}] $y1 $x2 $y2
    core_rect metal2 [expr {$x - 0.5}] [expr {$bus_y - 1.0}] [expr {$x + 0.5}] $y2
    core_via via1 $x $yc
    core_via via2 $x [expr {$bus_y - 0.5}]
    core_via via2 $x [expr {$bus_y + 0.5}]
}
# VSS risers sit nearer each block than VDDA ones, so no stub crosses a riser of the other supply
core_supply redac_driver VSS [expr {$driver_x - 2.0}] 2.0
core_supply redac_driver VDDA [expr {$driver_x - 4.0}] 5.0
core_supply redac_sample VSS [expr {$sample_x - 2.0}] 2.0
core_supply redac_sample VDDA [expr {$sample_x - 4.0}] 5.0

# The trim bank's VSS pin drops straight onto the VSS bus.
lassign [core_pin redac_trim VSS] x1 y1 x2 y2
core_rect metal2 $x1 1.0 $x2 $y2
core_via via2 [expr {($x1 + $x2) / 2}] 1.5
core_via via2 [expr {($x1 + $x2) / 2}] 2.5

# VSS strap on met3 in the channel between the driver and the RC network, fed by the driver's
# VSS riser extended upward; the RC network's VSS (its shield) drops onto it
set strap_y1 [expr {$row + $driver_h + 1.5}]
set strap_y2 [expr {$strap_y1 + 2.0}]
set riser [expr {$driver_x - 2.0}]
set shield_x [expr {$rc_x + $rc_w + 4.0}]
core_rect metal3 [expr {$riser - 0.5}] $strap_y1 [expr {$shield_x + 1.0}] $strap_y2
core_rect metal2 [expr {$riser - 0.5}] 1.0 [expr {$riser + 0.5}] $strap_y2
core_via via2 $riser [expr {$strap_y1 + 1.0}]
lassign [core_pin redac_rc VSS] x1 y1 x2 y2
core_rect metal2 $x1 $strap_y1 $x2 $y2
core_via via2 [expr {($x1 + $x2) / 2}] [expr {$strap_y1 + 1.0}]

# DRIVE
# the driver's output on met2 up into the channel, then met1 into the RC network's head
lassign [core_pin redac_driver out] ox1 oy1 ox2 oy2
lassign [core_pin redac_rc drive] dx1 dy1 dx2 dy2
set via_y [expr {$oy2 + 1.0}]
core_rect metal2 $ox1 $oy1 $ox2 [expr {$via_y + 0.5}]
core_rect metal1 $dx1 [expr {$via_y - 0.5}] $dx2 $dy2
core_via via1 [expr {($dx1 + $dx2) / 2}] $via_y

# NODE
# met4 east out of the RC network, up past the sampling switch, east to the bank's top-plate bus
lassign [core_pin redac_rc node] nx1 ny1 nx2 ny2
lassign [core_pin redac_trim node] tx1 ty1 tx2 ty2
# 6 um above the sampling switch, with a VSS met4 guard between: the hold capacitor's met4 plate
# lies along the switch's upper edge, and 3 um of bare spacing coupled 0.5 fF from node to hold
set run_y1 [expr {$row + $sample_h + 6.0}]
set run_y2 [expr {$run_y1 + 2.0}]
set climb_x1 [expr {$nx2 + 0.5}]
set climb_x2 [expr {$climb_x1 + 2.0}]
core_rect metal4 $nx1 $ny1 $climb_x2 $ny2
core_rect metal4 $climb_x1 $ny1 $climb_x2 $run_y2
core_rect metal4 $climb_x1 $run_y1 $tx2 $run_y2
core_rect metal4 $tx1 $ty1 $tx2 $run_y2
# the node's pin: a met4 riser to the core's upper edge, for the followers
set pin_x1 [expr {$climb_x2 + 2.0}]
core_rect metal4 $pin_x1 $run_y1 [expr {$pin_x1 + 2.0}] $top
core_label node metal4 $pin_x1 [expr {$top - 2.0}] [expr {$pin_x1 + 2.0}] $top
# shield under the run, tied to the VSS strap by a met3 riser, and the met4 guard on it
core_rect metal3 $shield_x [expr {$run_y1 - 4.0}] [expr {$tx1 - 0.5}] [expr {$run_y2 + 0.5}]
core_rect metal3 $shield_x $strap_y1 [expr {$shield_x + 1.0}] [expr {$run_y2 + 0.5}]
set guard_y [expr {$run_y1 - 2.5}]
core_rect metal4 [expr {$climb_x2 + 4.0}] [expr {$guard_y - 0.5}] [expr {$tx1 - 1.5}] [expr {$guard_y + 0.5}]
for {set x [expr {$climb_x2 + 5.0}]} {$x < $tx1 - 2.0} {set x [expr {$x + 10.0}]} {
    core_via via3 $x $guard_y
}

# OUTPUT LINES
# the sampling switch's in (the first follower's output), vout and hold on met2 to the upper edge;
# vout leaves first and turns up nearer the block, so in passes under nothing
lassign [core_pin redac_sample vout] vx1 vy1 vx2 vy2
lassign [core_pin redac_sample in] ix1 iy1 ix2 iy2
set vout_x [expr {$vx2 + 1.0}]
set in_x [expr {$vx2 + 2.5}]
core_rect metal2 $vx1 $vy1 [expr {$vout_x + 0.32}] $vy2
core_rect metal2 $vout_x $vy1 [expr {$vout_x + 0.32}] $top
core_rect metal2 $ix1 $iy1 [expr {$in_x + 0.32}] $iy2
core_rect metal2 $in_x $iy1 [expr {$in_x + 0.32}] $top
lassign [core_pin redac_sample hold] hx1 hy1 hx2 hy2
core_rect metal2 $hx1 $hy1 $hx2 $top
core_label vout metal2 $vout_x [expr {$top - 1.0}] [expr {$vout_x + 0.32}] $top
core_label buf metal2 $in_x [expr {$top - 1.0}] [expr {$in_x + 0.32}] $top
core_label hold metal2 $hx1 [expr {$top - 1.0}] $hx2 $top

# CONTROL LINES
# straight down on met2 to the core's lower edge, across the buses
proc core_down {cell port name} {
    lassign [core_pin $cell $port] x1 y1 x2 y2
    core_rect metal2 $x1 0 $x2 $y2
    core_label $name metal2 $x1 0 $x2 1.0
}
core_down redac_driver bit bit
core_down redac_driver rel rel
core_down redac_sample samp samp
for {set k 0} {$k < 12} {incr k} {
    core_down redac_trim t$k t$k
}

select top cell
save redac_core
gds write redac_core
puts [format "core size %.2f x %.2f um" $right $top]
puts [format "core area %.0f um2" [expr {$right * $top}]]
puts "core written"
quit -noprompt
