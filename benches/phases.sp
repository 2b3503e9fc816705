Switch phases: gap between the T-switch's gates turning off and the middle-node drive turning on, at both edges
.include ../cells/redac_follower.spice
.include ../cells/redac_core.spice
.include ../cells/redac_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param held=1.3
.csparam supply_v={vdd}

* SUPPLIES
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}

* BIAS
* ib_sink feeds the calibration sink in the chip; here it sinks from the supply
Xbias VDDA 0 ibias1 ibias2 VDDA redac_bias

* RC NODE
Vlevel lev 0 {held}
Xrsrc lev node 0 sky130_fd_pr__res_high_po w=1.41 l=780

* SAMPLING CONTROL
* tracks to 1 us, holds to 2 us, then tracks again
Vsamp sctl 0 pwl(0 {vdd} 1u {vdd} {1u + 1n} 0 2u 0 {2u + 1n} {vdd})
* the logic's own output cell on VDDD, then the VDDA buffer of redac_top
Xlogic sctl 0 0 VDDD VDDD samp_logic sky130_fd_sc_hd__buf_1
Xbuf samp_logic 0 0 VDDA VDDA samp sky130_fd_sc_hd__buf_2

* CHAIN
Xf1 VDDA 0 ibias1 node buf buf redac_follower
* driver released (bit low, rel high), the bank's largest bit on
Xcore VDDA 0 0 VDDA samp 0 0 0 0 0 0 0 0 0 0 0 VDDA node buf hold vout redac_core
Xf2 VDDA 0 ibias2 hold vout vout redac_follower rated_load=1
* 50 x 50 MIM: the rated 5 pF load
Xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save v(xcore.xsample.gn) v(xcore.xsample.gp) v(xcore.xsample.mn) v(xcore.xsample.mp)
tran 10p 2.5u 0 0.5n

* An NMOS gate counts as off below 10% of VDDA and a PMOS gate above 90%, and a device starts to
* turn on where its gate crosses the same level the other way. gn and mn drive NMOS gates, gp
* and mp PMOS gates.
* A failed measure keeps its last value, so each one is preset to a value no run can give.
let missing = 1e6
let low = 0.1*supply_v
let high = 0.9*supply_v
let open_gn = missing
let open_gp = missing
let open_mn = missing
let open_mp = missing
let close_gn = missing
let close_gp = missing
let close_mn = missing
let close_mp = missing
meas tran open_gn when v(xcore.xsample.gn)=$&low fall=1 td=0.5u
meas tran open_gp when v(xcore.xsample.gp)=$&high rise=1 td=0.5u
meas tran open_mn when v(xcore.xsample.mn)=$&low rise=1 td=0.5u
meas tran open_mp when v(xcore.xsample.mp)=$&high fall=1 td=0.5u
meas tran close_mn when v(xcore.xsample.mn)=$&low fall=1 td=1.5u
meas tran close_mp when v(xcore.xsample.mp)=$&high rise=1 td=1.5u
meas tran close_gn when v(xcore.xsample.gn)=$&low rise=1 td=1.5u
meas tran close_gp when v(xcore.xsample.gp)=$&high fall=1 td=1.5u
if open_gn = missing | open_gp = missing | open_mn = missing | open_mp = missing | close_gn = missing | close_gp = missing | close_mn = missing | close_mp = missing
  echo "phases: a measure failed"
else
  * opening: gates off, then the drive on
  let gates_off = open_gn
  if open_gp > gates_off
    let gates_off = open_gp
  end
  let drive_on = open_mn
  if open_mp < drive_on
    let drive_on = open_mp
  end
  let gap_open = (drive_on - gates_off)*1e9

  * closing: the drive off, then the gates on
  let drive_off = close_mn
  if close_mp > drive_off
    let drive_off = close_mp
  end
  let gates_on = close_gn
  if close_gp < gates_on
    let gates_on = close_gp
  end
  let gap_close = (gates_on - drive_off)*1e9

  let gap = gap_open
  if gap_close < gap
    let gap = gap_close
  end
  echo "phase_gap_open_ns = $&gap_open"
  echo "phase_gap_close_ns = $&gap_close"
  echo "phase_gap_ns = $&gap"
end
.endc
.end
