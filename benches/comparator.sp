Comparator trip point, delay, supply current and noise
.include ../cells/redac_comparator.spice

.param vdd=1.8
.csparam half={vdd/2}
.csparam mid={vdd/2*0.984}
.csparam head_on={0.9*vdd}
.csparam sweep_low={0.3*vdd}
.csparam sweep_high={0.6*vdd}
.csparam supply_v={vdd}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdda 10
vcomp vdda vcomp 0

* POWER CONTROL
vpwrin pwrin 0 pwl(0 0 2u 0 2.05u {vdd} 96u {vdd} 96.05u 0)
xpwrbuf pwrin 0 0 vdda vdda pwr sky130_fd_sc_hd__buf_2

* RC NODE DISCHARGING AT 2 MV/US
vramp ramp 0 pwl(0 {vdd/2} 5u {vdd/2} 95u {vdd/2-0.18})
xrc ramp in 0 sky130_fd_pr__res_high_po w=1.41 l=780
xcnode in 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* COMPARATOR AND SYNCHRONISER INPUT
xcomp vcomp 0 pwr in q redac_comparator
xsync 0 q 0 0 vdda vdda sync sky130_fd_sc_hd__dfxtp_1

* SMALL-SIGNAL COPY
* A second instance, always powered, is biased at its own trip point for the
* input capacitance and the noise of the first stage.
vsmallpwr smallpwrin 0 {vdd}
xsmallbuf smallpwrin 0 0 vdda vdda smallpwr sky130_fd_sc_hd__buf_2
vsmall smallsource 0 dc {vdd/2} ac 1
xsmallr smallsource smallin 0 sky130_fd_pr__res_high_po w=1.41 l=5
vprobe smallin smallpin 0
xsmall vdda 0 smallpwr smallpin smallq redac_comparator
xsmallsync 0 smallq 0 0 vdda vdda smallsync sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
option method=gear
* static trip of the copy
dc vsmall $&sweep_low $&sweep_high 0.2m
meas dc trip_dc_v when v(smallq) = $&half fall=1
meas dc first_trip_v when v(xsmall.first) = $&half fall=1
set trip_dc = "$&trip_dc_v"

* input capacitance at the trip point, powered and off
alter vsmall dc = $&first_trip_v
ac lin 1 1meg 1meg
let cin_on_ff = abs(imag(i(vprobe) / v(smallpin))) / (2 * pi * 1e6) * 1e15
print cin_on_ff
alter vsmallpwr dc = 0
ac lin 1 1meg 1meg
let cin_off_ff = abs(imag(i(vprobe) / v(smallpin))) / (2 * pi * 1e6) * 1e15
print cin_off_ff
alter vsmallpwr dc = $&supply_v

* first-stage noise, output noise referred by the low-frequency gain
ac lin 1 1k 1k
let first_gain = abs(v(xsmall.first) / v(smallpin))
print first_gain
set gain_value = "$&first_gain"
noise v(xsmall.first) vsmall dec 20 1k 1g
let noise_uv = sqrt(onoise_total) / $gain_value * 1e6
print noise_uv

* discharge through the trip
save v(in) v(q) v(pwr) v(xcomp.head) i(vcomp)
tran 20n 100u 0 100n
meas tran tq when v(q) = $&half rise=1
meas tran trip_v find v(in) when v(q) = $&half rise=1
meas tran tcross when v(in) = $trip_dc fall=1
meas tran tpwr when v(pwr) = $&half rise=1
meas tran thead when v(xcomp.head) = $&head_on rise=1
meas tran off_a avg i(vcomp) from=1u to=2u
meas tran idle_a avg i(vcomp) from=4u to=5u
meas tran active_a avg i(vcomp) from=5u to=$&tq
meas tran peak_a max i(vcomp) from=5u to=95u
meas tran q_low_v find v(q) at=4.5u
meas tran q_high_v find v(q) at=95u
meas tran q_off_v find v(q) at=99u
let trip_below_mid_mv = (mid - trip_v) * 1000
let trip_ratio = trip_v / supply_v
let delay_ns = (tq - tcross) * 1e9
let wake_ns = (thead - tpwr) * 1e9
let off_current_na = abs(off_a) * 1e9
let idle_current_ua = abs(idle_a) * 1e6
let active_current_ua = abs(active_a) * 1e6
let peak_current_ua = abs(peak_a) * 1e6
print trip_below_mid_mv trip_ratio delay_ns wake_ns
print off_current_na idle_current_ua active_current_ua peak_current_ua
.endc
.end
