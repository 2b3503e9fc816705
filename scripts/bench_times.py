"""Prints the run time of each bench run that a signoff run left, and each bench's total, from the run folders."""

import sys
from collections import defaultdict
from pathlib import Path

# A deck run leaves run.sp and run.log, a command bench header.spice and command.log.
PAIRS = (("run.sp", "run.log"), ("header.spice", "command.log"))


def runs(spec):
    """(bench, run, seconds) for every run folder under spec/, from its deck's and its log's times."""
    found = []
    for folder in sorted(path for path in Path(spec).rglob("*") if path.is_dir()):
        for deck, log in PAIRS:
            if (folder / deck).is_file() and (folder / log).is_file():
                seconds = (folder / log).stat().st_mtime - (folder / deck).stat().st_mtime
                parts = folder.relative_to(spec).parts
                found.append((parts[0], "/".join(parts[1:]), seconds))
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: bench_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = Path(argv[0]) / "spec"
    found = runs(spec) if spec.is_dir() else []
    if not found:
        print(f"bench times: no runs under {spec}", file=sys.stderr)
        return 1
    totals = defaultdict(float)
    for bench, run, seconds in found:
        totals[bench] += seconds
        print(f"bench time {bench} {run}: {seconds:.0f} s")
    for bench, seconds in totals.items():
        print(f"bench time {bench}, all runs: {seconds / 60:.1f} min on one thread each")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
