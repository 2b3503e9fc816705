Hold droop: a held 1.3 V over 10 us while the next conversion runs to 0 and to full scale
.include ../cells/redac_follower.spice
.include ../cells/redac_core.spice
.include ../cells/redac_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param held=1.3
.param edge=20n
.param vddd_offset=0
.csparam supply_v={vdd}

* SUPPLIES
* VDDD can be set apart from VDDA to show that a low logic rail cannot open the switch
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd + vddd_offset}

* BIAS
* ib_sink feeds the calibration sink in the chip; here it sinks from the supply
Xbias VDDA 0 ibias1 ibias2 VDDA redac_bias

* RC NODE
* frame 0 and frame 2 convert to the held level; frame 1 converts code 0, and frame 3
* clears for periods 0 to 2 and then charges toward full scale, as code 1023 does
Vlevel lev 0 pwl(
+ 0 {held}
+ {10u} {held} {10u + edge} 0
+ {20u} 0 {20u + edge} {held}
+ {30u} {held} {30u + edge} 0
+ {31.875u} 0 {31.875u + edge} {vdd})
Xrsrc lev node 0 sky130_fd_pr__res_high_po w=1.41 l=780

* SAMPLING CONTROL
* tracks all of frame 0 and periods 13 to 15 of frame 2, opening on the falling clk_bit edge in
* period 15; the switch stays open through frames 1 and 3 so each hold lasts a full 10 us
Vsamp sctl 0 pwl(
+ 0 {vdd + vddd_offset}
+ {9.6875u} {vdd + vddd_offset} {9.6875u + 1n} 0
+ {28.125u} 0 {28.125u + 1n} {vdd + vddd_offset}
+ {29.6875u} {vdd + vddd_offset} {29.6875u + 1n} 0)
* the logic's own output cell on VDDD, then the VDDA buffer of redac_top
Xlogic sctl 0 0 VDDD VDDD samp_logic sky130_fd_sc_hd__buf_1
Xbuf samp_logic 0 0 VDDA VDDA samp sky130_fd_sc_hd__buf_2

* CHAIN
Xf1 VDDA 0 ibias1 node buf buf redac_follower
* the drawn core: its own RC network and bank load the node, the driver released (bit low,
* rel high) and the bank's largest bit on, near the trim the search picks
Xcore VDDA 0 0 VDDA samp 0 0 0 0 0 0 0 0 0 0 0 VDDA node buf hold vout redac_core
Xf2 VDDA 0 ibias2 hold vout vout redac_follower rated_load=1
* 50 x 50 MIM: the rated 5 pF load
Xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save v(node) v(buf) v(hold) v(vout)
tran 10n 40u
wrdata droop.txt v(hold) v(vout) v(node)

* Each hold starts 100 ns after the switch opens, past the charge injection step.
* A failed measure keeps its last value, so each one is preset to a value no run can give.
let missing = 1e6
let lsb = supply_v/1024
let low_start = missing
let low_end = missing
let high_start = missing
let high_end = missing
let buf_low = missing
let buf_high = missing
meas tran low_start find v(hold) at=9.7875u
meas tran low_end find v(hold) at=19.7875u
meas tran high_start find v(hold) at=29.7875u
meas tran high_end find v(hold) at=39.7875u
meas tran buf_low find v(buf) at=19.5u
meas tran buf_high find v(buf) at=39.5u
if low_start = missing | low_end = missing | high_start = missing | high_end = missing | buf_low = missing | buf_high = missing
  echo "droop: a measure failed"
else
  let droop_low = abs(low_end - low_start)/lsb
  let droop_high = abs(high_end - high_start)/lsb
  let droop_worst = droop_low
  if droop_high > droop_low
    let droop_worst = droop_high
  end
  echo "held_v = $&high_start"
  echo "behind_low_v = $&buf_low"
  echo "behind_high_v = $&buf_high"
  echo "droop_low_lsb = $&droop_low"
  echo "droop_high_lsb = $&droop_high"
  echo "droop_lsb = $&droop_worst"
end
.endc
.end
