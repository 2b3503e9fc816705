"""Function bench: trim search on the analog blocks, then the whole circuit with its logic at the chosen trim."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import fit, frames, ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TRIM_BITS = 12
# the rated output load: the user's own 5 pF, a fixed capacitance that does not follow the cap corner
RATED_LOAD = "Cload vout 0 5p"
SEARCH_CODES = (511, 512, 513)
CHAIN_CODES = (128, 229, 330, 431, 532, 633, 734, 835)
MID_CODES = (511, 512)
SUCCESSORS = (0, 1023)
SOURCE_OHMS = 1000
STEP = "10n"
# The whole circuit and the node levels that its figures use run at a finer step: at 10n a mid-code
# level held before a 1023 came out 0.19 mV high, and 5n agrees with 2.5n to 4 uV.
FINE_STEP = "5n"
# The logic starts its first frame on the third clk_bit rise after rst_n, and that frame is the
# code-0 frame of the trim load.
FIRST_FRAME = 5.5
# valid rises as the next conversion starts, and the switch closes again at its period 13. Each
# held level is read a quarter period before that, after the whole of the next code's charge.
READ_PERIODS = frames.RELEASE - 0.25


def kit_cells(netlist, text, library=KIT_CELLS):
    """Every kit cell that the deck text or the signoff netlist uses and the netlist does not define."""
    netlist_text = Path(netlist).read_text()
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text))
    used = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", netlist_text + "\n" + text)) - defined)
    source = Path(library).read_text()
    found = []
    for name in used:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", source)
        if not match:
            raise ngspice.SimulationError(f"{library} has no cell {name}")
        found.append(match[0])
    return "\n".join(found)


def without_defined(body, netlist):
    """The deck body less every subcircuit that the signoff netlist defines, such as a drawn block's extraction."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}

    def keep(block):
        return "" if block[1].lower() in defined else block[0]

    return re.sub(r"(?ims)^\.subckt\s+(\S+)\s.*?^\.ends\b[^\n]*", keep, body)


def hierarchy(*names):
    """The levels above the leaves, without their .include lines, so the leaves come from the given netlist."""
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)
    return re.sub(r"(?im)^\.include.*$", "", text)


def digital(name, node, source, supply="VDDA", cell="sky130_fd_sc_hd__buf_2"):
    """A bench signal: the source, its impedance and a kit buffer on the given supply."""
    return [f"V{name} {name}_src 0 {source}", f"R{name} {name}_src {name}_in {SOURCE_OHMS}",
            f"X{name} {name}_in 0 0 {supply} {supply} {node} {cell}"]


def search_deck(codes, trim, vdd, step=STEP):
    """Conversions of the given codes on every analog block, controls from bench sources through kit cells.

    The second follower and the rated load do not load the node, but without them the switch's middle-node
    drive would need an ideal stand-in on vout, and dropping them saved under 5% of the run."""
    bit, rel, samp = frames.levels(codes)
    lines = [hierarchy("redac_core", "redac_top"), f"Vdda VDDA 0 {vdd}"]
    lines += digital("bit", "bit", frames.pwl(bit, vdd))
    lines += digital("rel", "rel", frames.pwl(rel, vdd))
    lines += digital("samp", "samp", frames.pwl(samp, vdd))
    lines += digital("sink", "sink_en", "0", cell="sky130_fd_sc_hd__buf_1")
    lines += digital("pwr", "comp_pwr", "0", cell="sky130_fd_sc_hd__buf_1")
    for k in range(TRIM_BITS):
        lines += digital(f"t{k}", f"t{k}", f"{vdd if trim >> k & 1 else 0}", cell="sky130_fd_sc_hd__buf_1")
    lines.append("Xanalog VDDA 0 bit rel samp sink_en comp_pwr " + " ".join(f"t{k}" for k in range(TRIM_BITS))
                 + " comp_q node hold vout redac_analog")
    lines.append(RATED_LOAD)
    for frame in range(len(codes)):
        lines.append(f".meas tran node{frame} find v(node) at={frames.sample_time(frame):.6e}")
    lines.append(f".tran 10n {len(codes) * frames.frame_length():.6e} 0 {step}")
    # No run in the control section: batch mode runs the transient itself, and a run here as well ran it twice.
    lines.append(".control\nset num_threads=1\nsave v(node)\n.endc")
    return "\n".join(lines)


def second_difference(trim, vdd, simulate, step=STEP, name="search"):
    """V(511) - 2 V(512) + V(513) on the node, in volts, at one trim code.

    A code-0 frame goes first, as after every trim change in the logic. The first frame after the
    operating point reads 1.6 mV low at tt, so no figure is taken from it."""
    codes = (0,) + SEARCH_CODES
    found = simulate(search_deck(codes, trim, vdd, step), f"{name}_{trim:04d}",
                     [f"node{frame}" for frame in range(1, len(codes))])
    levels = [found[f"node{frame}"] for frame in range(1, len(codes))]
    return fit.second_difference(*levels), levels


def search(measure, bits=TRIM_BITS):
    """Successive approximation from the largest bank bit: keep a bit when the second difference is negative.

    measure(trim) gives the second difference. A negative one means the mid-code step is too large, that is
    the capacitance is too small, so the bit stays on."""
    trim, history = 0, []
    for bit in reversed(range(bits)):
        trial = trim | 1 << bit
        value = measure(trial)
        history.append((trial, value))
        if value < 0:
            trim = trial
    return trim, history


def cosim_logic():
    """The logic's d_cosim view, pointed at the Icarus build of the RTL."""
    build = ROOT / "build/logic/redac_logic.vvp"
    if not build.is_file():
        raise ngspice.SimulationError(f"{build} is missing: run make logic-vvp first")
    return (ROOT / "cells/redac_logic_cosim.spice").read_text().replace("$ROOT", str(ROOT))


def top_codes():
    """The whole circuit's conversions in order.

    Every level that a figure reads follows a sampled code 0. Each is followed by a code 0, and the
    mid-codes once more by a 1023."""
    codes = [0]
    for code in CHAIN_CODES + MID_CODES:
        codes += [code, 0]
    for code in MID_CODES:
        codes += [code, SUCCESSORS[-1], 0]
    return tuple(codes[:-1])


def clock_source(name, end, vdd, period=frames.PERIOD, edge=frames.EDGE, margin=1e-3):
    """clk_bit as a PWL source whose every edge has a corner just past the bridges' threshold (half the supply).

    A bridge fires at the first time point past its threshold. On a plain pulse edge that point moves with
    the step, and one release that came 0.14 ns late moved a held level 0.15 mV; a corner there is always a
    time point."""
    if not end > period:
        raise ValueError(f"a clock to {end!r} s holds no period")
    points, count = [(0.0, 0.0)], 1
    while count * period / 2 < end:
        time, rising = count * period / 2, count % 2 == 1
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        middle = vdd / 2 + (margin if rising else -margin)
        points += [(time, low), (time + edge / 2, middle), (time + edge, high)]
        count += 1
    lines = [f"{name} pwl("]
    for start in range(0, len(points), 6):
        # twelve digits keep each corner to the femtosecond late in a run of several hundred microseconds
        lines.append("+ " + " ".join(f"{at:.12e} {level:.4f}" for at, level in points[start:start + 6]))
    return "\n".join(lines) + ")"


def top_deck(trim, vdd, codes):
    """The whole circuit with its logic (d_cosim view): reset, trim_load of the chosen trim, then the codes.

    The trim load's code-0 frame is the first, and frame k + 1 converts codes[k], whose code is set
    half a frame before that frame starts. The run ends as the last code's conversion closes the
    switch on the level before it, so the last code itself is never read."""
    period, frame = frames.PERIOD, frames.frame_length()
    first = FIRST_FRAME * period
    end = first + len(codes) * frame + (frames.RELEASE + 1) * period
    lines = [hierarchy("redac_core", "redac_top"),
             cosim_logic(),
             f"Vdda VDDA 0 {vdd}", f"Vddd VDDD 0 {vdd}"]

    # logic inputs
    # Sources drive the logic's input bridges directly: kit buffers there took most of the run's time points.
    lines.append(clock_source("Vclk clk_bit 0", end + period, vdd))
    lines.append("Vcal clk_cal 0 0")
    lines.append(f"Vrst rst_n 0 {frames.pwl([(3 * period, 1)], vdd)}")
    lines.append("Vstart cal_start 0 0")
    lines.append(f"Vload trim_load 0 {frames.pwl([(5 * period, 1), (7 * period, 0)], vdd)}")
    for k in range(TRIM_BITS):
        lines.append(f"Vtrim{k} trim_in{k} 0 {vdd if trim >> k & 1 else 0}")
    schedule = [(0, codes[0])] + [(first + (index + 0.5) * frame, code) for index, code in enumerate(codes)]
    bits = [(time, frames.bits_of(code)) for time, code in schedule]
    for k in range(frames.BITS):
        steps = [(time, levels[k]) for time, levels in bits]
        lines.append(f"Vcode{k} code{k} 0 {frames.pwl(steps, vdd)}")

    ports = (["VDDA", "VDDD", "0", "clk_bit", "clk_cal", "rst_n"] + [f"code{k}" for k in range(10)]
             + ["cal_start", "trim_load"] + [f"trim_in{k}" for k in range(12)] + ["cal_busy", "cal_done", "cal_fail"]
             + [f"trim_out{k}" for k in range(12)] + ["valid", "vout"])
    lines.append("Xtop " + " ".join(ports) + " redac_top")
    lines.append(RATED_LOAD)
    lines.append(f".tran 10n {end:.6e} 0 {FINE_STEP}")
    wanted = "v(valid) v(vout) v(xtop.bit) v(xtop.samp) " + " ".join(f"v(trim_out{k})" for k in range(12))
    lines.append(f".control\nset num_threads=1\nsave {wanted}\nrun\nwrdata top.txt {wanted}\n.endc")
    return "\n".join(lines)


def read_frames(table, vdd, period=frames.PERIOD):
    """(code, trim, predecessor, successor, held vout) for each valid pulse.

    Codes are decoded from the driver's bit stream. vout is read READ_PERIODS after valid rises,
    late in the hold that the successor's conversion ends. A predecessor that was never sampled (the
    code-0 frame of a trim change) and a successor that does not close the switch are None."""
    time = np.asarray(table[0])
    valid, vout, bit, samp = (np.asarray(column) for column in table[1:5])
    trims = np.asarray(table[5:])
    frame = frames.PERIODS * period

    def high(column, at):
        return np.interp(at, time, column) > vdd / 2

    def code(begin):
        return sum(int(high(bit, begin + (frames.CLEAR + k + 0.5) * period)) << k for k in range(frames.BITS))

    rising = valid > vdd / 2
    rises = np.flatnonzero(~rising[:-1] & rising[1:]) + 1
    if len(rises) == 0:
        raise ngspice.SimulationError("valid never pulsed")
    found = []
    for index in rises:
        rise = time[index]
        begin = rise - frame
        read = rise + READ_PERIODS * period
        closed = rise + (frames.RELEASE + 0.5) * period
        if begin < 0 or closed > time[-1]:
            continue
        if high(samp, read):
            raise ngspice.SimulationError(f"the switch is closed at {read:.6e} s, inside the hold")
        trim = sum(int(high(row, begin + 8 * period)) << k for k, row in enumerate(trims))
        sampled = begin >= frame and high(valid, begin + 0.5 * period)
        predecessor = code(begin - frame) if sampled else None
        successor = code(rise) if high(samp, closed) else None
        found.append((code(begin), trim, predecessor, successor, float(np.interp(read, time, vout))))
    return found


def figures(held, trim, vdd, node_levels):
    """Figures of the held levels at the chosen trim, each after a code 0, and the node's own mid-code step.

    node_levels are V(511) and V(512) on the RC node at the chosen trim, from the core alone. The
    line, the error and the locked mid-code step take the levels followed by a code 0."""
    levels = {}
    for code, used, predecessor, successor, level in held:
        if used == trim and predecessor == 0:
            levels[code, successor] = level
    wanted = [(code, 0) for code in CHAIN_CODES + MID_CODES] + [(code, SUCCESSORS[-1]) for code in MID_CODES]
    missing = [pair for pair in wanted if pair not in levels]
    if missing:
        raise ngspice.SimulationError("no held level after a code 0 at trim "
                                      f"{trim} for (code, successor) {missing}")
    codes = np.array(CHAIN_CODES, float)
    held_levels = np.array([levels[code, 0] for code in CHAIN_CODES])
    error = fit.endpoint_error(codes, held_levels)
    lsb = (held_levels[-1] - held_levels[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise ngspice.SimulationError("the held levels fall with the code")
    step = {successor: (levels[512, successor] - levels[511, successor]) / lsb for successor in SUCCESSORS}
    node_step = (node_levels[1] - node_levels[0]) / lsb
    return {
        "midcode_step_lsb": step[0],
        "midcode_step_after_0_lsb": step[0],
        "midcode_step_after_1023_lsb": step[1023],
        "midcode_successor_lsb": abs(step[1023] - step[0]),
        "node_step_lsb": node_step,
        "step_agreement_lsb": abs(step[0] - node_step),
        "error_lsb": fit.worst(error / lsb),
        "gain_error_pct": 100 * abs(lsb * 1024 / vdd - 1),
    }


def main():
    header, netlist, folder = ngspice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])

    def simulate(body, name, wanted):
        body = without_defined(body, netlist)
        return ngspice.values(ngspice.run(body + "\n" + kit_cells(netlist, body), folder, name, header, netlist),
                              wanted)

    trim, history = search(lambda code: second_difference(code, vdd, simulate)[0])
    for trial, value in history:
        print(f"search trim {trial:4d}: second difference {value * 1e3:+.4f} mV")
    print(f"trim_code = {trim}")
    value, node = second_difference(trim, vdd, simulate, FINE_STEP, "node")
    print(f"node at trim {trim}: " + ", ".join(f"V({code}) = {level:.6f} V" for code, level in zip(SEARCH_CODES, node))
          + f", second difference {value * 1e3:+.4f} mV")

    body = without_defined(top_deck(trim, vdd, top_codes()), netlist)
    ngspice.run(body + "\n" + kit_cells(netlist, body), folder, "top", header, netlist)
    table = ngspice.read_table(Path(folder) / "top.txt", 16)
    held = read_frames(table, vdd)
    for code, used, predecessor, successor, level in held:
        print(f"held code {code:4d} trim {used:4d} after {predecessor} before {successor}: {level:.6f} V")
    for name, value in figures(held, trim, vdd, node).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
