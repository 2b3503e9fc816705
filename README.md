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

Every figure below comes from `make test` in a clean clone on 2026-12-22 (the CI run), which ran `signoff run` on signoff/redac.toml and signoff/redac_core.toml. Both ended SIGNOFF PASS: every row of the specification met at every corner, DRC, LVS and extraction of the core passing, and every planted fault caught. The project's own open items (below, and in signoff/pending with their reasons) are figures outside the specification's rows and corners, or causes not yet found; they gate nothing in signoff. The core's rows use its extracted netlist (capacitance only); the followers, sink, comparator and bias are still simulated from their schematics; the model rows come from the error-and-noise model with parameters from simulations of the same netlists at each corner. doc/datasheet.md has every row at every corner with its source.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Mid-code step after trim, LSB | 0.25 to 1.75 | 0.928 | 0.976 | 0.884 | extracted core |
| Trim code the search picks (of 0 to 4095) | | 1595 | 471 | 3305 | extracted core |
| Whole circuit, eight codes against their endpoint line, LSB | at most 2.5 | 0.252 | 0.192 | 0.531 | extracted core |
| Held mid-code step against the node's own step, LSB | at most 0.25 | 0.147 | 0.200 | 0.131 | extracted core |
| Calibration sign margin at +-0.4 LSB, counts | at least 1 | 5 | 8 | 4 | extracted core |
| Comparator trip below V(512), mV | 25 to 125 | 70.5 | 40.6 | 96.7 | extracted core |
| Calibration discharge, us | 10 to 80 | 36.8 to 38.9 | 32.0 to 34.6 | 36.9 to 38.6 | extracted core |
| Output chain linearity, LSB | at most 1.0 | 0.155 | 0.112 | 0.194 | extracted core |
| Output chain linearity, 10 mismatch samples at tt, LSB | at most 1.0 | 0.414 worst | | | extracted core |
| Chain settling after a full-scale step, LSB | at most 0.25 | 0.007 | 0.026 | 0.002 | extracted core |
| Chain history, one level after a full-scale and a small step, LSB | at most 0.25 | 0.083 | 0.181 | 0.074 | extracted core |
| Chain history at a 1.62 V supply, LSB | at most 0.25 | 0.064 | 0.181 | 0.070 | extracted core |
| Hold droop over 10 us at 85 C, LSB | at most 0.5 | 0.089 | 0.091 | 0.088 | extracted core |
| Core alone, hold droop over 10 us at 85 C, LSB | at most 0.5 | 0.000 | 0.011 | 0.012 | extracted core |
| Phase margin, first follower, deg | at least 60 | 68.3 | 69.3 | 64.2 | extracted core |
| Phase margin, second follower, deg | at least 60 | 68.3 | 69.0 | 66.7 | extracted core |
| Bias start-up after a 1 us ramp, us | at most 20 | 2.48 | 4.76 | 2.14 | schematic |
| T_del, ns | at least 14 | 20.9 | 34.4 | 15.8 | extracted core |
| Released driver's leakage, nA | at most 0.5 | 0.013 | 0.011 | 0.028 | extracted core |
| Power, continuous conversion, uW | at most 30 (stretch 15) | 21.0 | | | extracted core (stretch missed) |
| Endpoint INL, 0.8 kHz sine at 1.62 V, LSB | at most 1.5 | 0.222 | 0.211 | 0.406 | model |
| SINAD, same sine, dB | at least 50 | 52.7 | 53.8 | 51.7 | model |
| SFDR, same sine, dB | stretch, at least 62 | 67.8 | 68.1 | 68.0 | model |
| Model against transistors, mid-code step, LSB | at most 0.25 | 0.085 | 0.018 | 0.022 | model and extracted core |
| Logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | | RTL in Icarus |
| Routed logic: setup slack, hold slack (ns), violations | at least 0, 0; 0 | 4.39, 0.17; 0 | | | stock OpenROAD flow, slow and fast Liberty corners, 5% derate |

The drawn core alone (signoff/redac_core.toml): DRC clean in the kit's KLayout deck and Magic's full rules, LVS matched, 24,285 um2, 848 fF of wiring. The model's search picks 1595 at tt, as the transistors' does, and its wrong-sign rate of a calibration step at +-0.4 LSB is 0.1 to 2.2% (an estimate from .noise).

Planted faults, each a patch applied to a copy and each caught: the bias start-up kick on the wrong node (start-up row), the followers' input pair drawn from the regular NMOS instead of the native one (model INL), the sampling switch's dummies drawn at full width (LVS of the core), and the search keeping a bit when q is positive (logic bench).

doc/layout.md compares the extracted core with its schematic at every corner: the extraction adds about 0.4 pF to the node, part of it Magic counting met4 over met3 inside each MIM on top of the kit's device model, and the fixed MIM is sized on the extraction. Each block's shortest bench was run again at six crossings of the process, supply, temperature and passive ranges on the extracted core (`make crossings`, doc/crossings.md): 90 of 94 figures met, and the four misses are on the pending list.

Known weaknesses, on the pending list unless said otherwise:
- The chain history reaches 0.29 to 0.44 LSB at three crossings, and the first follower's phase margin 59.98 deg at one (crossings, extracted core).
- The class-AB followers have 64.5 and 58.0 dB of loop gain at ff_hot (stability bench in the run above), under the 70 dB that the follower budget asks.
- At ff_hot the held output was seen to move by more than an LSB while the next conversion took the node close to VDDA, though the hold capacitor itself stayed steady (a run by hand on the schematic, figures in signoff/pending); the function bench's first and last conversions of 511 also differ by 1.6 LSB there (trim_change_lsb). The cause is not found yet, and no row reads vout across the whole hold.
- The comparator bench's integrated input noise (1.1 to 2.4 mV rms) and the model's own .noise deck (64 to 168 uV rms) disagree, so the model's wrong-sign rate is not yet trusted.
- res_high_po drifts about 500 ppm/C, so the mid-code step moves about 0.35 LSB per degree after a calibration.
- The held mid-code step at ss_cold agrees with the node's own step to 0.200 LSB, the thinnest margin of the run (limit 0.25).
- The core is 184 x 132 um and little more than a third of it is devices: the RC network's 102 um column sets the height (not on the pending list; no row bounds area).
- The whole calibration search on the transistors with the logic (`make calibration`) had not finished when this was written; doc/calibration.md records where it stands.

## Benches

| Bench | What it runs | Corners | CPU in the run above |
|---|---|---|---|
| function | Trim search on the analog blocks (a code-0 frame, then 511, 512 and 513 per step), then the whole circuit with its logic through d_cosim at the chosen trim | all | 25.9 min |
| calsign | Bit period detuned to +0.4 and -0.4 LSB of mid-code error, then one calibration step with the sink, comparator and counting | all | 10.6 min |
| chain | 16 held levels through both followers, settling and history cases | all, 10 mismatch samples at tt, and 1.62 V | 7.1 min |
| droop | Held 1.3 V over 10 us at 85 C while the next conversion runs | all | 0.2 min |
| stability | Loop gain of each follower with its load across the input range, in track and hold | all | 0.3 min |
| startup | Bias reference with 1 us and 1 ms supply ramps | all | 0.1 min |
| power | Three frames of conversion with the logic as kit cells at transistor level, two measured | tt | 9.7 min |
| driver | T_del into the RC network and the released driver's leakage | all | 2.2 min |
| model | Error-and-noise model: time constant and bank weights from conversions on the function bench's netlist, single-bit conversions at the trim, chain transfer and .noise at 1.62 V, then the search and the 0.8 kHz sine | all, at 1.62 V and at each corner's supply | 53.2 min |
| logic | RTL benches in Icarus: the sequencer and 21 whole searches around a behavioural node, and the reset test | one | 0.3 min |
| flow | The stock OpenROAD flow on the logic for sky130hd, slow and fast Liberty corners | one | 5.7 min |
| calibration | The whole calibration search on the transistors with the logic, make calibration only | tt | hours |
| core | The core alone: hold droop at 85 C, and the node's capacitance with the bank all off and all on (signoff/redac_core.toml) | all, at 85 C | 0.3 min |
| comparator | Trip point, input capacitance, delay and noise of the comparator alone (no row uses it) | on request | |

The whole `make test` took 2,068 s on 8 cores in the CI run, with the calibration run above sharing one core. The CI log prints every bench run's time.

## Use

The project needs ngspice, Magic, OpenROAD with the stock flow (ORFS in $FLOW_HOME) (with the kit's sky130A Magic setup), Icarus Verilog, Verilator, Yosys, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command; the layout plot needs a Python with the klayout module ($PYTHON_EXE). Only a run whose last line is SIGNOFF PASS is signed off.

- `make sim` runs the main job: the trim search and the whole circuit at tt, printing the trim code and the held levels of the converted codes.
- `make test` builds the logic views and the core's layout, runs the unit tests and the logic bench, then `signoff run` on each configuration in signoff/.

`make layout` draws the core into build/layout/redac_core.gds and prints its size; `make layout-plot` redraws doc/layout_core.png; `make layout-report` reruns the core and function benches on the schematic and on the extracted core and rewrites doc/layout.md (about 15 minutes on 8 cores). `make calibration` runs the whole calibration search once at tt on the transistors (hours). `make datasheet` rewrites doc/datasheet.md's table and its plots from the last signoff runs. `make crossings` runs the crossings once and rewrites doc/crossings.md. Design failures and their fixes are in doc/failures.md, and the design review's findings in doc/design_review.rst.
