Trim bank: each bit's effective weight on the node, and its excess over the sum of the bits below it
.include ../cells/redac_core.spice
.param vdd=1.8
.csparam supply_v={vdd}

* SUPPLY
Vdda VDDA 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}

* CORES
* thirteen copies of the core: the bank all off, and each bit on alone (its gate at VDD, the others
* at 0). Each node is held at 0.9 V with a 1 V AC drive, and its admittance at 1 MHz gives its
* capacitance, all in one run. Driver released (bit low, rel high), sampling switch open, and each
* core's follower outputs (buf, vout) held at the node's level.
Vbuf bufs 0 0.9
Xoff VDDA 0 lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo n_off bufs hold_off bufs redac_core
Voff n_off 0 dc 0.9 ac 1
Xbit0 VDDA 0 lo hi lo hi lo lo lo lo lo lo lo lo lo lo lo n0 bufs hold0 bufs redac_core
Vn0 n0 0 dc 0.9 ac 1
Xbit1 VDDA 0 lo hi lo lo hi lo lo lo lo lo lo lo lo lo lo n1 bufs hold1 bufs redac_core
Vn1 n1 0 dc 0.9 ac 1
Xbit2 VDDA 0 lo hi lo lo lo hi lo lo lo lo lo lo lo lo lo n2 bufs hold2 bufs redac_core
Vn2 n2 0 dc 0.9 ac 1
Xbit3 VDDA 0 lo hi lo lo lo lo hi lo lo lo lo lo lo lo lo n3 bufs hold3 bufs redac_core
Vn3 n3 0 dc 0.9 ac 1
Xbit4 VDDA 0 lo hi lo lo lo lo lo hi lo lo lo lo lo lo lo n4 bufs hold4 bufs redac_core
Vn4 n4 0 dc 0.9 ac 1
Xbit5 VDDA 0 lo hi lo lo lo lo lo lo hi lo lo lo lo lo lo n5 bufs hold5 bufs redac_core
Vn5 n5 0 dc 0.9 ac 1
Xbit6 VDDA 0 lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo n6 bufs hold6 bufs redac_core
Vn6 n6 0 dc 0.9 ac 1
Xbit7 VDDA 0 lo hi lo lo lo lo lo lo lo lo hi lo lo lo lo n7 bufs hold7 bufs redac_core
Vn7 n7 0 dc 0.9 ac 1
Xbit8 VDDA 0 lo hi lo lo lo lo lo lo lo lo lo hi lo lo lo n8 bufs hold8 bufs redac_core
Vn8 n8 0 dc 0.9 ac 1
Xbit9 VDDA 0 lo hi lo lo lo lo lo lo lo lo lo lo hi lo lo n9 bufs hold9 bufs redac_core
Vn9 n9 0 dc 0.9 ac 1
Xbit10 VDDA 0 lo hi lo lo lo lo lo lo lo lo lo lo lo hi lo n10 bufs hold10 bufs redac_core
Vn10 n10 0 dc 0.9 ac 1
Xbit11 VDDA 0 lo hi lo lo lo lo lo lo lo lo lo lo lo lo hi n11 bufs hold11 bufs redac_core
Vn11 n11 0 dc 0.9 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let w_scale = 1/(2*pi*1e6)
let c_off = imag(-i(voff))*w_scale
let weights = vector(12)
let below = 0
let worst = -1
let worst_bit = -1
let failures = 0
if c_off <= 0
  let failures = 1
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let w = imag(-i(vn{$bit}))*w_scale - c_off
  let weights[$bit] = w
  if w <= 0
    let failures = failures + 1
  end
  if $bit > 0
    let excess = w - below
    if excess > worst | worst_bit < 0
      let worst = excess
      let worst_bit = $bit
    end
    let w_ff = w*1e15
    let below_ff = below*1e15
    let excess_ff = excess*1e15
    echo "bank: bit $bit weighs $&w_ff fF, $&excess_ff fF over the $&below_ff fF below it"
  else
    let w_ff = w*1e15
    echo "bank: bit 0 weighs $&w_ff fF"
  end
  let below = below + w
end
if failures = 0
  * RC at the middle of the trim range: the node with the bank off and half the bank's span on
  let span = below
  let c_rc = c_off + span/2
  let excess_pct = 100*worst/c_rc
  let finest_pct = 100*weights[0]/c_rc
  let span_ff = span*1e15
  let off_ff = c_off*1e15
  echo "bank worst bit: $&worst_bit"
  echo "bank_excess_pct = $&excess_pct"
  echo "bank_finest_pct = $&finest_pct"
  echo "bank_span_ff = $&span_ff"
  echo "bank_off_ff = $&off_ff"
else
  echo "bank: a capacitance or weight was not positive, no figure"
end
.endc
.end
