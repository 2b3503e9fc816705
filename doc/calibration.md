# Calibration search: transistors against the model

The calibration search is checked three ways. Only the first two run in CI.

| Search | What it simulates | Result | Run |
|---|---|---|---|
| Function bench | The analog blocks on the extracted core; each step converts a code-0 frame, then 511, 512 and 513, and keeps the bank bit when V(511) - 2V(512) + V(513) on the node is negative (no counts, no comparator) | trim 1595 at tt, 471 at ss_cold, 3305 at ff_hot, 12 steps each | CI run of 2026-12-22, signoff run of signoff/redac.toml |
| Model bench | The logic's search on the model with parameters fitted at each corner: capped up/down counts, count quantisation, comparator noise from .noise, majority of three on the last three bits (18 steps) | trim 1595 at tt | same run |
| `make calibration` | The whole circuit with the logic through d_cosim, clk_cal at 16 MHz, one cal_start, real sink discharges and the comparator (R10) | not finished at any corner, see below | started at 03:47 UTC on 2026-12-23 |

## make calibration

`make calibration` runs one first calibration on the transistors at tt, ss_cold and ff_hot, each corner on its own core. The deck runs in chunks of 250 us of simulated time and rewrites its table after each chunk, so a run that reaches its time limit (CALIBRATION_LIMIT_MINUTES) still shows how far its search got; `python3 -m redac.calibration --progress FOLDER VDD` reads such a table.

The runs were started at 03:47 UTC on 2026-12-23, one corner a core, with a limit of 240 minutes each. The first 250 us chunk took about 75 CPU-minutes at every corner (a step near the start of the search is about 250 us of simulated time), so the 18-step search of 5 to 7 ms at tt needs about a day of one core, and a search with capped discharges longer still. No run could finish in a working session. The runs were ended at 06:45 UTC, after about 163 CPU-minutes each, to free the cores for the CI run, and the tables they left read as follows (`python3 -m redac.calibration --progress`).

| Corner | Simulated | Trim on the bank | Trim changes | State | Function bench's trim (CI run of 2026-12-22) |
|---|---|---|---|---|---|
| tt | 0.25 ms (0.247 ms after cal_start) | 1024 | 2 | unfinished, search busy | 1595 |
| ss_cold | 0.50 ms (0.497 ms after cal_start) | 512 | 3 | unfinished, search busy | 471 |
| ff_hot | 0.25 ms (0.247 ms after cal_start) | 2048 | 1 | unfinished, search busy | 3305 |

So far each run agrees with the function bench's search. At tt the first step cleared bit 11 and tried bit 10 (1595 has bit 11 clear and bit 10 set). At ss_cold the first two steps cleared bits 11 and 10 (471 has both clear). At ff_hot the first step still held bit 11, which 3305 keeps. No trim code, step count or search time of a whole search is recorded from the transistors.

These runs used the design of commit 7e4cb37, before the sampling switch and the followers were changed; the search's decisions rest on the node, the sink and the comparator, which did not change.
