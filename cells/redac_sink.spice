.subckt redac_sink VDDA VSS en ibias node

* ENABLE INVERTER
xinvp enb en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE MIRROR
* four 1/4 diodes against one 1/4 mirror: divides the reference by four;
* equal widths because narrow PMOS runs far stronger per um
xdiode1 ibias ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode2 ibias ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode3 ibias ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode4 ibias ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror pm ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpen gate enb pm VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT
* 0.42/8 each: 10 nA one to one, and little subthreshold leakage when off
xngate gate gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnoff gate enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnout mid gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The switch sits on node so that off the node sees one small drain, and the
* stack of two off devices keeps leakage low at 85 C.
xswitch node en mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The switch's turn-off leaves mid near -0.15 V and leakage moves it between enables, so the
* charge drawn from the node at the next start would depend on the time since the last one.
xmidreset mid enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRING
* wire estimate
cw1 gate VSS 5f
.ends redac_sink
