.subckt redac_follower VDDA VSS ibias inp inn out rated_load=0

* SIZES
* rated_load=0 sizes the cell for the sampling switch and 1 pF hold capacitor, rated_load=1 for the
* 5 pF rated load. Currents count units of 0.25 uA at tt, each a PMOS or NMOS 4/8 at the reference's
* density, so every current source saturates in about 0.15 V.
* first follower: 0.5 uA tail over 0.33 pF; the class-AB output idles near 2.9 uA and drives the
* hold capacitor hard in both directions
* second follower: 0.5 uA tail over 0.34 pF, degenerated to keep the crossover on 5 pF near 1 MHz;
* the output idles near 2.7 uA, and either output device can take several uA
.param pair_w={rated_load ? 4 : 8}
.param degen_l={rated_load ? 300 : 20}
.param tail_n={rated_load ? 2 : 2}
.param fold_n={rated_load ? 3 : 3}
.param mirror_l={rated_load ? 4 : 2}
.param opu_w={rated_load ? 0.75 : 1.5}
.param snu_w={rated_load ? 0.5 : 0.69}
.param sink_l={rated_load ? 0.7 : 2}
.param cc_side={rated_load ? 9 : 10}
.param ccp_side={rated_load ? 9.5 : 8}
.param rz_l={rated_load ? 500 : 200}
.param rzp_l={rated_load ? 380 : 300}
.param tail_w={4*tail_n}
.param fold_w={4*fold_n}
.param stack_w=3.5
.param top_w=4
.param top_l={rated_load ? 1 : 0.5}
.param casc_w={rated_load ? 8 : 4}

* BIAS
* 1 uA reference in four 4/8 fingers
Xref vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=4 ad=4.64 as=4.64 pd=35.44 ps=35.44
* 90 kohm: cascode gate 90 mV under vbp with no extra branch
Xrcas vbp ibias VSS sky130_fd_pr__res_high_po w=1.41 l=390
* 0.125 uA sets the NMOS density
Xpn vbn vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NATIVE INPUT PAIR
* nvt: the source rides near the gate, so the pair alone covers 0.2 V to VDD - 0.3 V; 8 um puts the
* first follower's floor lowest, 4 um halves the overlap on the hold node
X1a fa inp sa VSS sky130_fd_pr__nfet_03v3_nvt w={pair_w} l=0.9 ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}
X1b fb inn sb VSS sky130_fd_pr__nfet_03v3_nvt w={pair_w} l=0.9 ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}
* degeneration lowers the crossover without lowering the slew rate; 300 kohm takes about 60% off
* gm for 85 mV at the bottom of the range
Xra sa tail VSS sky130_fd_pr__res_high_po w=0.35 l={degen_l}
Xrb sb tail VSS sky130_fd_pr__res_high_po w=0.35 l={degen_l}
Xt tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w={tail_w} l=8 ad={0.29*tail_w} as={0.29*tail_w} pd={2*tail_w+0.58} ps={2*tail_w+0.58}

* FOLDED CASCODE
* At ff_hot and the top of the range the folding source shares about 0.38 V with the native pair
* and the output PMOS's 0.44 V gate drop with the cascode, so all three run near the edge of
* saturation. L = 8 keeps the folding sources' output resistance there. Each folding source carries
* 0.85 to 0.97 of its follower's tail, so a pair slewing with its whole tail briefly starves one
* cascode.
Xpa fa vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={fold_w} l=8 ad={0.29*fold_w} as={0.29*fold_w} pd={2*fold_w+0.58} ps={2*fold_w+0.58}
Xpb fb vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={fold_w} l=8 ad={0.29*fold_w} as={0.29*fold_w} pd={2*fold_w+0.58} ps={2*fold_w+0.58}
* 4/2 and 8/2: a low density gives the cascode a small saturation voltage. A wide cascode alone
* lowers the folding node and starves the native pair at the top of the range, so the cascode gate
* sits only 90 mV under vbp. o1p sits a PMOS gate drop under VDDA, so the output PMOS must not be
* too wide or this cascode loses its drain voltage at ff_hot
Xca o1p ibias fa VDDA sky130_fd_pr__pfet_01v8_lvt w={casc_w} l=2 ad={0.29*casc_w} as={0.29*casc_w} pd={2*casc_w+0.58} ps={2*casc_w+0.58}
Xcb dm ibias fb VDDA sky130_fd_pr__pfet_01v8_lvt w={casc_w} l=2 ad={0.29*casc_w} as={0.29*casc_w} pd={2*casc_w+0.58} ps={2*casc_w+0.58}
* Self-cascoded mirror: the wide, short upper device holds the lower one's drain, which keeps the
* first stage's gain where the output stage loses its own near either end of the range. The second
* follower's 4 um lower devices add gain for its short output sink; at 10 um the mirror's pole took
* about 5 degrees of margin on 5 pF at ss devices, res and cap low and -40 C.
Xna na dm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l={mirror_l} ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnat o1n dm na VSS sky130_fd_pr__nfet_01v8 w={top_w} l={top_l} ad={0.29*top_w} as={0.29*top_w} pd={2*top_w+0.58} ps={2*top_w+0.58}
Xnb nb dm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l={mirror_l} ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbt dm dm nb VSS sky130_fd_pr__nfet_01v8 w={top_w} l={top_l} ad={0.29*top_w} as={0.29*top_w} pd={2*top_w+0.58} ps={2*top_w+0.58}

* LOW-RANGE PMOS PAIR
* steering device 20 times the pair's W/L keeps the pair off above 0.2 V at every corner
Xpt ptail vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsteer VSS VSS ptail VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
X2a o1n inp ptail VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
X2b dm inn ptail VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CLASS-AB OUTPUT STAGE
* The floating pair carries the mirror branch between the two output gates. Its gates sit two
* diode drops from each rail, so the output devices idle at a current set by the stacks and
* either one can be driven far past it.
* Each output device is eight unit fingers, and each stack's diode is one more of the same finger,
* so the idle current is eight times the stack's at equal density in the floating pair: lvt 0.75/2
* and 1.5/2 PMOS, 0.5/0.7 and 0.69/2 NMOS; the second follower's shorter sink gains about a degree of
* margin on 5 pF. L = 2 keeps o1p's drop under 0.45 V for the cascode at
* ff_hot, and a short L keeps the gate's pole clear of the crossover.
Xop1 out o1p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={opu_w} l=2 ad={0.29*opu_w} as={0.29*opu_w} pd={2*opu_w+0.58} ps={2*opu_w+0.58}
Xop2 out o1p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={opu_w} l=2 ad={0.29*opu_w} as={0.29*opu_w} pd={2*opu_w+0.58} ps={2*opu_w+0.58}
Xop3 out o1p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={opu_w} l=2 ad={0.29*opu_w} as={0.29*opu_w} pd={2*opu_w+0.58} ps={2*opu_w+0.58}
Xop4 out o1p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={opu_w} l=2 ad={0.29*opu_w} as={0.29*opu_w} pd={2*opu_w+0.58} ps={2*opu_w+0.58}
Xop5 out o1p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={opu_w} l=2 ad={0.29*opu_w} as={0.29*opu_w} pd={2*opu_w+0.58} ps={2*opu_w+0.58}
Xop6 out o1p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={opu_w} l=2 ad={0.29*opu_w} as={0.29*opu_w} pd={2*opu_w+0.58} ps={2*opu_w+0.58}
Xop7 out o1p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={opu_w} l=2 ad={0.29*opu_w} as={0.29*opu_w} pd={2*opu_w+0.58} ps={2*opu_w+0.58}
Xop8 out o1p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={opu_w} l=2 ad={0.29*opu_w} as={0.29*opu_w} pd={2*opu_w+0.58} ps={2*opu_w+0.58}
Xo1 out o1n VSS VSS sky130_fd_pr__nfet_01v8 w={snu_w} l={sink_l} ad={0.29*snu_w} as={0.29*snu_w} pd={2*snu_w+0.58} ps={2*snu_w+0.58}
Xo2 out o1n VSS VSS sky130_fd_pr__nfet_01v8 w={snu_w} l={sink_l} ad={0.29*snu_w} as={0.29*snu_w} pd={2*snu_w+0.58} ps={2*snu_w+0.58}
Xo3 out o1n VSS VSS sky130_fd_pr__nfet_01v8 w={snu_w} l={sink_l} ad={0.29*snu_w} as={0.29*snu_w} pd={2*snu_w+0.58} ps={2*snu_w+0.58}
Xo4 out o1n VSS VSS sky130_fd_pr__nfet_01v8 w={snu_w} l={sink_l} ad={0.29*snu_w} as={0.29*snu_w} pd={2*snu_w+0.58} ps={2*snu_w+0.58}
Xo5 out o1n VSS VSS sky130_fd_pr__nfet_01v8 w={snu_w} l={sink_l} ad={0.29*snu_w} as={0.29*snu_w} pd={2*snu_w+0.58} ps={2*snu_w+0.58}
Xo6 out o1n VSS VSS sky130_fd_pr__nfet_01v8 w={snu_w} l={sink_l} ad={0.29*snu_w} as={0.29*snu_w} pd={2*snu_w+0.58} ps={2*snu_w+0.58}
Xo7 out o1n VSS VSS sky130_fd_pr__nfet_01v8 w={snu_w} l={sink_l} ad={0.29*snu_w} as={0.29*snu_w} pd={2*snu_w+0.58} ps={2*snu_w+0.58}
Xo8 out o1n VSS VSS sky130_fd_pr__nfet_01v8 w={snu_w} l={sink_l} ad={0.29*snu_w} as={0.29*snu_w} pd={2*snu_w+0.58} ps={2*snu_w+0.58}
* 1.25/1, twins of the stacks' upper diodes; each carries half the branch, near the stack's current
Xfp o1n vfp o1p VDDA sky130_fd_pr__pfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
Xfn o1p vfn o1n VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08

* PMOS STACK
* 3.5/8 at vbn: about 0.27 uA at tt, which sets the idle current
Xsp1 sp1 sp1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={opu_w} l=2 ad={0.29*opu_w} as={0.29*opu_w} pd={2*opu_w+0.58} ps={2*opu_w+0.58}
Xsp2 vfp vfp sp1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
Xspi vfp vbn VSS VSS sky130_fd_pr__nfet_01v8 w={stack_w} l=8 ad={0.29*stack_w} as={0.29*stack_w} pd={2*stack_w+0.58} ps={2*stack_w+0.58}

* NMOS STACK
Xsni vfn vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={stack_w} l=8 ad={0.29*stack_w} as={0.29*stack_w} pd={2*stack_w+0.58} ps={2*stack_w+0.58}
Xsn2 vfn vfn sn1 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
Xsn1 sn1 sn1 VSS VSS sky130_fd_pr__nfet_01v8 w={snu_w} l={sink_l} ad={0.29*snu_w} as={0.29*snu_w} pd={2*snu_w+0.58} ps={2*snu_w+0.58}

* COMPENSATION
* Each output gate has its own Miller capacitor and zero resistor, because the floating pair is
* too weak a path to hold the other gate near the crossover. The first follower takes 200 and
* 130 fF with 200 and 300 kohm, the second 160 and 180 fF with 0.46 and 0.35 Mohm. The second
* follower's zeros sit near 2.1 and 2.5 MHz at tt: with larger capacitors or resistors a slower
* slew and its pole-zero doublet leave a tail still moving vout one period after valid at ss and
* 85 C, and with smaller ones the margin on 5 pF falls under 60 degrees where res and cap are low
* and the devices slow and cold.
* Narrow poly keeps the resistor's capacitance off the gate nodes.
Xrz out zc VSS sky130_fd_pr__res_high_po w=0.35 l={rz_l}
Xcc zc o1n sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
Xrzp out zcp VSS sky130_fd_pr__res_high_po w=0.35 l={rzp_l}
Xccp zcp o1p sky130_fd_pr__cap_mim_m3_1 w={ccp_side} l={ccp_side}

* WIRE ESTIMATES
Cwo1p o1p VSS 3f
Cwo1n o1n VSS 3f
Cwout out VSS 5f
Cwfold fa VSS 2f
Cwfoldb fb VSS 2f

.ends redac_follower
