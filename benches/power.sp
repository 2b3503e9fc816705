* power: three frames of continuous conversion, the logic as kit cells, calibration idle
.include ../cells/redac_top.spice
.include ../build/logic/redac_logic_gates.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param tbit=625n
.param edge=1n
* rst_n rises at 100 ns, and the first frame starts on the second or third clk_bit edge (0.94 or 1.56 us),
* so the codes change near mid-frame either way
.param frame=10u
.param change=6.25u

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}

* CLOCKS
Vclk_bit bit_src 0 pulse(0 {vdd} {tbit/2} {edge} {edge} {tbit/2 - edge} {tbit})
Xclk_bit bit_src 0 0 vbench vbench clk_bit sky130_fd_sc_hd__buf_2
* clk_cal is held low. With calibration idle the gate inside the IP is closed, so its edges would reach
* only the gate's clock pin, and at 16 MHz they would set the time step of the whole run.
Vclk_cal cal_src 0 0
Xclk_cal cal_src 0 0 vbench vbench clk_cal sky130_fd_sc_hd__buf_2

* RESET
Vrst rst_src 0 pwl(0 0 100n 0 {100n + edge} {vdd})
Xrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_1

* CODES
* 512, 300 and 700 in frames 0 to 2, each changed mid-frame before the frame that takes it. Over an
* ideal RC network, 300 and 700 draw on average the charge of all 1024 codes, to 0.1%.
.param c1={change} c2={change + frame}
Vcode0 s0 0 pwl(0 0 {c1} 0 {c1+edge} 0 {c2} 0 {c2+edge} 0)
Vcode1 s1 0 pwl(0 0 {c1} 0 {c1+edge} 0 {c2} 0 {c2+edge} 0)
Vcode2 s2 0 pwl(0 0 {c1} 0 {c1+edge} {vdd} {c2} {vdd} {c2+edge} {vdd})
Vcode3 s3 0 pwl(0 0 {c1} 0 {c1+edge} {vdd} {c2} {vdd} {c2+edge} {vdd})
Vcode4 s4 0 pwl(0 0 {c1} 0 {c1+edge} 0 {c2} 0 {c2+edge} {vdd})
Vcode5 s5 0 pwl(0 0 {c1} 0 {c1+edge} {vdd} {c2} {vdd} {c2+edge} {vdd})
Vcode6 s6 0 pwl(0 0 {c1} 0 {c1+edge} 0 {c2} 0 {c2+edge} 0)
Vcode7 s7 0 pwl(0 0 {c1} 0 {c1+edge} 0 {c2} 0 {c2+edge} {vdd})
Vcode8 s8 0 pwl(0 0 {c1} 0 {c1+edge} {vdd} {c2} {vdd} {c2+edge} 0)
Vcode9 s9 0 pwl(0 {vdd} {c1} {vdd} {c1+edge} 0 {c2} 0 {c2+edge} {vdd})
* about 2.3 kohm of source impedance per code line
Xr0 s0 code0 0 sky130_fd_pr__res_high_po w=1.41 l=10
Xr1 s1 code1 0 sky130_fd_pr__res_high_po w=1.41 l=10
Xr2 s2 code2 0 sky130_fd_pr__res_high_po w=1.41 l=10
Xr3 s3 code3 0 sky130_fd_pr__res_high_po w=1.41 l=10
Xr4 s4 code4 0 sky130_fd_pr__res_high_po w=1.41 l=10
Xr5 s5 code5 0 sky130_fd_pr__res_high_po w=1.41 l=10
Xr6 s6 code6 0 sky130_fd_pr__res_high_po w=1.41 l=10
Xr7 s7 code7 0 sky130_fd_pr__res_high_po w=1.41 l=10
Xr8 s8 code8 0 sky130_fd_pr__res_high_po w=1.41 l=10
Xr9 s9 code9 0 sky130_fd_pr__res_high_po w=1.41 l=10

* IP
* calibration and trim load idle, trim_in at 0
Xtop vdda vddd 0 clk_bit clk_cal rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cal_busy cal_done cal_fail trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7
+ trim_out8 trim_out9 trim_out10 trim_out11 valid vout redac_top

* LOADS
* 50 x 50 MIM: the rated 5 pF load
Xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* wire estimate, route of valid to the chip
cvalid valid 0 20f

* SUPPLY POWER
* frames 1 and 2, from the first valid to the third, after frame 0 has set every node
.csparam tstop={3*frame + 2u}
.csparam frame={frame}
.csparam tbit={tbit}
.csparam supply={vdd}
.csparam half={vdd/2}

* About 5500 transistors of logic make each iteration slow, so this average takes KLU, device bypass
* and a relaxed reltol in place of the reltol of 1e-4 that the linearity benches need. trtol stays at
* its default: at 50 the flops' internal nodes are integrated loosely enough that frames lose periods.
.option klu bypass=1 reltol=1e-3

.control
set num_threads=1
save i(vdda) i(vddd) v(valid)
* With no tmax, ngspice caps the time step at tstep, so tstep sets the run time.
tran 100n $&tstop

* A failed measure keeps its sentinel, which prints no figure.
let tfirst = 0
let tlast = 0
let idda = 1
let iddd = 1
meas tran tfirst when v(valid)=$&half rise=1
meas tran tlast when v(valid)=$&half rise=3
meas tran idda avg i(vdda) from=$&tfirst to=$&tlast
meas tran iddd avg i(vddd) from=$&tfirst to=$&tlast
* two frames of 16 periods each, as the logic ran them
let frames_ok = abs(tlast - tfirst - 2 * $&frame) lt $&tbit / 4
if frames_ok and tfirst gt 0 and idda lt 0 and iddd lt 0
  let vdda_uw = -idda * $&supply * 1e6
  let vddd_uw = -iddd * $&supply * 1e6
  let power_uw = vdda_uw + vddd_uw
  print vdda_uw vddd_uw power_uw
else
  echo "error: frames not converted as expected, or a supply measure failed"
end
rusage trantime tranpoints traniter
.endc
.end
