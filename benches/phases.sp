Switch phases: gap between the T-switch's inner and outer gates turning off and the middle-node drive turning on, at both edges, and the outer gates' lag behind the inner ones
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
* the rated 5 pF load, the user's own capacitance: it does not follow the IP's cap corner
Cload vout 0 5p

.control
set num_threads=1
save v(xcore.xsample.gn) v(xcore.xsample.gp) v(xcore.xsample.go) v(xcore.xsample.gop) v(xcore.xsample.mn) v(xcore.xsample.mp)
tran 10p 2.5u 0 0.5n

* An NMOS gate counts as off below 10% of VDDA and a PMOS gate above 90%, and a device starts to
* turn on where its gate crosses the same level the other way. gn, go and mn drive NMOS gates, gp,
* gop and mp PMOS gates; gn and gp the inner gates, go and gop the outer ones.
* A failed measure keeps its last value, so each one is preset to a value no run can give.
let missing = 1e6
let low = 0.1*supply_v
let high = 0.9*supply_v
let open_gn = missing
let open_gp = missing
let open_go = missing
let open_gop = missing
let open_mn = missing
let open_mp = missing
let leave_go = missing
let leave_gop = missing
let close_gn = missing
let close_gp = missing
let close_go = missing
let close_gop = missing
let close_mn = missing
let close_mp = missing
meas tran open_gn when v(xcore.xsample.gn)=$&low fall=1 td=0.5u
meas tran open_gp when v(xcore.xsample.gp)=$&high rise=1 td=0.5u
meas tran open_go when v(xcore.xsample.go)=$&low fall=1 td=0.5u
meas tran open_gop when v(xcore.xsample.gop)=$&high rise=1 td=0.5u
meas tran open_mn when v(xcore.xsample.mn)=$&low rise=1 td=0.5u
meas tran open_mp when v(xcore.xsample.mp)=$&high fall=1 td=0.5u
* the outer gates start to turn off
meas tran leave_go when v(xcore.xsample.go)=$&high fall=1 td=0.5u
meas tran leave_gop when v(xcore.xsample.gop)=$&low rise=1 td=0.5u
meas tran close_mn when v(xcore.xsample.mn)=$&low fall=1 td=1.5u
meas tran close_mp when v(xcore.xsample.mp)=$&high rise=1 td=1.5u
meas tran close_gn when v(xcore.xsample.gn)=$&low rise=1 td=1.5u
meas tran close_gp when v(xcore.xsample.gp)=$&high fall=1 td=1.5u
meas tran close_go when v(xcore.xsample.go)=$&low rise=1 td=1.5u
meas tran close_gop when v(xcore.xsample.gop)=$&high fall=1 td=1.5u
let failed = 0
if open_gn = missing | open_gp = missing | open_go = missing | open_gop = missing | open_mn = missing | open_mp = missing
  let failed = 1
end
if leave_go = missing | leave_gop = missing
  let failed = 1
end
if close_gn = missing | close_gp = missing | close_go = missing | close_gop = missing | close_mn = missing | close_mp = missing
  let failed = 1
end
if failed = 1
  echo "phases: a measure failed"
else
  * opening: every gate off, then the drive on
  let gates_off = open_gn
  if open_gp > gates_off
    let gates_off = open_gp
  end
  if open_go > gates_off
    let gates_off = open_go
  end
  if open_gop > gates_off
    let gates_off = open_gop
  end
  let drive_on = open_mn
  if open_mp < drive_on
    let drive_on = open_mp
  end
  let gap_open = (drive_on - gates_off)*1e9

  * closing: the drive off, then the first gate on
  let drive_off = close_mn
  if close_mp > drive_off
    let drive_off = close_mp
  end
  let gates_on = close_gn
  if close_gp < gates_on
    let gates_on = close_gp
  end
  if close_go < gates_on
    let gates_on = close_go
  end
  if close_gop < gates_on
    let gates_on = close_gop
  end
  let gap_close = (gates_on - drive_off)*1e9

  let gap = gap_open
  if gap_close < gap
    let gap = gap_close
  end

  * opening: the inner gates off, then the first outer gate leaves its rail
  let inner_off = open_gn
  if open_gp > inner_off
    let inner_off = open_gp
  end
  let outer_leaves = leave_go
  if leave_gop < outer_leaves
    let outer_leaves = leave_gop
  end
  let lag = (outer_leaves - inner_off)*1e9
  echo "phase_gap_open_ns = $&gap_open"
  echo "phase_gap_close_ns = $&gap_close"
  echo "phase_gap_ns = $&gap"
  echo "outer_lag_ns = $&lag"
end
.endc
.end
