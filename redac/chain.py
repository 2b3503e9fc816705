"""Linearity and settling of the output chain from the held levels that benches/chain.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from redac.fit import best_line_error, worst
from redac.ngspice import SimulationError, read_table

LEVELS = 16
TABLE = "chain.txt"
MIDDLE_V = 1.0


def measure(path, vdd):
    """Figures of one chain run: worst best-line error and worst settling, both in LSB of vdd/1024."""
    return evaluate(*read_levels(path), vdd)


def read_levels(path):
    """Node, held vout and settling error of the 16 levels in one chain table."""
    _, node, vout, settle = read_table(path, 3)
    if len(node) != LEVELS:
        raise SimulationError(f"{path}: {len(node)} levels, not {LEVELS}")
    return node, vout, settle


def evaluate(node, vout, settle, vdd):
    vdd = float(vdd)
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V is not positive")
    lsb = vdd / 1024
    error = best_line_error(node, vout)
    gain, offset = np.polyfit(node, vout, 1)
    level, shift = offsets(node, vout)
    return {
        "error_lsb": worst(error) / lsb,
        "settle_lsb": worst(settle) / lsb,
        "gain": float(gain),
        "offset_mv": float(offset) * 1e3,
        "offset_low_mv": shift[0],
        "offset_middle_mv": float(np.interp(MIDDLE_V, level, shift)),
        "offset_high_mv": shift[-1],
    }


def offsets(node, vout):
    """The chain's offset, vout - node in mV, at each input level in rising order."""
    order = np.argsort(node)
    level = np.asarray(node, dtype=float)[order]
    if not level[0] < MIDDLE_V < level[-1]:
        raise ValueError(f"levels {level[0]:.3f} to {level[-1]:.3f} V do not span {MIDDLE_V} V")
    return level, (np.asarray(vout, dtype=float)[order] - level) * 1e3


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        print(f"chain: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        node, vout, settle = read_levels(folder / TABLE)
        figures = evaluate(node, vout, settle, vdd)
    except (OSError, ValueError, SimulationError) as failure:
        print(f"chain: {failure}", file=sys.stderr)
        return 1
    for level, shift in zip(*offsets(node, vout)):
        print(f"offset at {level:.4f} V: {shift:.4f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
