"""Calibration bench: the whole calibration search on the transistors, once, with the logic (R10).

The whole circuit with its logic through d_cosim, clk_cal running at 16 MHz, one cal_start after reset,
real discharges through the sink and the comparator. Too long for CI: `make calibration` runs it at tt
through signoff sim. Prints the trim code reached, the number of trim changes the search made, its
time from cal_start to cal_done or cal_fail, and which of the two ended it.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import frames, function, ngspice

CAL_PERIOD = 62.5e-9
START = 3e-6
# longest search the RTL bench found: 19.4 ms with every discharge capped; searches around the
# behavioural node took 1.3 to 7.1 ms
END = 12e-3
# the table is rewritten after each chunk of simulated time
CHUNK = 250e-6
# CPU time of one run; make calibration sets it from a measured search step
LIMIT_MINUTES = float(os.environ.get("CALIBRATION_LIMIT_MINUTES", 350))
TRIM_BITS = function.TRIM_BITS


def calibration_deck(vdd, end=END):
    """The whole circuit: reset, one cal_start, clk_bit and clk_cal running, code 0 at the input."""
    period = frames.PERIOD
    lines = [function.hierarchy("redac_core", "redac_top"), function.cosim_logic(),
             f"Vdda VDDA 0 {vdd}", f"Vddd VDDD 0 {vdd}"]
    lines += function.digital("clk", "clk_bit", f"pulse(0 {vdd} {period / 2:.6e} 0.5n 0.5n {period / 2 - 0.5e-9:.6e} "
                                                 f"{period:.6e})", supply="VDDD")
    lines += function.digital("cal", "clk_cal", f"pulse(0 {vdd} {CAL_PERIOD / 2:.6e} 0.5n 0.5n "
                                                 f"{CAL_PERIOD / 2 - 0.5e-9:.6e} {CAL_PERIOD:.6e})", supply="VDDD")
    lines += function.digital("rst", "rst_n", frames.pwl([(3 * period, 1)], vdd), supply="VDDD")
    lines += function.digital("start", "cal_start", frames.pwl([(START, 1), (START + 4 * period, 0)], vdd),
                              supply="VDDD")
    lines += function.digital("load", "trim_load", "0", supply="VDDD")
    for k in range(TRIM_BITS):
        lines += function.digital(f"trim{k}", f"trim_in{k}", "0", supply="VDDD", cell="sky130_fd_sc_hd__buf_1")
    for k in range(frames.BITS):
        lines += function.digital(f"code{k}", f"code{k}", "0", supply="VDDD", cell="sky130_fd_sc_hd__buf_1")
    ports = (["VDDA", "VDDD", "0", "clk_bit", "clk_cal", "rst_n"] + [f"code{k}" for k in range(10)]
             + ["cal_start", "trim_load"] + [f"trim_in{k}" for k in range(12)] + ["cal_busy", "cal_done", "cal_fail"]
             + [f"trim_out{k}" for k in range(12)] + ["valid", "vout"])
    lines.append("Xtop " + " ".join(ports) + " redac_top")
    lines.append(function.RATED_LOAD)
    lines.append(f".tran 20n {end:.6e} 0 20n")
    wanted = "v(cal_busy) v(cal_done) v(cal_fail) " + " ".join(f"v(trim_out{k})" for k in range(TRIM_BITS))
    # The run goes in chunks and rewrites its table after each one, so a run that is stopped at its time
    # limit still shows how far the search got. It stops where the search ends, so END only bounds a
    # search that never does.
    ended = f"stop when v(cal_done) > {vdd / 2}\nstop when v(cal_fail) > {vdd / 2}"
    chunks = int(np.ceil(end / CHUNK))
    lines.append(f".control\nset num_threads=1\nsave {wanted}\n{ended}\nstop when time > {CHUNK:.6e}\nrun\n"
                 f"wrdata calibration.txt {wanted}\nlet reached = {CHUNK:.6e}\nrepeat {chunks - 1}\n"
                 f"  let rows = length(time)\n"
                 f"  if v(cal_done)[rows - 1] > {vdd / 2} | v(cal_fail)[rows - 1] > {vdd / 2} | time[rows - 1] >= {end:.6e}\n"
                 f"    break\n  end\n  delete all\n  let reached = reached + {CHUNK:.6e}\n{ended}\n"
                 f"  stop when time > $&reached\n  resume\n  wrdata calibration.txt {wanted}\nend\n.endc")
    return "\n".join(lines)


def read_search(table, vdd):
    """(trim reached, trim changes, time from cal_start in s, 'done' or 'fail') from the saved table."""
    time = np.asarray(table[0])
    busy, done, fail = (np.asarray(table[k]) > vdd / 2 for k in (1, 2, 3))
    bits = [np.asarray(table[4 + k]) > vdd / 2 for k in range(TRIM_BITS)]
    trim = sum(bits[k].astype(int) << k for k in range(TRIM_BITS))
    ended = np.flatnonzero((done | fail) & (time > START))
    if not busy.any():
        raise ValueError("cal_busy never rose: the search did not start")
    if ended.size == 0:
        raise ValueError(f"neither cal_done nor cal_fail rose within {time[-1] * 1e3:.2f} ms")
    last = ended[0]
    changes = int(np.count_nonzero(np.diff(trim[:last + 1]) != 0))
    return int(trim[last]), changes, float(time[last] - START), "done" if done[last] else "fail"


def read_progress(table, vdd):
    """(simulated time reached in s, trim on the bank, trim changes so far, search still busy) from a table
    that a run left before its search ended."""
    time = np.asarray(table[0])
    busy = np.asarray(table[1]) > vdd / 2
    bits = [np.asarray(table[4 + k]) > vdd / 2 for k in range(TRIM_BITS)]
    trim = sum(bits[k].astype(int) << k for k in range(TRIM_BITS))
    if not busy.any():
        raise ValueError(f"cal_busy never rose within {time[-1] * 1e3:.3f} ms")
    changes = int(np.count_nonzero(np.diff(trim) != 0))
    return float(time[-1]), int(trim[-1]), changes, bool(busy[-1])


def print_progress(path, vdd):
    reached, trim, changes, busy = read_progress(ngspice.read_table(path, 3 + TRIM_BITS), vdd)
    print(f"unfinished: simulated to {reached * 1e3:.4f} ms, {(reached - START) * 1e3:.4f} ms after cal_start, "
          f"search {'still busy' if busy else 'not busy'}, trim on the bank {trim}, {changes} trim changes so far")


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--progress":
        print_progress(Path(sys.argv[2]) / "calibration.txt", float(sys.argv[3]))
        return
    header, netlist, folder = ngspice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    body = function.without_defined(calibration_deck(vdd), netlist)
    table_path = Path(folder) / "calibration.txt"
    try:
        ngspice.run(body + "\n" + function.kit_cells(netlist, body), folder, "calibration", header, netlist,
                    timeout=LIMIT_MINUTES * 60)
    except ngspice.SimulationError:
        if table_path.is_file():
            print_progress(table_path, vdd)
        raise
    table = ngspice.read_table(table_path, 3 + TRIM_BITS)
    trim, changes, duration, how = read_search(table, vdd)
    print(f"search ended by cal_{how}")
    print(f"trim_code = {trim}")
    print(f"trim_changes = {changes}")
    print(f"search_ms = {duration * 1e3:.4f}")
    print(f"failed = {int(how == 'fail')}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
