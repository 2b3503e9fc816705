# granite-relax

granite-relax is a 10-bit, 100 kS/s relaxation DAC hard IP on SKY130. It sets thresholds and trim voltages ratiometric to a 1.8 V supply. A three-state driver streams the code LSB-first into an RC network of res_high_po and MIM whose time constant is T/ln 2, pulls the node low for T_del before it releases it, and a sample-and-hold with two followers presents the held level. A twelve-bit capacitor bank trims RC, set by a second-difference measurement at mid-code.

```
code -> logic -> driver (T_del) -> R (180 kohm) -> node -+- trim bank
                                                         +- follower -> T-switch -> 1 pF hold -> follower -> vout
                                                         +- sink, comparator -> logic (calibration)
```

## Results

No figure is signed off yet, and `signoff run` has not been run. The figures below come from the search of redac/function.py run by hand at tt on the schematic, outside signoff:

| Figure | Value | Source |
|---|---|---|
| Trim code chosen by the search | 1799 | schematic, function search at tt, run by hand |
| Mid-code step on the node at that code | 1.06 LSB | schematic, function search at tt, run by hand |

Every row still open is listed in signoff/pending with its reason.

## Use

The project needs ngspice, Icarus Verilog, Verilator, Yosys, Python 3 with numpy and scipy, and `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.

- `make sim` runs the main job: the whole circuit at tt, trim search and then a few codes converted with the logic running, printing the held levels.
- `make test` runs the unit tests and `signoff run` on each configuration in signoff/.
