Output chain: 16 held levels through the first follower, sampling switch, hold capacitor and second follower
.include ../cells/redac_follower.spice
.include ../cells/redac_core.spice
.include ../cells/redac_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param low=0.2
.param high={vdd - 0.3}
.param pitch={(high - low)/15}
.param edge=20n
.csparam supply_v={vdd}

* SUPPLIES
* separate sources only so that each follower's current can be read
Vdda1 vdda1 0 {vdd}
Vdda2 vdda2 0 {vdd}
Vddas vddas 0 {vdd}
Vddab vddab 0 {vdd}

* BIAS
* ib_sink feeds the calibration sink in the chip; here it sinks from the supply
Xbias vddab 0 ibias1 ibias2 vddab redac_bias

* LEVELS
* frame 0 settles the first level, frames 1 to 16 visit the 16 levels in bit-reversed order,
* frames 17 and 18 take full-scale steps down and up for the settling figure, and frames 20
* and 22 hold the levels of frames 17 and 18 again, each after a one-pitch step
Vlevel lev 0 pwl(
+ 0 {low}
+ {10u} {low} {10u + edge} {low}
+ {20u} {low} {20u + edge} {low + 8*pitch}
+ {30u} {low + 8*pitch} {30u + edge} {low + 4*pitch}
+ {40u} {low + 4*pitch} {40u + edge} {low + 12*pitch}
+ {50u} {low + 12*pitch} {50u + edge} {low + 2*pitch}
+ {60u} {low + 2*pitch} {60u + edge} {low + 10*pitch}
+ {70u} {low + 10*pitch} {70u + edge} {low + 6*pitch}
+ {80u} {low + 6*pitch} {80u + edge} {low + 14*pitch}
+ {90u} {low + 14*pitch} {90u + edge} {low + 1*pitch}
+ {100u} {low + 1*pitch} {100u + edge} {low + 9*pitch}
+ {110u} {low + 9*pitch} {110u + edge} {low + 5*pitch}
+ {120u} {low + 5*pitch} {120u + edge} {low + 13*pitch}
+ {130u} {low + 13*pitch} {130u + edge} {low + 3*pitch}
+ {140u} {low + 3*pitch} {140u + edge} {low + 11*pitch}
+ {150u} {low + 11*pitch} {150u + edge} {low + 7*pitch}
+ {160u} {low + 7*pitch} {160u + edge} {high}
+ {170u} {high} {170u + edge} {low}
+ {180u} {low} {180u + edge} {high}
+ {190u} {high} {190u + edge} {low + pitch}
+ {200u} {low + pitch} {200u + edge} {low}
+ {210u} {low} {210u + edge} {high - pitch}
+ {220u} {high - pitch} {220u + edge} {high})

* RC NODE
* a level source through 180 kohm into the core's node, the source impedance of the DAC node
Xrsrc lev node 0 sky130_fd_pr__res_high_po w=1.41 l=780

* SAMPLING CONTROL
* tracks from the start of period 13 to the falling clk_bit edge in period 15
Vsamp sctl 0 pulse(0 {vdd} 8.125u 1n 1n 1.5615u 10u)
Xbuf sctl 0 0 vddas vddas samp sky130_fd_sc_hd__buf_2

* CHAIN
Xf1 vdda1 0 ibias1 node buf buf redac_follower
* the drawn core: its own RC network and bank load the node, the driver released (bit low,
* rel high) and the bank's largest bit on, near the trim the search picks
Xcore vddas 0 0 vddas samp 0 0 0 0 0 0 0 0 0 0 0 vddas node buf hold vout redac_core
Xf2 vdda2 0 ibias2 hold vout vout redac_follower rated_load=1
* the rated 5 pF load, the user's own capacitance: it does not follow the IP's cap corner
Cload vout 0 5p

.control
set num_threads=1
save v(node) v(buf) v(hold) v(vout) i(vdda1) i(vdda2)
tran 10n 240u

* A failed measure keeps its last value, so each one is preset to a value no run can give
* and the table is written only when every measure has replaced it.
* The bench's own node is still settling by a few tenths of an LSB at the slow corner, so
* each level is taken against the node at the same instant.
let missing = 1e6
let failures = 0
let lsb = supply_v/1024
let node_at = vector(16)
let vout_at = vector(16)
let settle_at = vector(16)
let times = vector(16)
let step_worst = 0
let held_after = vector(23)
foreach frame 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 20 22
  let k = $frame - 1
  let settled = $frame*10u + 8.1u
  let opened = $frame*10u + 9.6875u
  let held = $frame*10u + 18u
  let node_open = missing
  let node_settled = missing
  let hold_open = missing
  let buf_settled = missing
  let vout_held = missing
  meas tran node_open find v(node) at=$&opened
  meas tran node_settled find v(node) at=$&settled
  meas tran hold_open find v(hold) at=$&opened
  meas tran buf_settled find v(buf) at=$&settled
  meas tran vout_held find v(vout) at=$&held
  if node_open = missing | node_settled = missing | hold_open = missing | buf_settled = missing | vout_held = missing
    let failures = failures + 1
  end

  * hold capacitor when the switch opens, against the first follower's output before the
  * switch closed, both taken from the node
  let settle_error = (hold_open - node_open) - (buf_settled - node_settled)
  let held_after[$frame] = vout_held - node_open
  if $frame < 17
    let node_at[k] = node_open
    let vout_at[k] = vout_held
    let settle_at[k] = settle_error
    let times[k] = opened
  end

  * SETTLING
  * frames 17 and 18 follow full-scale steps down and up
  if $frame = 17 | $frame = 18
    let step_error = abs(settle_error)/lsb
    if step_error > step_worst
      let step_worst = step_error
    end
  end
end

* HISTORY
* each end of the range held after a full-scale step and after a one-pitch step
let history = abs(held_after[17] - held_after[20])/lsb
let history_rise = abs(held_after[18] - held_after[22])/lsb
if history_rise > history
  let history = history_rise
end

* SUPPLY CURRENT
* average over the 16 levels
let supply_first = missing
let supply_second = missing
meas tran supply_first avg i(vdda1) from=10u to=170u
meas tran supply_second avg i(vdda2) from=10u to=170u
if supply_first = missing | supply_second = missing
  let failures = failures + 1
end
let first_ua = abs(supply_first)*1e6
let second_ua = abs(supply_second)*1e6

if failures = 0
  echo "settle_step_lsb = $&step_worst"
  echo "history_lsb = $&history"
  echo "supply_first_ua = $&first_ua"
  echo "supply_second_ua = $&second_ua"
  set run = $curplot
  setplot new
  let t = {$run}.times
  let node = {$run}.node_at
  let vout = {$run}.vout_at
  let settle = {$run}.settle_at
  settype time t
  setscale t
  wrdata chain.txt node vout settle
else
  echo "chain: $&failures measures failed, no table written"
end
.endc
.end
