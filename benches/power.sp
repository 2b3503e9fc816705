* power: five frames of continuous conversion, the logic as kit cells, calibration idle
.include ../cells/redac_top.spice
.include ../build/logic/redac_logic_gates.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param tbit=625n
.param tcal=62.5n
.param edge=1n
* rst_n rises at 100 ns, so the first frame starts on the third clk_bit edge at 1.5625 us
.param first=1.5625u
.param frame=10u
.param change={first + frame/2}

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}

* CLOCKS
Vclk_bit bit_src 0 pulse(0 {vdd} {tbit/2} {edge} {edge} {tbit/2 - edge} {tbit})
Xclk_bit bit_src 0 0 vbench vbench clk_bit sky130_fd_sc_hd__buf_2
* clk_cal is offset by 7 ns, so no edge falls on a clk_bit edge
Vclk_cal cal_src 0 pulse(0 {vdd} {7n + tcal/2} {edge} {edge} {tcal/2 - edge} {tcal})
Xclk_cal cal_src 0 0 vbench vbench clk_cal sky130_fd_sc_hd__buf_2

* RESET
Vrst rst_src 0 pwl(0 0 100n 0 {100n + edge} {vdd})
Xrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_1

* CODES
* 512, 300, 700, 100 and 900 in frames 0 to 4, each changed mid-frame before the frame that takes it
.param c1={change} c2={change + frame} c3={change + 2*frame} c4={change + 3*frame}
Vcode0 s0 0 pwl(0 0 {c1} 0 {c1+edge} 0 {c2} 0 {c2+edge} 0 {c3} 0 {c3+edge} 0 {c4} 0 {c4+edge} 0)
Vcode1 s1 0 pwl(0 0 {c1} 0 {c1+edge} 0 {c2} 0 {c2+edge} 0 {c3} 0 {c3+edge} 0 {c4} 0 {c4+edge} 0)
Vcode2 s2 0 pwl(0 0 {c1} 0 {c1+edge} {vdd} {c2} {vdd} {c2+edge} {vdd} {c3} {vdd} {c3+edge} {vdd} {c4} {vdd} {c4+edge} {vdd})
Vcode3 s3 0 pwl(0 0 {c1} 0 {c1+edge} {vdd} {c2} {vdd} {c2+edge} {vdd} {c3} {vdd} {c3+edge} 0 {c4} 0 {c4+edge} 0)
Vcode4 s4 0 pwl(0 0 {c1} 0 {c1+edge} 0 {c2} 0 {c2+edge} {vdd} {c3} {vdd} {c3+edge} 0 {c4} 0 {c4+edge} 0)
Vcode5 s5 0 pwl(0 0 {c1} 0 {c1+edge} {vdd} {c2} {vdd} {c2+edge} {vdd} {c3} {vdd} {c3+edge} {vdd} {c4} {vdd} {c4+edge} 0)
Vcode6 s6 0 pwl(0 0 {c1} 0 {c1+edge} 0 {c2} 0 {c2+edge} 0 {c3} 0 {c3+edge} {vdd} {c4} {vdd} {c4+edge} 0)
Vcode7 s7 0 pwl(0 0 {c1} 0 {c1+edge} 0 {c2} 0 {c2+edge} {vdd} {c3} {vdd} {c3+edge} 0 {c4} 0 {c4+edge} {vdd})
Vcode8 s8 0 pwl(0 0 {c1} 0 {c1+edge} {vdd} {c2} {vdd} {c2+edge} 0 {c3} 0 {c3+edge} 0 {c4} 0 {c4+edge} {vdd})
Vcode9 s9 0 pwl(0 {vdd} {c1} {vdd} {c1+edge} 0 {c2} 0 {c2+edge} {vdd} {c3} {vdd} {c3+edge} 0 {c4} 0 {c4+edge} {vdd})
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
* the last four frames, after the first has set every node
.meas tran idda avg i(vdda) from={first + frame} to={first + 5*frame}
.meas tran iddd avg i(vddd) from={first + frame} to={first + 5*frame}
.meas tran vdda_uw param='abs(idda)*vdd*1e6'
.meas tran vddd_uw param='abs(iddd)*vdd*1e6'
.meas tran power_uw param='vdda_uw + vddd_uw'

* About 5500 transistors of logic make each iteration slow, so this average takes KLU, device bypass
* and a relaxed reltol in place of the reltol of 1e-4 that the linearity benches need.
.option klu bypass=1 reltol=1e-3 trtol=50

.control
set num_threads=1
save i(vdda) i(vddd) v(vout) v(valid)
tran 1n 51.5625u 0 5n
rusage trantime tranpoints traniter
wrdata power_vout.txt v(vout) v(valid)
.endc
.end
