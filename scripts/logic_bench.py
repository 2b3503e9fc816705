#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Top module and its own sources; every bench also gets the whole of rtl/.
BENCHES = {
    "redac_logic_tb": ["tests/logic/redac_logic_tb.sv", "tests/logic/redac_comparator_model.sv"],
    "redac_search_tb": ["tests/logic/redac_search_tb.sv", "tests/logic/redac_node_model.sv"],
}

# clk_bit periods; the two benches take about 56,000 and 96,000
CYCLE_LIMIT = 200000

END_LINE = "end of bench"
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def figure(lines, name):
    """The one integer that the log prints as 'name = N'."""
    pattern = re.compile(rf"{name} = (\d+)")
    values = []
    for line in lines:
        if line.strip().startswith(f"{name} ="):
            match = pattern.fullmatch(line.strip())
            if match is None:
                raise BenchError(f"unreadable line '{line.strip()}'")
            values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name}, not one")
    return values[0]


def parse_log(text):
    """(failures, unknown_outputs) from a bench's log, which must have run to its end line."""
    lines = text.splitlines()
    if any(line.startswith("cycle limit reached") for line in lines):
        raise BenchError("the bench ran past its cycle limit")
    if END_LINE not in (line.strip() for line in lines):
        raise BenchError("the log has no end line, so the bench stopped early")
    return tuple(figure(lines, name) for name in FIGURES)


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no log")
    try:
        return parse_log(path.read_text())
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def judge(status, path):
    """A bench may exit non-zero only on failures that its own log reports."""
    failures, unknown = read_log(path)
    if status != 0 and failures == 0 and unknown == 0:
        raise BenchError(f"{path}: the simulator exited with {status} and the log reports nothing wrong")
    return failures, unknown


def simulators():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")


def run_bench(name, sources, folder, cycle_limit):
    rtl = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)

    build = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(program), *sources, *rtl],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{build.stderr}")

    with open(log, "w") as handle:
        run = subprocess.run(["vvp", "-n", str(program), f"+cycle_limit={cycle_limit}"],
                             cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return judge(run.returncode, log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the logic benches in Icarus and prints their counts.")
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench")))
    parser.add_argument("--cycle-limit", type=int, default=CYCLE_LIMIT)
    args = parser.parse_args(argv)

    failures = 0
    unknown = 0
    try:
        simulators()
        args.out.mkdir(parents=True, exist_ok=True)
        for name, sources in BENCHES.items():
            bench_failures, bench_unknown = run_bench(name, sources, args.out.resolve(), args.cycle_limit)
            print(f"{name}: {bench_failures} failures, {bench_unknown} unknown outputs", file=sys.stderr)
            failures += bench_failures
            unknown += bench_unknown
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
