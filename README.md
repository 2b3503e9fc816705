# granite-relax

granite-relax is a 10-bit, 100 kS/s relaxation DAC hard IP on SKY130. It sets comparator thresholds and trim voltages ratiometric to its 1.62 to 1.98 V supply. A three-state driver streams the code LSB-first into an RC network of res_high_po and MIM whose time constant is T/ln 2 (T = 625 ns), so the node ends each conversion at n/1024 of VDD. Before it releases the node the driver pulls it low for T_del (parasitics-induced error suppression). A twelve-bit sub-binary MIM bank trims RC, set by a second difference measured at mid-code, and a sample-and-hold with two followers presents the held level.

```
code -> logic -> driver (T_del) -> R (180 kohm) -> node -+- trim bank (12 bits)
                                                         +- follower -> T-switch -> 1 pF hold -> follower -> vout
                                                         +- 10 nA sink, comparator -> logic (calibration)
```

The circuits are hand-written SPICE in cells/, one block a file, and the logic is SystemVerilog in rtl/. The core (driver, RC network, trim bank and sampling switch) is drawn in Magic by layout/redac_core.tcl from the kit's device generators; every bench simulates its extracted netlist, while the followers, sink, comparator and bias are still simulated from their schematics.

![The drawn core](doc/layout_core.png)

## Results

Every figure below comes from `.ci/run` in a clean clone on 2026-12-23 (the CI run), which ran `signoff run` on signoff/redac.toml and signoff/redac_core.toml. CI_VERDICT The core's rows use its extracted netlist (capacitance only); the followers, sink, comparator and bias are still simulated from their schematics; the model rows come from the error-and-noise model with parameters from simulations of the same netlists at each corner. doc/datasheet.md has every row at every corner with its source and run.

CI_TABLE

The drawn core alone (signoff/redac_core.toml): DRC clean in the kit's KLayout deck and Magic's full rules, LVS matched, CORE_AREA. The sampling switch's outer PMOS is now lvt 0.84/1.0, and a non-overlap generator of kit cells on VDDA gives the middle-node drive its own phases.

Planted faults, each a patch applied to a copy and each caught: the bias start-up kick on the wrong node (start-up row), the followers' input pair drawn from the regular NMOS instead of the native one (model INL), the sampling switch's dummies drawn at full width (LVS of the core), and the search keeping a bit when q is positive (logic bench).

Known weaknesses, on the pending list unless said otherwise:
- The second follower has 57.9 deg of phase margin at one crossing (ss devices, res and cap low, -40 C, 1.62 V) and 60.5 deg at another (stability bench at the crossings, extracted core); make crossings has not been rerun on this design, so doc/crossings.md still shows the earlier run.
- The second follower draws 4.54 uA at tt against the 4 uA of its budget, after it was made faster for the held-output rows (not on the pending list; the power row is met).
- The bank's span cannot leave 5% free at both RC extremes once Magic's double-counted MIM overlap (about 132 fF on the fixed capacitor, a tool artifact) is taken out: the search picks 3891 and 151 at the two extremes on the extraction, and about 102.6% of the bank would be needed without the overlap (an estimate). The bank needs about 10% more span.
- The comparator bench's integrated input noise (1.1 to 2.4 mV rms) and the model's own .noise deck (64 to 168 uV rms) disagree, so the model's wrong-sign rate is not yet trusted. The model's held noise (711 uV rms at tt) is still taken over the followers' whole bands.
- A calibration leaves vout unrefreshed for its whole search, and a reset clears the bank at once; the recalibration with live refreshes is not built yet.
- res_high_po drifts about 500 ppm/C, so the mid-code step moves about 0.35 LSB per degree after a calibration.
- The whole calibration search on the transistors with the logic (`make calibration`) takes about 75 CPU-minutes per 250 us of simulated time, so no run has finished; doc/calibration.md records where the three corners' runs stood.
- The followers, bias, sink and comparator are not drawn yet (not on the rows' critical path; each is on the pending list).

## Benches

| Bench | What it runs | Corners | CPU in the run above |
|---|---|---|---|
| function | Trim search on the analog blocks (a code-0 frame, then 511, 512 and 513 per step), then the whole circuit with its logic through d_cosim at the chosen trim, each held level read a quarter period before the switch closes again, after a code 0 and before a code 0 or 1023 | all | CPU_function |
| calsign | Bit period detuned to +0.4 and -0.4 LSB of mid-code error, then one calibration step with the sink, comparator and counting | all | CPU_calsign |
| chain | 16 held levels through both followers, settling and history cases | all, 10 mismatch samples at tt, and 1.62 V | CPU_chain |
| held | vout over each hold at 0.2 V, 1.3 V and VDD - 0.3 V, each after 1023, 0 and 511 and before 0, 511 and 1023, through the real driver | all at 85 C, and at 1.62 and 1.98 V | CPU_held |
| droop | Holds at 0.2 V, 1.3 V and VDD - 0.3 V over 10 us at 85 C while the next conversions run, the worse of hold node and vout | all, and 10 mismatch samples at tt | CPU_droop |
| range | Codes 0, 1, 1022 and 1023 held, and an in-range code after each end | all, each at its calibrated trim | CPU_range |
| switch_leak | The sampling switch's outer-gate leakage into the middle node in hold, buf 12 mV inside either rail | all at 85 C, 1.62 and 1.98 V | CPU_switch_leak |
| phases | The gap between the switch gates and the middle-node drive on both edges | all | CPU_phases |
| inject | vout's move for 15 nA stepped into the switch's middle node in hold | ff_hot at 1.62 and 1.98 V | CPU_inject |
| supply | Held output's rejection of VDDA ripple and its noise at vout with the switch open | all | CPU_supply |
| stability | Loop gain of each follower with its load across the input range, in track and hold | all | CPU_stability |
| startup | Bias reference with 1 us and 1 ms supply ramps | all | CPU_startup |
| power | Three frames of conversion with the logic as kit cells at transistor level, two measured | tt | CPU_power |
| driver | T_del into the RC network and the released driver's leakage | all | CPU_driver |
| model | Error-and-noise model: time constant and bank weights from conversions on the function bench's netlist, single-bit conversions at the trim, chain transfer and .noise at 1.62 V, then the search and the 0.8 kHz sine | all, at 1.62 V and at each corner's supply | CPU_model |
| logic | RTL benches in Icarus: the sequencer and 21 whole searches around a behavioural node, and the reset test | one | CPU_logic |
| flow | The stock OpenROAD flow on the logic for sky130hd, slow and fast Liberty corners | one | CPU_flow |
| calibration | The whole calibration search on the transistors with the logic, make calibration only | tt, ss_cold, ff_hot | about a day each |
| core | The core alone: hold droop at 85 C, and the node's capacitance with the bank all off and all on (signoff/redac_core.toml) | all, at 85 C | CPU_core |
| comparator | Trip point, input capacitance, delay and noise of the comparator alone (no row uses it) | on request | |

CI_TIME The CI log prints every bench run's time and the pending list.

## Use

The project needs ngspice, Magic, OpenROAD with the stock flow (ORFS in $FLOW_HOME) (with the kit's sky130A Magic setup), Icarus Verilog, Verilator, Yosys, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command; the layout plot needs a Python with the klayout module ($PYTHON_EXE). Only a run whose last line is SIGNOFF PASS is signed off.

- `make sim` runs the main job: the trim search and the whole circuit at tt, printing the trim code and the held levels of the converted codes.
- `make test` builds the logic views and the core's layout, runs the unit tests and the logic bench, then `signoff run` on each configuration in signoff/.

`make layout` draws the core into build/layout/redac_core.gds and prints its size; `make layout-plot` redraws doc/layout_core.png; `make layout-report` reruns the core and function benches on the schematic and on the extracted core and rewrites doc/layout.md (about 15 minutes on 8 cores). `make calibration` runs the whole calibration search once on the transistors at tt, ss_cold and ff_hot, one corner a core, each bounded by CALIBRATION_LIMIT_MINUTES (about a day of CPU would be needed). `make datasheet` rewrites doc/datasheet.md's table and its plots from the last signoff runs. `make crossings` runs the crossings once and rewrites doc/crossings.md. Design failures and their fixes are in doc/failures.md, and the design review's findings in doc/design_review.rst.
