# Calibration search: transistors against the model

The calibration search is checked three ways. Only the first two run in CI.

| Search | What it simulates | tt result | Run |
|---|---|---|---|
| Function bench | The analog blocks on the extracted core; each step converts a code-0 frame, then 511, 512 and 513, and keeps the bank bit when V(511) - 2V(512) + V(513) on the node is negative (no counts, no comparator) | trim 1595 in 12 steps | CI run of 2026-12-22, signoff run of signoff/redac.toml |
| Model bench | The logic's search on the model with parameters fitted at tt: capped up/down counts, count quantisation, comparator noise from .noise, majority of three on the last three bits (18 steps) | trim 1595 (a noiseless first pass gave 1591) | same run |
| `make calibration` | The whole circuit with the logic through d_cosim, clk_cal at 16 MHz, one cal_start, real sink discharges and the comparator (R10) | not finished, see below | started by hand on 2026-12-22 at tt |

## make calibration

The run was started at tt at 23:24 UTC on 2026-12-22 with a stop where cal_done or cal_fail rises. After 1 h 49 min of CPU on one thread (at 01:16 UTC on 2026-12-23, part of it beside the CI run) it had not finished, and it was still running when this was written: no trim code, step count or search time is recorded from it yet. A first start without the stop, which would have run the whole 12 ms window, was ended after 43 minutes of CPU, because at the function bench's rate (145 us of the whole circuit in 197 s) the window needs several hours.

The logic's own bench puts a search at 18 steps, 1.3 to 7.1 ms around its behavioural node and 19.4 ms at most with every discharge capped (RTL in Icarus), so the transistor run needs of the order of two to five hours of one core at tt.
