* Capacitor trim bank: twelve sub-binary MIM weights, bottom-plate NMOS switches

.subckt redac_trim VSS node t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11

* BIT 0
* two units in series: one unit of this weight would sit near the 1 um MIM minimum and spread more
* across the cap corners
XC0a node m0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XC0b m0 b0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
* always off: gives the floating middle plate a DC path to VSS
XK0 m0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width: the smaller weights settle in well under 1 ns
XS0 b0 t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 1
* bits 1 to 6 sized on the extracted core: an off bit leaves 3.7 to 6.7 fF of bottom-plate line in
* series with its MIM, which takes a larger share of a small weight
XC1 node b1 sky130_fd_pr__cap_mim_m3_1 w=1.265 l=1.265
XS1 b1 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 2
XC2 node b2 sky130_fd_pr__cap_mim_m3_1 w=1.655 l=1.655
XS2 b2 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 3
XC3 node b3 sky130_fd_pr__cap_mim_m3_1 w=2.155 l=2.155
XS3 b3 t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 4
XC4 node b4 sky130_fd_pr__cap_mim_m3_1 w=2.87 l=2.87
XS4 b4 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 5
XC5 node b5 sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4.02
XS5 b5 t5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 6
XC6 node b6 sky130_fd_pr__cap_mim_m3_1 w=5.505 l=5.505
XS6 b6 t6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 7
* bits 7 to 11 at radix 1.9 in area
XC7 node b7 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XS7 b7 t7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 8
XC8 node b8 sky130_fd_pr__cap_mim_m3_1 w=10.753 l=10.753
XS8 b8 t8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 9
XC9 node b9 sky130_fd_pr__cap_mim_m3_1 w=14.879 l=14.879
XS9 b9 t9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 10
XC10 node b10 sky130_fd_pr__cap_mim_m3_1 w=20.567 l=20.567
* 0.55 um keeps this time constant near the MSB's
XS10 b10 t10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* BIT 11
XC11 node b11 sky130_fd_pr__cap_mim_m3_1 w=28.406 l=28.406
* 1 um: 0.8 kohm with 1.63 pF is 1.3 ns against the 625 ns bit; L 0.18 for lower off leakage
XS11 b11 t11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends redac_trim
