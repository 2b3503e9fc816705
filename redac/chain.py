"""Linearity and settling of the output chain from the held levels that benches/chain.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from redac.fit import best_line_error, worst
from redac.ngspice import SimulationError, read_table

LEVELS = 16
TABLE = "chain.txt"


def measure(path, vdd):
    """Figures of one chain run: worst best-line error and worst settling, both in LSB of vdd/1024."""
    vdd = float(vdd)
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V is not positive")
    lsb = vdd / 1024
    _, node, vout, settle = read_table(path, 3)
    if len(node) != LEVELS:
        raise SimulationError(f"{path}: {len(node)} levels, not {LEVELS}")
    error = best_line_error(node, vout)
    gain, offset = np.polyfit(node, vout, 1)
    return {
        "error_lsb": worst(error) / lsb,
        "settle_lsb": worst(settle) / lsb,
        "gain": float(gain),
        "offset_mv": float(offset) * 1e3,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        print(f"chain: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(folder / TABLE, vdd)
    except (OSError, ValueError, SimulationError) as failure:
        print(f"chain: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
