.subckt redac_bias VDDA VSS ib_first ib_second ib_sink

* CORE
* lvt, 4/4: fits beside the NMOS gate drop at 1.62 V and -40 C
xmp1 nbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5/4: weak inversion at 240 nA, L for line regulation
xmn1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 40/4: eight times xmn1, about 76 mV across the resistor
xmn2 pbias nbias rs VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* REFERENCE RESISTOR
* 10 x 145 um of 1.41 um poly, about 330 kohm: 1 uA out at tt
xr1 rs r1 VSS sky130_fd_pr__res_high_po w=1.41 l=145
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=145
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=1.41 l=145
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=1.41 l=145
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=1.41 l=145
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=1.41 l=145
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=1.41 l=145
xr8 r7 r8 VSS sky130_fd_pr__res_high_po w=1.41 l=145
xr9 r8 r9 VSS sky130_fd_pr__res_high_po w=1.41 l=145
xr10 r9 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=145

* START-UP
* The pull-up gate sits on nbias, so it is fully on with the core off and drops to
* about 17 nA at tt once the core runs; xsd then holds kick low and xkick turns off.
* hvt 3 x 0.42/20: under 80 nA at ff_hot while running
xpu1 kick nbias pu1 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu2 pu1 nbias pu2 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu3 pu2 nbias VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2/4: sinks several times the pull-up at every corner
xsd kick nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42/1: a short kick is enough
xkick pbias kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUTS
* 20/4: four times xmn1, 1 uA
xout1 ib_first nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout2 ib_second nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1.1/4: about 40 nA, which the sink divides to 10 nA
xout3 ib_sink nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=4 ad=0.32 as=0.32 pd=2.78 ps=2.78

* WIRING
* wire estimate
cw1 nbias VSS 20f
* wire estimate
cw2 pbias VSS 20f
* wire estimate, routes to the followers and the sink
cw3 ib_first VSS 50f
cw4 ib_second VSS 50f
cw5 ib_sink VSS 50f
.ends redac_bias
