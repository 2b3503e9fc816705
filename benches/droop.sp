Hold droop: 0.2 V, 1.3 V and VDD - 0.3 V each held over 10 us while the next conversion runs to 0 and to full scale
.include ../cells/redac_follower.spice
.include ../cells/redac_core.spice
.include ../cells/redac_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param low=0.2
.param middle=1.3
.param high={vdd - 0.3}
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
* two frames a hold: the first converts the held level, the second converts code 0, or clears for
* periods 0 to 2 and then charges toward full scale, as code 1023 does; low, middle and high
* levels each take four frames, the hold behind 0 first
Vlevel lev 0 pwl(
+ 0 {low}
+ {10u} {low} {10u + edge} 0
+ {20u} 0 {20u + edge} {low}
+ {30u} {low} {30u + edge} 0
+ {31.875u} 0 {31.875u + edge} {vdd}
+ {40u} {vdd} {40u + edge} {middle}
+ {50u} {middle} {50u + edge} 0
+ {60u} 0 {60u + edge} {middle}
+ {70u} {middle} {70u + edge} 0
+ {71.875u} 0 {71.875u + edge} {vdd}
+ {80u} {vdd} {80u + edge} {high}
+ {90u} {high} {90u + edge} 0
+ {100u} 0 {100u + edge} {high}
+ {110u} {high} {110u + edge} 0
+ {111.875u} 0 {111.875u + edge} {vdd})
Xrsrc lev node 0 sky130_fd_pr__res_high_po w=1.41 l=780

* SAMPLING CONTROL
* the first frame of each level tracks from its start, so the chain settles on the new level; the
* second tracks periods 13 to 15 only; each opens on the falling clk_bit edge in period 15 and
* stays open through the next frame, so every hold lasts a full 10 us
Vsamp sctl 0 pwl(
+ 0 {vdd + vddd_offset}
+ {9.6875u} {vdd + vddd_offset} {9.6875u + 1n} 0
+ {28.125u} 0 {28.125u + 1n} {vdd + vddd_offset}
+ {29.6875u} {vdd + vddd_offset} {29.6875u + 1n} 0
+ {40u} 0 {40u + 1n} {vdd + vddd_offset}
+ {49.6875u} {vdd + vddd_offset} {49.6875u + 1n} 0
+ {68.125u} 0 {68.125u + 1n} {vdd + vddd_offset}
+ {69.6875u} {vdd + vddd_offset} {69.6875u + 1n} 0
+ {80u} 0 {80u + 1n} {vdd + vddd_offset}
+ {89.6875u} {vdd + vddd_offset} {89.6875u + 1n} 0
+ {108.125u} 0 {108.125u + 1n} {vdd + vddd_offset}
+ {109.6875u} {vdd + vddd_offset} {109.6875u + 1n} 0)
* the logic's own output cell on VDDD, then the VDDA buffer of redac_top
Xlogic sctl 0 0 VDDD VDDD samp_logic sky130_fd_sc_hd__buf_1
Xbuf samp_logic 0 0 VDDA VDDA samp sky130_fd_sc_hd__buf_2

* CHAIN
Xf1 VDDA 0 ibias1 node buf buf redac_follower
* the drawn core: its own RC network and bank load the node, the driver released (bit low,
* rel high) and the bank's largest bit on, near the trim the search picks
Xcore VDDA 0 0 VDDA samp 0 0 0 0 0 0 0 0 0 0 0 VDDA node buf hold vout redac_core
Xf2 VDDA 0 ibias2 hold vout vout redac_follower rated_load=1
* the rated 5 pF load, the user's own capacitance: it does not follow the IP's cap corner
Cload vout 0 5p

.control
set num_threads=1
save v(node) v(buf) v(hold) v(vout)
tran 10n 120u
wrdata droop.txt v(hold) v(vout) v(node)

* Each hold starts 100 ns after the switch opens, past the charge injection step, and lasts 10 us.
* vout is read from one period after valid (1.5 periods after the switch opens), where the held
* output is stated to be valid, to the same end. Each figure is the widest excursion from the
* level at the start of its window.
* A failed measure keeps its last value, so each one is preset to a value no run can give.
let missing = 1e6
let failures = 0
let lsb = supply_v/1024
let hold_worst = 0
let vout_worst = 0
let held_at = vector(6)
let behind_at = vector(6)
set hold_case = none
set vout_case = none
let index = 0
foreach case low_then_0 low_then_1023 middle_then_0 middle_then_1023 high_then_0 high_then_1023
  let begin = 20u*index + 9.7875u
  let valid = 20u*index + 10.625u
  let finish = begin + 10u
  let behind = begin + 9.7u
  let hold_start = missing
  let hold_max = missing
  let hold_min = missing
  let vout_start = missing
  let vout_max = missing
  let vout_min = missing
  let buf_behind = missing
  meas tran hold_start find v(hold) at=$&begin
  meas tran hold_max max v(hold) from=$&begin to=$&finish
  meas tran hold_min min v(hold) from=$&begin to=$&finish
  meas tran vout_start find v(vout) at=$&valid
  meas tran vout_max max v(vout) from=$&valid to=$&finish
  meas tran vout_min min v(vout) from=$&valid to=$&finish
  meas tran buf_behind find v(buf) at=$&behind
  if hold_start = missing | hold_max = missing | hold_min = missing | vout_start = missing | vout_max = missing | vout_min = missing | buf_behind = missing
    let failures = failures + 1
  else
    let held_at[index] = hold_start
    let behind_at[index] = buf_behind
    let hold_moved = abs(hold_max - hold_start)/lsb
    if abs(hold_start - hold_min)/lsb > hold_moved
      let hold_moved = abs(hold_start - hold_min)/lsb
    end
    let vout_moved = abs(vout_max - vout_start)/lsb
    if abs(vout_start - vout_min)/lsb > vout_moved
      let vout_moved = abs(vout_start - vout_min)/lsb
    end
    echo "droop $case: hold $&hold_start V, hold moved $&hold_moved LSB, vout moved $&vout_moved LSB, buf behind $&buf_behind V"
    if hold_moved > hold_worst
      let hold_worst = hold_moved
      set hold_case = "$case"
    end
    if vout_moved > vout_worst
      let vout_worst = vout_moved
      set vout_case = "$case"
    end
  end
  let index = index + 1
end

* PLAUSIBILITY
* both holds of a level start within 10 LSB of each other, the levels rise, and the next
* conversion took buf to each rail behind them, or the holds were not held against anything
if failures = 0
  foreach level 0 2 4
    if abs(held_at[$level + 1] - held_at[$level]) > 10*lsb
      let failures = failures + 1
      echo "droop: the two holds of one level start apart"
    end
    if behind_at[$level] > 0.1 | behind_at[$level + 1] < supply_v - 0.1
      let failures = failures + 1
      echo "droop: buf did not reach a rail behind a hold"
    end
  end
  * at 1.62 V the high level is only 20 mV over the middle one
  if held_at[2] < held_at[0] + 0.5 | held_at[4] < held_at[2] + 0.01
    let failures = failures + 1
    echo "droop: the held levels do not rise"
  end
end

if failures = 0
  let droop_worst = hold_worst
  if vout_worst > hold_worst
    let droop_worst = vout_worst
  end
  let held_low = held_at[0]
  let held_middle = held_at[2]
  let held_high = held_at[4]
  echo "held_low_v = $&held_low"
  echo "held_middle_v = $&held_middle"
  echo "held_high_v = $&held_high"
  echo "droop_hold_lsb = $&hold_worst"
  echo "droop_vout_lsb = $&vout_worst"
  echo "droop_lsb = $&droop_worst"
  echo "droop worst holds: hold node $hold_case, vout $vout_case"
else
  echo "droop: $&failures checks failed, no figure"
end
.endc
.end
