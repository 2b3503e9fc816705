Driver: T_del pull-low at release into the RC network, and off leakage into the held node
.include ../cells/redac_core.spice
.param vdd=1.8
.param edge=0.5n
.param release=2u
.csparam half={vdd/2}

* SUPPLY
Vdda VDDA 0 {vdd}

* CONTROLS
* bench sources through 1 kohm and the chip's own buffers, so the edges are real
Vbit bit_src 0 pwl(0 0 100n 0 {100n + edge} {vdd})
Rbit bit_src bit_in 1k
Xbit bit_in 0 0 VDDA VDDA bit sky130_fd_sc_hd__buf_2
Vrel rel_src 0 pwl(0 0 {release} 0 {release + edge} {vdd})
Rrel rel_src rel_in 1k
Xrel rel_in 0 0 VDDA VDDA rel sky130_fd_sc_hd__buf_2

* DRIVER ON THE RC NETWORK
* the drawn core, driven high for 1.9 us, then released; the bank is off, so the fixed capacitor
* loads the node; the sampling switch tracks a grounded input
Xcore VDDA 0 bit rel VDDA 0 0 0 0 0 0 0 0 0 0 0 0 node 0 hold 0 redac_core

* OFF LEAKAGE
* released drivers with the node forced low and high, bit low as in hold; the current through the
* RC network's 180 kohm drops under 10 uV, and nothing else in the core carries DC into the node
Vhigh hold_src 0 {vdd}
Rhold hold_src hold_in 1k
Xhold hold_in 0 0 VDDA VDDA relh sky130_fd_sc_hd__buf_2
Xlow VDDA 0 0 relh VDDA 0 0 0 0 0 0 0 0 0 0 0 0 outl 0 holdl 0 redac_core
Xhigh VDDA 0 0 relh VDDA 0 0 0 0 0 0 0 0 0 0 0 0 outh 0 holdh 0 redac_core
Vlow outl 0 0.2
Vtop outh 0 {vdd - 0.3}

.control
set num_threads=1
save v(rel) v(xcore.xdriver.ng) v(node) i(vlow) i(vtop)
tran 0.1n 2.2u

* A failed measure keeps its last value, so each one is preset to a value no run can give.
let missing = 1e6
let rise = missing
let nfall = missing
let leak_low = missing
let leak_high = missing
meas tran rise when v(rel)=$&half rise=1
meas tran nfall when v(xcore.xdriver.ng)=$&half fall=1 from=1.9u
meas tran leak_low avg i(vlow) from=2.1u to=2.2u
meas tran leak_high avg i(vtop) from=2.1u to=2.2u
if rise = missing | nfall = missing | leak_low = missing | leak_high = missing
  echo "driver: a measure failed"
else
  let tdel = (nfall - rise)*1e9
  let low_na = abs(leak_low)*1e9
  let high_na = abs(leak_high)*1e9
  let worst = low_na
  if high_na > worst
    let worst = high_na
  end
  echo "tdel_ns = $&tdel"
  echo "leak_low_na = $&low_na"
  echo "leak_high_na = $&high_na"
  echo "leak_na = $&worst"
end
.endc
.end
