# Design failures

Every figure here is from the schematic. The first four entries come from block runs made by hand outside signoff, the rest from `signoff sim` of the bench named, or from that bench's deck run by hand where the entry says so.

- **T_del from kit delay cells.** A chain of sky130_fd_sc_hd delay cells gave only 0.26 to 0.36 ns a cell, so 14 ns or more would need dozens of cells. The pull-low is now an RC one-shot of res_high_po and MIM between two kit inverters: 17.8 ns at tt, 22.2 ns at ss_cold and 17.9 ns at ff_hot.
- **Driver off leakage.** A stack of regular pfet_01v8 leaked 2.8 nA into the held node at ff and 85 C. An hvt stack of two leaks 37 pA there.
- **Transient accuracy.** Without a maximum step, a three-frame run of the core was 1.9 mV off. A 10 ns maximum step stays within 20 uV of a 0.5 ns one.
- **First follower settling.** In the whole circuit the first follower slews at about 0.3 V/us in both directions with its real load, so a full-scale step just before release is not followed within the 1.8 us tracking window (code 512 after a clear: 0.70 V held against 0.87 V on the node, schematic run of the analog blocks at tt). Both followers were redesigned, each for its own load (entries below).
- **Function bench under signoff.** The command bench never passed the kit's standard cells to its decks, so every run stopped at `unknown subckt ... sky130_fd_sc_hd__buf_1` and the function rows had no value. The bench now adds every kit cell that its decks and the signoff netlist use.
- **T_del short at ff_hot.** The driver bench, with the kit buffers on rel, gave 13.6 ns at ff_hot, under the 14 ns that the resistor's distributed settling needs. The one-shot resistor went from 105 um to 113 um: 14.5 ns at ff_hot, 19.1 ns at tt and 29.6 ns at ss_cold (driver bench through signoff sim, schematic).
- **Folding sources in triode.** The first cut's folding PMOS sources ran at 1/8 of the reference's density and sat in triode at 0.16 V, which halved the follower's gain-bandwidth. The current sources now run at the reference's density (4/8 a unit) with l = 4 on the folding pair.
- **Cascode pole and headroom.** An 8/8 cascode put about 150 fF on the folding node, a pole near 5 MHz, and a short wide one left the native pair 7 mV of drain headroom at the top of the range at ff_hot (61 dB of loop gain). A 1/2 cascode balances the two.
- **Second follower's sink pole.** A 70 fF output-sink gate behind a large zero resistor put a pole near 3.6 MHz. The sink is now 3/1.
- **Held level after a full-range drop.** At ss_cold vout still lagged 0.25 V when the switch opened and the held level moved 0.30 LSB. A degenerated input pair gives the second follower 1.5 V/us without raising its crossover.
- **Rising step overshoot.** A class-A output source slower than the first stage left 5 LSB of error at 1.2 us at ss_cold. The first follower's output source is now 3.25 uA.
- **Chain settling figure.** The chain bench compared the hold capacitor with a node that was itself still settling. The figure is now taken against the RC node at the same instant.
- **First frame of the search deck.** The trim search read V(511) from the first frame after the operating point, which at tt came out 1.6 mV (0.9 LSB) under the same conversion one frame later. The search then settled on a trim whose held mid-code step was 0.27 LSB against 1.10 LSB for its own node. The search deck now converts a code-0 frame first, as the logic does after every trim change.
- **Trapezoidal ringing.** With ngspice's default trapezoidal integration, three identical conversions of 511 at ff_hot differed by up to 1.8 mV, because the steps at the driver's one-shot edges ring. The trim search, which resolves 0.1 mV of second difference, was steered by that noise. Every bench now runs with gear integration, which repeats identical frames to within 2 uV.
- **Bank short at the passive crossing.** With ss devices, res and cap low and -40 C, the search ran the bank to 4095 and the mid-code step stayed at 6.1 LSB (crossings run, schematic), so the node needed about 0.7% more capacitance than the bank's top. The fixed MIM went from 40.5 to 41.7 um square (about 0.2 pF more). The search now picks 3937 there and 83 with ff devices, res and cap high at 85 C, both inside the bank.
- **Power bench in a clean clone.** The power deck includes the logic's gate netlist, which make never built, so the row had no value. `make all` now builds it from the RTL.
- **Power run time.** A 1 ns maximum step and the 16 MHz clk_cal edges kept a five-frame run going past 18 CPU-minutes. The deck now steps at 100 ns at most and holds clk_cal low, which leaves out only the closed clock gate's input pin. A looser trtol made the transistor-level logic run 14-period frames, so trtol stays at its default and the deck checks that each measured frame is 16 periods.
- **Start-up that stops early.** A start-up run that stopped before its end could read as settled. It now counts the whole window, as a dead output does.
- **Held level after a code-0 frame.** The function bench's first conversion of 511 after a trim change held 0.48 LSB under the next one at ff_hot. The node itself differed by only 0.12 mV between the two frames (whole circuit, schematic, node saved by hand), so the difference is the output chain's history after a rise from 0 V, the same mechanism as the chain_history row.
- **History at the crossings.** At ff, 85 C and 1.62 V the second follower's class-A pull-up slewed only 0.2 to 0.3 V/us on 5 pF, and one code held after a full-scale rise sat 0.40 LSB away from the same code held after a small step (chain bench at the crossing). Both followers now have a class-AB output, a floating pair between the two output gates with a Miller capacitor and zero on each gate. The same figure is now 0.0025 LSB there and at most 0.18 LSB at every crossing.
- **Class-AB compensation.** With one Miller capacitor on the NMOS output gate only, the floating pair could not carry the PMOS gate and the second follower had 28 to 43 degrees on 5 pF. Each output gate now has its own capacitor and zero.
- **Class-AB output offset.** A 7.2/1 lvt output PMOS put its gate too near the cascode source and gave a 30 mV chain offset at ff_hot. The output PMOS devices are now 3/2 and 6/2, for 2 to 5 mV.
- **Calibration-sign detuning stalled.** The first cut's secant on the bit period stopped at +0.27 LSB at ss_cold because trapezoidal steps made the node's error jump by up to 0.4 mV between neighbouring bit periods, and the deck then printed that a discharge missed its window, which it had not. The bench now brackets the detuning, runs with gear at reltol 1e-5, and reports a failed detuning as such.
- **Node read after the sink started.** Times passed through ngspice's control language keep six digits, so a node read at the sink start at ff_hot landed after the sink's charge-sharing step and reported +0.64 LSB of error. The calsign bench reads the node 10 ns before each sink start.
- **Comparator trip too shallow.** With the class-AB followers the calsign bench put the trip 24.4 mV under V(512) at ss_cold, under the 25 mV floor. The comparator's input PMOS went from L = 0.38 um to 0.45 um: 45 to 98 mV under V(512) at the three corners (calsign bench through signoff sim).
- **MIM generator floor.** The kit's Magic generator refuses MIM plates under 2 um a side, and the bank's small weights are 1 to 2 um. The bank's units are drawn as met3, capm, mimcc and met4 rectangles in layout/redac_trim.tcl.
- **Lines under a MIM plate.** The kit's KLayout deck forbids met1, li, poly and diffusion edges under a capm (capm.10). Nothing but the met2 shield lies under the bank's plates; bottom-plate lines run in the gaps between units.
- **Resistor snake.** The generator's snake option draws one bent device that extracts as a single 766.7 um resistor, and its dummy option draws nothing in this kit. The RC network is ten straight segments from one generator call, the outer two shorted to the ring as dummies and the inner eight joined by met1 jumpers.
- **Resistors extracted as generic poly.** A GDS written after `drc style drc(full)` lost the RPM layer, so the segments extracted as res_generic_po. The layout scripts write the GDS before any DRC style change.
- **Estimates in the drawn schematics.** LVS refuses ideal capacitors, so the wire estimates came out of the four drawn leaves; the routes from the core to the followers, sink and comparator, which are not drawn, keep estimates in redac_analog.
- **Node coupled into hold.** The core's first wiring ran the node on met4 3 um above the hold capacitor's met4 plate: 0.51 fF from node to hold, and the droop bench's hold moved 0.42 LSB while the node fell 1.3 V (extracted, tt). The run now lies 6 um above the switch with a VSS met4 guard between, 0.019 fF, and the droop figure fell to 0.09 LSB (droop bench through signoff sim, extracted, three corners).
- **Crossing into sink_en.** A crossing bound of 10.4 ns less the output's 12.5 ns external delay left a negative requirement, and the flow reported -3.41 ns of setup slack. Crossings between the two clocks are bounded to half a clk_cal period (31.25 ns).
- **Reset removal under margin.** With a 0.1 ns hold margin the clk_bit-domain reset's removal came out at 0.07 ns after final extraction, because the flow repairs from the global-route estimate (0.12 ns). A 0.2 ns margin inserts 53 hold buffers and gives 0.19 ns.
- **Search clock power.** The successive-approximation search's registers on the free-running clk_bit added 1.5 uW on VDDD (power bench, tt, schematic), over the logic's 3 uW line of the budget. Their clock is now gated so it runs only when a trim code is staged: 2.45 uW.
- **Crossings on the extracted core.** Rerun with the drawn core, the crossings met 90 of 94 figures: the chain history rose to 0.29 to 0.44 LSB at three crossings (0.18 LSB at most before the core was drawn) and the first follower's phase margin fell to 59.98 deg at one. Both are on the pending list; the trim search stayed inside the bank at both RC extremes (3891 and 151).
