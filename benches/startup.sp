Start-up of the bias reference after a supply ramp
.include ../cells/redac_bias.spice
.include ../cells/redac_sink.spice

.param vdd=1.8
.param ramp_us=1
.csparam tramp={ramp_us*1e-6}
.csparam tstop={ramp_us*1e-6+100e-6}
.csparam tmax={min(ramp_us*1e-9, 0.5e-6)+20e-9}

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 {ramp_us*1e-6} {vdd})
rsupply supply vdda 10

* BIAS
xbias vdda 0 first second sinkref redac_bias

* FOLLOWER INPUT LOADS
vfirst loadfirst first 0
xloadfirst loadfirst loadfirst vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsecond loadsecond second 0
xloadsecond loadsecond loadsecond vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SINK, DISABLED, ON THE RC NODE
vsinkref loadsink sinkref 0
xsink vdda 0 en loadsink node redac_sink
xenable 0 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
xrc 0 node 0 sky130_fd_pr__res_high_po w=1.41 l=780
xcnode node 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
* trapezoidal integration lets the probe currents creep for 100 us after the nodes
* have settled, so gear is used
option method=gear
save i(vfirst) i(vsecond) i(vsinkref) i(vsupply) v(xbias.kick)
tran 10n $&tstop 0 $&tmax

* settling of each output current to 1% of its last value
let last = length(time) - 1
let after = time ge tramp
let settle = 0
foreach probe vfirst vsecond vsinkref
  let current = i($probe)
  let final = current[last]
  let outside = abs(current - final) gt 0.01 * abs(final)
  let latest = vecmax(time * outside * after) - tramp
  if latest > settle
    let settle = latest
  end
end
let settle_us = settle * 1e6
let ib_first_ua = abs(i(vfirst)[last]) * 1e6
let ib_second_ua = abs(i(vsecond)[last]) * 1e6
let ib_sink_na = abs(i(vsinkref)[last]) * 1e9
let supply_ua = abs(i(vsupply)[last]) * 1e6
let kick_v = v(xbias.kick)[last]
* A reference that never started also reads as settled, and a run that stopped early has no final
* value, so either counts the whole window.
if ib_first_ua < 0.3 or ib_second_ua < 0.3 or ib_sink_na < 10 or time[last] < tstop - tmax
  let settle_us = (tstop - tramp) * 1e6
end
print settle_us ib_first_ua ib_second_ua ib_sink_na supply_ua kick_v
.endc
.end
