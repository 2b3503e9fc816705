* Three-state driver of the RC network with the T_del pull-low before release

.subckt redac_driver VDDA VSS bit rel out

* RELEASE ONE-SHOT
* T_del is an RC of the same res_high_po and MIM as the network, so T_del/RC holds over corners;
* 54 kohm with 0.4 pF gives about 19 ns at tt and 14.5 ns at ff_hot, four times the
* resistor's distributed settling at every corner
Xrelb rel VSS VSS VDDA VDDA relb sky130_fd_sc_hd__inv_1
XRd relb tdel VSS sky130_fd_pr__res_high_po_0p69 l=113
XCd tdel VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xreld tdel VSS VSS VDDA VDDA reld sky130_fd_sc_hd__inv_1

* GATE DRIVE
* one inverting mux per gate, so both edges of bit take the same path depth
Xmuxp bit VSS rel VSS VSS VDDA VDDA pgi sky130_fd_sc_hd__mux2i_1
Xmuxn bit reld rel VSS VSS VDDA VDDA ngi sky130_fd_sc_hd__mux2i_1
Xbufp pgi VSS VSS VDDA VDDA pg sky130_fd_sc_hd__buf_4
Xbufn ngi VSS VSS VDDA VDDA ng sky130_fd_sc_hd__buf_2

* OUTPUT STAGE
* stacks of two: the off stack leaks under 0.1 nA into the held node at ff 85 C
* hvt PMOS 2 x 48 um: 160 ohm at tt, within about 60 ohm of the NMOS at every corner
XP1 VDDA pg p1 VDDA sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 nf=8 ad=9.66 as=7.92 pd=63.22 ps=50.64
XP2 p1 pg out VDDA sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 nf=8 ad=9.66 as=7.92 pd=63.22 ps=50.64
* NMOS 2 x 10 um: 150 ohm at tt, nearly flat over corners
XN1 out ng n1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24
XN2 n1 ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24

.ends redac_driver
