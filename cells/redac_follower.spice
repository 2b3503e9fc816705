.subckt redac_follower VDDA VSS ibias inp inn out rated_load=0

* SIZES
* rated_load=0 sizes the cell for the sampling switch and 1 pF hold capacitor, rated_load=1 for the
* 5 pF rated load. Currents count units of 0.25 uA at tt, each a PMOS or NMOS 4/8 at the reference's
* density, so every current source saturates in about 0.15 V.
* first follower: 0.5 uA tail over 0.2 pF for 2 V/us; 3.25 uA output stage so a rising step on
* 1.2 pF slews no slower than the first stage and settles in 1.2 us at ss_cold
* second follower: 0.375 uA tail over 0.25 pF for 1.5 V/us, degenerated to keep the crossover on
* 5 pF near 2 MHz; the output sink is small so its gate leaves the Miller zero's pole high
.param pair_w={rated_load ? 4 : 8}
.param degen_l={rated_load ? 95 : 20}
.param tail_n={rated_load ? 1.5 : 2}
.param fold_n={rated_load ? 2 : 3}
.param out_n={rated_load ? 6.5 : 13}
.param mirror_l={rated_load ? 4 : 2}
.param sink_w={rated_load ? 3 : 5.5}
.param sink_l={rated_load ? 1 : 2}
.param cc_side={rated_load ? 11.2 : 10}
.param rz_l={rated_load ? 600 : 150}
.param tail_w={4*tail_n}
.param fold_w={2*fold_n}
.param out_w={4*out_n}

* BIAS
* 1 uA reference in four 4/8 fingers
Xref vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=4 ad=4.64 as=4.64 pd=35.44 ps=35.44
* 200 kohm: cascode gate 0.2 V under vbp with no extra branch
Xrcas vbp ibias VSS sky130_fd_pr__res_high_po w=1.41 l=867
* 0.125 uA sets the NMOS density
Xpn vbn vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NATIVE INPUT PAIR
* nvt: the source rides near the gate, so the pair alone covers 0.2 V to VDD - 0.3 V; 8 um puts the
* first follower's floor lowest, 4 um halves the overlap on the hold node
X1a fa inp sa VSS sky130_fd_pr__nfet_03v3_nvt w={pair_w} l=0.9 ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}
X1b fb inn sb VSS sky130_fd_pr__nfet_03v3_nvt w={pair_w} l=0.9 ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}
* degeneration lowers the crossover without lowering the slew rate; 95 kohm takes a third off gm,
* about 20 mV at the bottom of the range
Xra sa tail VSS sky130_fd_pr__res_high_po w=0.35 l={degen_l}
Xrb sb tail VSS sky130_fd_pr__res_high_po w=0.35 l={degen_l}
Xt tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w={tail_w} l=8 ad={0.29*tail_w} as={0.29*tail_w} pd={2*tail_w+0.58} ps={2*tail_w+0.58}

* FOLDED CASCODE
* each folding source carries more than the whole tail, so a slewing pair never starves its cascode
Xpa fa vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={fold_w} l=4 ad={0.29*fold_w} as={0.29*fold_w} pd={2*fold_w+0.58} ps={2*fold_w+0.58}
Xpb fb vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={fold_w} l=4 ad={0.29*fold_w} as={0.29*fold_w} pd={2*fold_w+0.58} ps={2*fold_w+0.58}
* 1/2 leaves the folding sources 0.14 to 0.2 V and the native pair at least 0.17 V at the top of
* the range; a wide cascode starves the pair at ff_hot, a long one puts a pole on the folding node
Xca o1 ibias fa VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb dm ibias fb VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um long in the second follower for loop gain with its short output sink
Xna o1 dm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l={mirror_l} ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb dm dm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l={mirror_l} ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOW-RANGE PMOS PAIR
* steering device 20 times the pair's W/L keeps the pair off above 0.2 V at every corner
Xpt ptail vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsteer VSS VSS ptail VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
X2a o1 inp ptail VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
X2b dm inn ptail VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT STAGE
Xo out o1 VSS VSS sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l} ad={0.29*sink_w} as={0.29*sink_w} pd={2*sink_w+0.58} ps={2*sink_w+0.58}
Xop out vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={out_w} l=8 ad={0.29*out_w} as={0.29*out_w} pd={2*out_w+0.58} ps={2*out_w+0.58}

* COMPENSATION
* 0.2 pF and 0.25 pF; the zero resistor (150 and 600 kohm) sits near the output pole with the own
* load. Narrow poly keeps the resistor's capacitance off the compensation node.
Xrz out zc VSS sky130_fd_pr__res_high_po w=0.35 l={rz_l}
Xcc zc o1 sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}

* WIRE ESTIMATES
Cwo1 o1 VSS 3f
Cwout out VSS 5f
Cwfold fa VSS 2f
Cwfoldb fb VSS 2f

.ends redac_follower
