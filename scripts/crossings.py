"""Runs each block's shortest bench once at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/redac_crossings.toml"
CROSSINGS = {
    "ss_cold_high_supply": "ss devices, -40 C, 1.98 V, res and cap high",
    "ff_hot_low_supply": "ff devices, 85 C, 1.62 V, res and cap low",
    "ss_rc_low_cold": "ss devices, res and cap low, -40 C, 1.62 V",
    "ss_rc_low_hot": "ss devices, res and cap low, 85 C, 1.62 V",
    "ff_rc_high_cold": "ff devices, res and cap high, -40 C, 1.98 V",
    "ff_rc_high_hot": "ff devices, res and cap high, 85 C, 1.98 V",
}
# The trim search runs only where the RC product is at its two extremes, to show that the bank still spans it.
BENCHES = {
    "driver": list(CROSSINGS),
    "stability": list(CROSSINGS),
    "startup": list(CROSSINGS),
    "droop": list(CROSSINGS),
    "chain": list(CROSSINGS),
    "calsign": list(CROSSINGS),
    "function": ["ss_rc_low_cold", "ff_rc_high_hot"],
}
EXTRA = [
    ("droop", "ss_cold", "vddd_offset=-0.05", "VDDD 50 mV under VDDA"),
    ("droop", "ff_hot", "vddd_offset=-0.05", "VDDD 50 mV under VDDA"),
]


# BANK HEADROOM
# Magic's tech file orders the MIM plane outside the metal stack, so its extraction counts met4 over met3
# (84.03 aF/um2) inside every MIM on top of the kit's device model, which already holds the plate area.
# each bit's effective weight on the extracted core at tt, fF (bank bench, signoff run of signoff/redac_core.toml)
BANK_WEIGHTS_FF = (1.094, 2.080, 4.378, 8.304, 15.955, 30.982, 60.770, 118.796, 234.159, 445.929, 852.131, 1623.42)
BANK_BITS = len(BANK_WEIGHTS_FF)
OVERLAP_FIXED_FF = 4 * 19.8 ** 2 * 84.03e-3    # the fixed capacitor's four 19.8 um plates
OVERLAP_SHARE = 84.03e-3 / 2.0                 # on each bank weight, against the model's 2 fF/um2
# bank span (all on less all off) of the extracted core at tt, doc/layout.md; the MIM corners move it 11.5%
BANK_SPAN_FF = 3392.0
CAP_FACTOR = {"low": 0.885, "nom": 1.0, "high": 1.115}
HEADROOM = 0.05


def bank_share(code):
    """Share of the bank's capacitance that a trim code switches on, with the extracted weights at tt."""
    if not 0 <= code < 1 << BANK_BITS:
        raise ValueError(f"trim code {code} is outside the bank")
    weights = BANK_WEIGHTS_FF
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) / sum(weights)


def share_without_overlap(code, cap):
    """Share of the bank that the search would need if the extracted MIM overlap were not there.

    The node then lacks the fixed capacitor's overlap, and every weight is OVERLAP_SHARE smaller, so the
    bank must supply both. An estimate from the trim code and the bank's nominal weights."""
    span = BANK_SPAN_FF * CAP_FACTOR[cap]
    return (bank_share(code) * span + OVERLAP_FIXED_FF) / (span / (1 + OVERLAP_SHARE))


def read_trim(path):
    """The trim code that the function bench's search printed in its command log."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing: the search gave no trim code")
    found = re.findall(r"^trim_code = (\d+)$", path.read_text(), re.M)
    if not found:
        raise CrossingError(f"{path} holds no trim code")
    return int(found[-1])


class CrossingError(RuntimeError):
    """A run gave no table, or a table that cannot be read."""


def read_table(path):
    """Rows of the table.md that signoff sim wrote for one corner: (row, limit, value, unit, status)."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing: the run gave no figures")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise CrossingError(f"{path} is not a table of rows")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise CrossingError(f"{path}:{number}: {len(cells)} cells, not 8")
        about, limit, worst, unit, _, _, _, status = cells
        try:
            value = float(worst)
        except ValueError:
            value = None
        rows.append((about, limit, value, unit, status))
    return rows


def run(bench, corner, out, at=None):
    """One bench at one corner on one core; the log goes beside its table."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    if at:
        command += ["--at", at]
    done = subprocess.run(command, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(done.stdout + done.stderr)
    return done.returncode


def headroom(trims):
    """Lines of the bank-headroom table: each RC extreme's trim code and the bank left free either way."""
    lines = ["| Crossing | Trim code | Bank on, as extracted | Bank on, without the MIM overlap (estimate) | Least free |",
             "|---|---|---|---|---|"]
    for corner, code in trims.items():
        cap = "low" if "rc_low" in corner else "high" if "rc_high" in corner else "nom"
        with_overlap, without = bank_share(code), share_without_overlap(code, cap)
        least = min(with_overlap, 1 - with_overlap, without, 1 - without)
        verdict = "" if least >= HEADROOM else f", under {HEADROOM:.0%}"
        lines.append(f"| {corner} | {code} | {with_overlap:.1%} | {without:.1%} | {least:.1%}{verdict} |")
    return lines


def document(results, trims=None):
    lines = ["# Crossings", "",
             "Generated by `make crossings` (scripts/crossings.py). Each block's shortest bench was run once through",
             "`signoff sim` at each crossing below, outside CI. The drawn core (driver, RC network, trim bank and",
             "sampling switch) is simulated from its extraction (capacitance only); the followers, bias, sink and",
             "comparator are simulated from their schematics, which signoff's status column calls \"on the schematic\".",
             "A run that gave no figure says so. A case where a block once missed a row stays a row of its own in",
             "signoff/redac_crossing.toml, which CI runs: the second follower's phase margin on a fixed 5 pF with ss",
             "devices, res and cap low, -40 C and 1.62 V.", "",
             "| Crossing | Conditions |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in CROSSINGS.items()]
    lines += ["", "| Bench | Case | Row | Limit | Value | Unit | Status |", "|---|---|---|---|---|---|---|"]
    for bench, case, rows, failure in results:
        if failure:
            lines.append(f"| {bench} | {case} | | | no figure | | {failure} |")
        for about, limit, value, unit, status in rows:
            shown = "no value" if value is None else f"{value:.4g}"
            lines.append(f"| {bench} | {case} | {about} | {limit} | {shown} | {unit} | {status} |")
    if trims:
        lines += ["", "## Bank headroom", "",
                  "The function bench's search at the two RC extremes picks the codes below on the extracted core.",
                  "Magic counts met4 over met3 inside every MIM as well as the kit's device model, about",
                  f"{OVERLAP_FIXED_FF:.0f} fF on the fixed capacitor and {OVERLAP_SHARE:.1%} of each bank weight. That",
                  "capacitance is a tool artifact, so the bank must also hold the code that the search would need",
                  "without it. That column is an estimate from the code, the bank's extracted weights at tt and the extracted",
                  f"span at tt ({BANK_SPAN_FF:.0f} fF) moved by the MIM corner. Each way at least {HEADROOM:.0%} of the bank should stay free.", ""]
        lines += headroom(trims)
    return "\n".join(lines) + "\n"


def cases():
    found = [(bench, corner, None, corner) for bench, corners in BENCHES.items() for corner in corners]
    found += [(bench, corner, at, f"{corner}, {text}") for bench, corner, at, text in EXTRA]
    return found


def one(index, case, out):
    bench, corner, at, name = case
    folder = Path(out) / f"{index:02d}_{bench}_{corner}"
    code = run(bench, corner, folder, at)
    try:
        return bench, name, read_table(folder / "spec/table.md"), None
    except CrossingError as failure:
        return bench, name, [], f"exit {code}: {failure}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--doc", default="doc/crossings.md")
    args = parser.parse_args(argv)
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda item: one(item[0], item[1], args.out), enumerate(cases())))
    for bench, name, rows, failure in results:
        print(f"{bench} at {name}: {failure or f'{len(rows)} rows'}")
    trims = {}
    for index, (bench, corner, at, _) in enumerate(cases()):
        if bench == "function":
            folder = Path(args.out) / f"{index:02d}_{bench}_{corner}"
            try:
                trims[corner] = read_trim(folder / f"spec/function/{corner}/command.log")
            except CrossingError as failure:
                print(f"function at {corner}: {failure}")
    Path(args.doc).write_text(document(results, trims))
    return 0


if __name__ == "__main__":
    sys.exit(main())
