"""Runs ngspice decks for the command benches and reads the values that they print."""

import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"singular matrix|no such vector|unable to open|could not find a valid modelname|"
                     r"measure .* failed|failed!|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or printed nothing that was asked of it."""


def signoff_files():
    """The header (models, temperature, corner parameters) and cells netlist that signoff wrote for this run."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def run(body, folder, name, header=None, netlist=None, timeout=1800):
    """Write header, netlist and body into folder/name.sp, run it, and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = [f"* {name}"]
    if header:
        parts.append(f'.include "{header}"')
    if netlist:
        parts.append(f'.include "{netlist}"')
    parts += [body, ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(parts))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice on {deck} ran past {timeout} s") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or (bad := FAILURE.search(log)):
        found = bad[0] if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {found}")
    return log


def values(log, wanted=()):
    """{name: last value} of the 'name = number' lines; every wanted name must be there."""
    found = {}
    for line in log.splitlines():
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    if missing := [name for name in wanted if name.lower() not in found]:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def read_table(path, columns):
    """Columns of a wrdata file (pairs of time and value) as lists; a short or garbled file fails."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(rows[-1]) != 2 * columns:
            raise SimulationError(f"{path}:{number}: {len(rows[-1])} numbers, not {2 * columns}")
    if not rows:
        raise SimulationError(f"{path} holds no rows")
    return [[row[0] for row in rows]] + [[row[2 * k + 1] for row in rows] for k in range(columns)]
