.subckt redac_follower VDDA VSS ibias inp inn out

* BIAS
* unit current source is lvt 1/8 at 0.25 uA, so 1 uA in the reference is four fingers
Xref vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
* 200 kohm: cascode gate 0.2 V under vbp with no extra branch
Xrcas vbp ibias VSS sky130_fd_pr__res_high_po w=1.41 l=867
Xpn vbn vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbn vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NATIVE INPUT PAIR
* nvt 8/0.9: source rides near the gate, so the pair alone covers 0.2 V to VDD - 0.3 V
X1a fa inp tail VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
X1b fb inn tail VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.5 uA tail, under the 0.75 uA folding source so a slewing pair never starves its cascode
Xt tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* FOLDED CASCODE
* 0.75 uA each, 0.5 uA left for the folded branch
Xpa fa vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
Xpb fb vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
* same density as the reference, so the folding node sits about 0.2 V under VDDA
Xca o1 ibias fa VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb dm ibias fb VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xna o1 dm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb dm dm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOW-RANGE PMOS PAIR
* steering device 20 times the pair's W/L keeps the pair off above 0.2 V at every corner
Xpt ptail vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer VSS VSS ptail VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
X2a o1 inp ptail VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
X2b dm inn ptail VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT STAGE
* four mirror fingers at 2 uA, matched to Xna so the systematic offset stays flat
Xo out o1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
Xop out vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64

* COMPENSATION
* 200 kohm puts the zero near the second pole with the 5 pF rated load
Xrz out zc VSS sky130_fd_pr__res_high_po w=1.41 l=866
* 16 x 16: 0.51 pF
Xcc zc o1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* WIRE ESTIMATES
Cwo1 o1 VSS 3f
Cwout out VSS 5f
Cwfold fa VSS 2f
Cwfoldb fb VSS 2f

.ends redac_follower
