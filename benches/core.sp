Core alone: hold droop of the sampling switch and hold capacitor, and the RC node's capacitance at both ends of the bank
.include ../cells/redac_core.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param held=1.3
.param edge=20n
.csparam supply_v={vdd}

* SUPPLY
Vdda VDDA 0 {vdd}

* CONTROLS
* bench sources through 1 kohm and kit buffers on VDDA, as the logic's output cells drive them
Vhi hi_src 0 {vdd}
Rhi hi_src hi_in 1k
Xhi hi_in 0 0 VDDA VDDA hi sky130_fd_sc_hd__buf_2
Vlo lo_src 0 0
Rlo lo_src lo_in 1k
Xlo lo_in 0 0 VDDA VDDA lo sky130_fd_sc_hd__buf_2
* tracks for 1 us, then holds for 20 us
Vsamp samp_src 0 pwl(0 {vdd} 1u {vdd} {1u + 1n} 0)
Rsamp samp_src samp_in 1k
Xsamp samp_in 0 0 VDDA VDDA samp sky130_fd_sc_hd__buf_2

* HOLD DROOP
* the first follower's output is a source through 1 kohm: held level, then to 0 and to full scale
* while the switch is open, as the next conversions take it; the second follower is an ideal buffer
* of the hold node, so the switch's middle node sees the held level as in the chip
Vin in_src 0 pwl(0 {held} 2u {held} {2u + edge} 0 11u 0 {11u + edge} {vdd})
Rin in_src buf 1k
Ebuf vout 0 hold 0 1
Xhold VDDA 0 lo lo samp lo lo lo lo lo lo lo lo lo lo lo lo nodeh buf hold vout redac_core

* NODE CAPACITANCE
* driver released (rel high), a 1 uA ramp into the node with the bank all off, then all on;
* 1 Gohm gives the floating node an operating point and takes 0.03% of the current
Iclear 0 nodec pwl(0 0 1u 0 {1u + edge} 1u 2u 1u {2u + edge} 0)
Rclear nodec 0 1g
Ebufc voutc 0 holdc 0 1
Xclear VDDA 0 lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo nodec bufc holdc voutc redac_core
Rbufc bufc 0 1meg
Iset 0 nodes pwl(0 0 1u 0 {1u + edge} 1u 2u 1u {2u + edge} 0)
Rset nodes 0 1g
Ebufs vouts 0 holds 0 1
Xset VDDA 0 lo hi lo hi hi hi hi hi hi hi hi hi hi hi hi nodes bufs holds vouts redac_core
Rbufs bufs 0 1meg

.control
set num_threads=1
save v(hold) v(nodec) v(nodes)
tran 10n 21u

* The hold starts 100 ns after the switch opens, past the charge injection step. The ramps
* are read between 0.2 and 0.8 of their length, away from their edges.
* A failed measure keeps its last value, so each one is preset to a value no run can give.
let missing = 1e6
let lsb = supply_v/1024
let hold_start = missing
let hold_end = missing
let clear_a = missing
let clear_b = missing
let set_a = missing
let set_b = missing
meas tran hold_start find v(hold) at=1.1u
meas tran hold_end find v(hold) at=11.1u
meas tran clear_a find v(nodec) at=1.2u
meas tran clear_b find v(nodec) at=1.8u
meas tran set_a find v(nodes) at=1.2u
meas tran set_b find v(nodes) at=1.8u
if hold_start = missing | hold_end = missing | clear_a = missing | clear_b = missing | set_a = missing | set_b = missing
  echo "core: a measure failed"
else
  let droop = abs(hold_end - hold_start)/lsb
  let cap_clear = 1e-6*0.6e-6/(clear_b - clear_a)*1e12
  let cap_set = 1e-6*0.6e-6/(set_b - set_a)*1e12
  echo "held_v = $&hold_start"
  echo "droop_lsb = $&droop"
  echo "node_cap_clear_pf = $&cap_clear"
  echo "node_cap_set_pf = $&cap_set"
end
.endc
.end
