Driver: T_del pull-low at release into the RC network, and off leakage into the held node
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
* driven high for 1.9 us, then released; the bank is left out, the fixed capacitor loads the node
Xdrv VDDA 0 bit rel drive redac_driver
Xrc drive node 0 redac_rc

* OFF LEAKAGE
* released drivers with their output forced low and high, bit low as in hold
Vhigh hold_src 0 {vdd}
Rhold hold_src hold_in 1k
Xhold hold_in 0 0 VDDA VDDA relh sky130_fd_sc_hd__buf_2
Xlow VDDA 0 0 relh outl redac_driver
Xhigh VDDA 0 0 relh outh redac_driver
Vlow outl 0 0.2
Vtop outh 0 {vdd - 0.3}

.control
set num_threads=1
save v(rel) v(xdrv.ng) v(xdrv.pg) v(drive) i(vlow) i(vtop)
tran 0.1n 2.2u

* A failed measure keeps its last value, so each one is preset to a value no run can give.
let missing = 1e6
let rise = missing
let nfall = missing
let leak_low = missing
let leak_high = missing
meas tran rise when v(rel)=$&half rise=1
meas tran nfall when v(xdrv.ng)=$&half fall=1 from=1.9u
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
