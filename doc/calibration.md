# Calibration search: transistors against the model

The calibration search is checked three ways. Only the first two run in CI.

| Search | What it simulates | Result | Run |
|---|---|---|---|
| Function bench | The analog blocks on the extracted core; each step converts a code-0 frame, then 511, 512 and 513, and keeps the bank bit when V(511) - 2V(512) + V(513) on the node is negative (no counts, no comparator) | trim 1595 at tt, 471 at ss_cold, 3305 at ff_hot, 12 steps each | CI run of 2026-12-22, signoff run of signoff/redac.toml |
| Model bench | The logic's search on the model with parameters fitted at each corner: capped up/down counts, count quantisation, comparator noise from .noise, majority of three on the last three bits (18 steps) | trim 1595 at tt | same run |
| `make calibration` | The whole circuit with the logic through d_cosim, clk_cal at 16 MHz, one cal_start, real sink discharges and the comparator (R10) | not finished at any corner, see below | started at 03:47 UTC on 2026-12-23 |

## make calibration

`make calibration` runs one first calibration on the transistors at tt, ss_cold and ff_hot, each corner on its own core. The deck runs in chunks of 250 us of simulated time and rewrites its table after each chunk, so a run that reaches its time limit (CALIBRATION_LIMIT_MINUTES) still shows how far its search got; `python3 -m redac.calibration --progress FOLDER VDD` reads such a table.

<!-- calibration runs: filled in from the runs at the stop -->
