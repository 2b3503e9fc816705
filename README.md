# granite-relax

granite-relax is a 10-bit, 100 kS/s relaxation DAC hard IP on SKY130. It sets comparator thresholds and trim voltages ratiometric to its 1.62 to 1.98 V supply. A three-state driver streams the code LSB-first into an RC network of res_high_po and MIM whose time constant is T/ln 2 (T = 625 ns), so the node ends each conversion at n/1024 of VDD. Before it releases the node the driver pulls it low for T_del (parasitics-induced error suppression). A twelve-bit sub-binary MIM bank trims RC, set by a second difference measured at mid-code, and a sample-and-hold with two followers presents the held level.

```
code -> logic -> driver (T_del) -> R (180 kohm) -> node -+- trim bank (12 bits)
                                                         +- follower -> T-switch -> 1 pF hold -> follower -> vout
                                                         +- 10 nA sink, comparator -> logic (calibration)
```

The circuits are hand-written SPICE in cells/, one block a file, and the logic is SystemVerilog in rtl/. Nothing is drawn yet, so every figure below is from the schematic.

## Results

Every figure below comes from one `signoff run signoff/redac.toml` made by `make test` in a clean clone on 2026-12-22, on the schematic (no layout is extracted yet). It ended SIGNOFF OPEN, so nothing is signed off. The rows still open are listed in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Mid-code step after trim, LSB | 0.25 to 1.75 | 1.016 | 0.921 | 1.008 | met on the schematic, extracted core not drawn |
| Whole circuit, eight codes against their endpoint line, LSB | at most 2.5 | 0.139 | 0.078 | 0.364 | met |
| Held mid-code step against the node's own step, LSB | at most 0.25 | 0.069 | 0.089 | 0.058 | met |
| Calibration sign margin at +-0.4 LSB, counts | at least 1 | 5 | 8 | 3 | met |
| Comparator trip below V(512), mV | 25 to 125 | 73.1 | 45.4 | 98.4 | met |
| Calibration discharge, us | 10 to 80 | 38.0 to 40.1 | 35.4 to 38.0 | 37.3 to 39.1 | met |
| Output chain linearity, LSB | at most 1.0 | 0.108 | 0.076 | 0.175 | met |
| Output chain linearity, 10 mismatch samples at tt, LSB | at most 1.0 | 0.281 worst | | | met |
| Chain settling after a full-scale step, LSB | at most 0.25 | 0.005 | 0.020 | 0.001 | met |
| Chain history, one level after a full-scale and a small step, LSB | at most 0.25 | 0.029 | 0.058 | 0.008 | met |
| Chain history at a 1.62 V supply, LSB | at most 0.25 | 0.018 | 0.058 | 0.003 | met |
| Hold droop over 10 us at 85 C, LSB | at most 0.5 | 0.018 | 0.021 | 0.016 | met on the schematic, extracted core not drawn |
| Phase margin, first follower, deg | at least 60 | 69.9 | 70.7 | 65.9 | met |
| Phase margin, second follower, deg | at least 60 | 68.4 | 69.1 | 66.8 | met |
| Bias start-up after a 1 us ramp, us | at most 20 | 2.48 | 4.76 | 2.14 | met |
| T_del, ns | at least 14 | 19.1 | 29.6 | 14.5 | met |
| Released driver's leakage, nA | at most 0.5 | 0.002 | 0.001 | 0.024 | met |
| Power, continuous conversion, uW | at most 30 (stretch 15) | 20.8 | | | met (stretch missed) |

The model rows, the logic bench and reset rows and the flow rows are not measured yet, because the model, the search in the RTL and the flow script are not built. The start-up fault (tests/faults/bias_kick_on_nbias.patch) is caught by the start-up row.

Each block's shortest bench was also run once at six crossings of the process, supply, temperature and passive ranges (`make crossings`). All 94 figures were met on the schematic, and doc/crossings.md lists them.

Known weaknesses, all on the pending list:
- The class-AB followers have 64.6 and 58.0 dB of loop gain at ff_hot (stability bench in the run above), under the 70 dB that the follower budget asks.
- At ff_hot the held output was seen to move by more than an LSB while the next conversion took the node close to VDDA, though the hold capacitor itself stayed steady (a run by hand, figures in signoff/pending). The cause is not found yet, and no row reads vout across the whole hold.
- The comparator's integrated input noise from its own bench (not part of the run above) is several times the 200 uV that the calibration's wrong-sign estimate assumed, so the model must take it from .noise.
- res_high_po drifts about 500 ppm/C, so the mid-code step moves about 0.35 LSB per degree after a calibration.

## Benches

| Bench | What it runs | Corners | CPU in the run above |
|---|---|---|---|
| function | Trim search on the analog blocks (a code-0 frame, then 511, 512 and 513 per step), then the whole circuit with its logic through d_cosim at the chosen trim | all | 17.7 min |
| calsign | Bit period detuned to +0.4 and -0.4 LSB of mid-code error, then one calibration step with the sink, comparator and counting | all | 8.8 min |
| chain | 16 held levels through both followers, settling and history cases | all, 10 mismatch samples at tt, and 1.62 V | 2.9 min |
| droop | Held 1.3 V over 10 us at 85 C while the next conversion runs | all | 0.1 min |
| stability | Loop gain of each follower with its load across the input range, in track and hold | all | 0.1 min |
| startup | Bias reference with 1 us and 1 ms supply ramps | all | 0.1 min |
| power | Three frames of conversion with the logic as kit cells at transistor level, two measured | tt | 4.3 min |
| driver | T_del into the RC network and the released driver's leakage | all | 0.7 min |
| comparator | Trip point, input capacitance, delay and noise of the comparator alone (no row uses it) | on request | |

The whole `make test` took 365 s on 8 cores. The CI log prints every bench run's time.

## Use

The project needs ngspice, Icarus Verilog, Verilator, Yosys, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.

- `make sim` runs the main job: the trim search and the whole circuit at tt, printing the trim code and the held levels of the converted codes.
- `make test` builds the logic views, runs the unit tests and the logic bench, then `signoff run` on each configuration in signoff/.

`make crossings` runs the crossings once and rewrites doc/crossings.md. Design failures and their fixes are in doc/failures.md, and the design review's findings in doc/design_review.rst.
