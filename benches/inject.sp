Middle-node injection: vout's move in hold for the switch's 15 nA leakage budget, against an identical chain without it
.include ../cells/redac_follower.spice
.include ../cells/redac_core.spice
.include ../cells/redac_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param held=1.3
.param budget=15n
.param edge=20n
.csparam supply_v={vdd}

* SUPPLIES
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}

* RC NODE
Vlevel lev 0 {held}

* SAMPLING CONTROL
* tracks to 5 us, then holds for 10 us
Vsamp sctl 0 pwl(0 {vdd} 5u {vdd} {5u + 1n} 0)
* the logic's own output cell on VDDD, then the VDDA buffer of redac_top
Xlogic sctl 0 0 VDDD VDDD samp_logic sky130_fd_sc_hd__buf_1

* INJECTED CHAIN
* the budget steps into the switch's middle node 1 us into the hold, as a leaking outer gate
* would when the next conversion takes buf to a rail
Xbias_inj VDDA 0 ibias1_inj ibias2_inj VDDA redac_bias
Xrsrc_inj lev node_inj 0 sky130_fd_pr__res_high_po w=1.41 l=780
Xbuf_inj samp_logic 0 0 VDDA VDDA samp_inj sky130_fd_sc_hd__buf_2
Xf1_inj VDDA 0 ibias1_inj node_inj buf_inj buf_inj redac_follower
Xcore_inj VDDA 0 0 VDDA samp_inj 0 0 0 0 0 0 0 0 0 0 0 VDDA node_inj buf_inj hold_inj vout_inj redac_core
Xf2_inj VDDA 0 ibias2_inj hold_inj vout_inj vout_inj redac_follower rated_load=1
Cload_inj vout_inj 0 5p
Iinj 0 xcore_inj.xsample.mid pwl(0 0 6u 0 {6u + edge} {budget})

* REFERENCE CHAIN
Xbias_ref VDDA 0 ibias1_ref ibias2_ref VDDA redac_bias
Xrsrc_ref lev node_ref 0 sky130_fd_pr__res_high_po w=1.41 l=780
Xbuf_ref samp_logic 0 0 VDDA VDDA samp_ref sky130_fd_sc_hd__buf_2
Xf1_ref VDDA 0 ibias1_ref node_ref buf_ref buf_ref redac_follower
Xcore_ref VDDA 0 0 VDDA samp_ref 0 0 0 0 0 0 0 0 0 0 0 VDDA node_ref buf_ref hold_ref vout_ref redac_core
Xf2_ref VDDA 0 ibias2_ref hold_ref vout_ref vout_ref redac_follower rated_load=1
Cload_ref vout_ref 0 5p

.control
set num_threads=1
save v(vout_inj) v(vout_ref) v(hold_inj) v(hold_ref) v(xcore_inj.xsample.mid)
tran 10n 15u

* The hold is read from 100 ns after the switch opens, past the charge injection step, to its end.
* A failed measure keeps its last value, so each one is preset to a value no run can give.
let missing = 1e6
let lsb = supply_v/1024
let apart = v(vout_inj) - v(vout_ref)
let hold_apart = v(hold_inj) - v(hold_ref)
let start = missing
let most = missing
let least = missing
let hold_most = missing
let hold_least = missing
let mid_before = missing
let mid_after = missing
meas tran start find apart at=5.1u
meas tran most max apart from=5.1u to=15u
meas tran least min apart from=5.1u to=15u
meas tran hold_most max hold_apart from=5.1u to=15u
meas tran hold_least min hold_apart from=5.1u to=15u
meas tran mid_before find v(xcore_inj.xsample.mid) at=5.9u
meas tran mid_after find v(xcore_inj.xsample.mid) at=15u
if start = missing | most = missing | least = missing | hold_most = missing | hold_least = missing | mid_before = missing | mid_after = missing
  echo "inject: a measure failed"
else
  let move = abs(most - start)
  if abs(least - start) > move
    let move = abs(least - start)
  end
  let move_lsb = move/lsb
  let hold_move = abs(hold_most)
  if abs(hold_least) > hold_move
    let hold_move = abs(hold_least)
  end
  let hold_move_lsb = hold_move/lsb
  let mid_step_mv = abs(mid_after - mid_before)*1e3
  echo "inject_mid_step_mv = $&mid_step_mv"
  echo "inject_hold_lsb = $&hold_move_lsb"
  echo "inject_vout_lsb = $&move_lsb"
end
.endc
.end
