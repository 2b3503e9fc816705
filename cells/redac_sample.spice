.subckt redac_sample VDDA VSS samp in hold vout

* PHASE GENERATOR
* gn and gp drive the inner gates, go and gop the outer gates, mn and mp the middle-node drive.
* gn rises only once mp has risen through two delay cells, and mn only once x, the inverse of
* gop, has fallen through two, so the middle-node drive and the switch's gates are never on
* together; one delay cell left 0.25 ns between them at ff_hot
Xand samp mpd VSS VSS VDDA VDDA gn sky130_fd_sc_hd__and2_1
Xinvg gn VSS VSS VDDA VDDA gp sky130_fd_sc_hd__inv_1
* go is gn with its falling edge held back one delay cell: the outer gates open once the inner
* gates are off and close with them, so the outer gate's channel charge lands on mid after hold
* is cut off
Xdlyo gn VSS VSS VDDA VDDA gnd1 sky130_fd_sc_hd__dlygate4sd3_1
Xoro gn gnd1 VSS VSS VDDA VDDA go sky130_fd_sc_hd__or2_1
Xinvo go VSS VSS VDDA VDDA gop sky130_fd_sc_hd__inv_1
* from gop, so the drive waits for the outer gates, the last to open
Xinvx gop VSS VSS VDDA VDDA x sky130_fd_sc_hd__inv_1
Xdlyx1 x VSS VSS VDDA VDDA xd1 sky130_fd_sc_hd__dlygate4sd3_1
Xdlyx2 xd1 VSS VSS VDDA VDDA xd sky130_fd_sc_hd__dlygate4sd3_1
Xnor samp xd VSS VSS VDDA VDDA mn sky130_fd_sc_hd__nor2_1
Xinvm mn VSS VSS VDDA VDDA mp sky130_fd_sc_hd__inv_1
Xdlym1 mp VSS VSS VDDA VDDA mpd1 sky130_fd_sc_hd__dlygate4sd3_1
Xdlym2 mpd1 VSS VSS VDDA VDDA mpd sky130_fd_sc_hd__dlygate4sd3_1

* OUTER GATE
* lvt 0.84: conducts across 0..VDD at ss_cold, and 0.42 dummies stay in their bin
* PMOS L = 1: with in 12 mV under VDDA its off drive is 12 mV, and it leaks 3.7 nA into mid at
* ff 85 C where L = 0.35 leaked 290 nA
Xon in go mid VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xop in gop mid VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INNER GATE
Xhn mid gn hold VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhp mid gp hold VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DUMMIES
* driven in antiphase, take back the inner gate's channel charge; 0.5 um, about 0.6 of the gate,
* the share of its charge that reaches the hold capacitor
Xdn hold gp hold VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdp hold gn hold VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTER DUMMIES
* half size, driven in antiphase, take back the outer gate's charge on the middle node
Xdon mid gop mid VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdop mid go mid VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MIDDLE NODE DRIVE
* on in hold, so the inner gate sees the few millivolts between hold and vout
Xmn vout mn mid VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp vout mp mid VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD CAPACITOR
* 22.4 x 22.4: 1 pF
Xch hold VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends redac_sample
