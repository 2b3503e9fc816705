"""Runs signoff while sampling the CPU of its processes, and prints each bench's CPU and wall time."""

import argparse
import json
import os
import subprocess
import sys
import threading
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

# A deck run leaves run.sp and run.log, a command bench header.spice and command.log.
PAIRS = (("run.sp", "run.log"), ("header.spice", "command.log"))
INTERVAL = 0.2
TICKS = os.sysconf("SC_CLK_TCK")
OWN = "signoff own and other"
CHECKS = {"cells": "check extraction and lvs", "drc": "check drc", ".": "run folder"}


class AccountingError(Exception):
    pass


# WALL TIME FROM RUN FOLDERS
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


def wall_lines(spec):
    found = runs(spec) if Path(spec).is_dir() else []
    if not found:
        raise AccountingError(f"no runs under {spec}")
    lines = []
    totals = defaultdict(float)
    for bench, run, seconds in found:
        totals[bench] += seconds
        lines.append(f"bench time {bench} {run}: {seconds:.0f} s")
    for bench, seconds in totals.items():
        lines.append(f"bench time {bench}, all runs: {seconds / 60:.1f} min on one thread each")
    return lines


# PROCESS READINGS
@dataclass
class Reading:
    pid: int
    ppid: int
    start: int
    own: int                # utime + stime, in clock ticks
    children: int           # cutime + cstime of the children that it has waited for
    command: str


def parse_stat(text):
    """One /proc/PID/stat line; the command may hold spaces and parentheses, so fields are counted from its last ')'."""
    try:
        head, tail = text.rsplit(")", 1)
        pid, command = head.split("(", 1)
        fields = tail.split()
        utime, stime, cutime, cstime = (int(field) for field in fields[11:15])
        return Reading(int(pid), int(fields[1]), int(fields[19]), utime + stime, cutime + cstime, command)
    except (ValueError, IndexError) as error:
        raise AccountingError(f"garbled stat line: {text[:80]!r}") from error


def read_table(proc="/proc"):
    table = {}
    for entry in os.scandir(proc):
        if not entry.name.isdigit():
            continue
        try:
            with open(f"{entry.path}/stat") as stat:
                text = stat.read()
        except (FileNotFoundError, ProcessLookupError):
            continue
        reading = parse_stat(text)
        table[reading.pid] = reading
    return table


def run_folder(pid, proc="/proc"):
    """SIGNOFF_DIR from the process's environment, else its working folder; None once it has gone."""
    try:
        with open(f"{proc}/{pid}/environ", "rb") as environ:
            for item in environ.read().split(b"\0"):
                if item.startswith(b"SIGNOFF_DIR="):
                    return Path(os.fsdecode(item[len(b"SIGNOFF_DIR="):]))
        return Path(os.readlink(f"{proc}/{pid}/cwd"))
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None


def place(folder, path):
    """Where under the configuration's folder a process runs (spec/BENCH, faults/NAME, drc), or None outside it."""
    if path is None:
        return None
    try:
        parts = Path(os.path.realpath(path)).relative_to(os.path.realpath(folder)).parts
    except ValueError:
        return None
    return "/".join(parts[:2]) if parts[:1] in (("spec",), ("faults",)) else "/".join(parts[:1]) or "."


def name(place):
    """The name that a place's CPU is printed under."""
    top, _, rest = place.partition("/")
    if place.startswith("other:"):
        return f"other {place[len('other:'):]}"
    if top == "spec" and rest:
        return f"bench {rest}"
    if top == "faults" and rest:
        return f"fault {rest}"
    return CHECKS.get(place, f"check {place}")


def copies(folder):
    """A fault's build and its inner signoff run in a copy of the project, named on the first line of its .cmd files."""
    found = {}
    for command in Path(folder).glob("faults/*/*.cmd"):
        try:
            line = command.read_text().partition("\n")[0]
        except OSError:
            continue
        if line.startswith("cd ") and " && " in line:
            copy = Path(os.path.realpath(line[3:].partition(" && ")[0]))

            # never the project itself, whose processes belong to the whole run
            if copy not in Path(os.path.realpath(folder)).parents:
                found[copy] = place(folder, command.parent)
    return found


# SAMPLER
class Sampler:
    """Sums the CPU of each placed process tree under the top process, from repeated /proc readings.

    A tree's CPU is its processes' own time plus what they have reaped from their children, so children
    shorter than the interval are counted once their parent has waited for them. A tree's last reading
    misses at most one interval; when its unplaced parent reaps it, the rise in that parent's children
    time makes this up. Unplaced processes are counted by command, their own time only."""

    def __init__(self, folder, top, locate=run_folder):
        self.folder = folder
        self.top = top
        self.locate = locate
        self.places = {}                # (pid, start) -> place, fixed once found
        self.trees = {}                 # root's (pid, start) -> [place, ticks, parent's (pid, start)]
        self.live = set()               # roots in the last reading
        self.others = {}                # unplaced (pid, start) -> [command, own ticks]
        self.waited = {}                # unplaced (pid, start) -> children ticks
        self.copies = {}                # project copy -> place of the fault that runs there
        self.scanned = False
        self.samples = 0
        self.error = None

    def find(self, path):
        """The place of a run folder, or of a copy of the project that a fault's step runs in."""
        found = place(self.folder, path)
        if found or path is None:
            return found
        if not self.scanned:
            self.copies.update(copies(self.folder))
            self.scanned = True
        path = Path(os.path.realpath(path))
        return next((self.copies[copy] for copy in (path, *path.parents) if copy in self.copies), None)

    def take(self, table):
        self.samples += 1
        self.scanned = False
        below = defaultdict(list)
        for reading in table.values():
            below[reading.ppid].append(reading.pid)

        # places, parents first
        order = []
        pending = list(below.get(self.top, []))
        while pending:
            pid = pending.pop()
            order.append(pid)
            pending.extend(below.get(pid, []))
        key = {pid: (pid, table[pid].start) for pid in order + [self.top] if pid in table}
        for pid in order:
            if key[pid] in self.places:
                continue
            found = self.places.get(key.get(table[pid].ppid)) or self.find(self.locate(pid))
            if found:
                self.places[key[pid]] = found
                self.others.pop(key[pid], None)

        # tree sums
        seen = {}
        roots = {}
        for pid in order:
            where = self.places.get(key[pid])
            if not where:
                continue
            parent = key.get(table[pid].ppid)
            root = roots.get(table[pid].ppid) if self.places.get(parent) == where else None
            if root is None:
                root = key[pid]
                seen[root] = [where, 0, parent]
            roots[pid] = root
            seen[root][1] += table[pid].own + table[pid].children

            # a parent placed after its child: the child's tree is now part of the parent's
            if root != key[pid] and key[pid] in self.trees:
                del self.trees[key[pid]]
                self.live.discard(key[pid])

        # unplaced processes
        waited = {}
        for pid, process in key.items():
            if process not in self.places:
                waited[process] = table[pid].children
                self.others[process] = [table[pid].command, table[pid].own]

        # tails of the trees reaped since the last reading
        gone = defaultdict(list)
        for root in self.live - set(seen):
            gone[self.trees[root][2]].append(root)
        for parent, reaped in gone.items():
            if parent in waited and parent in self.waited:
                tail = waited[parent] - self.waited[parent] - sum(self.trees[root][1] for root in reaped)
                for root in reaped:
                    self.trees[root][1] += max(tail, 0) / len(reaped)
        self.waited = waited
        self.live = set(seen)

        for root, tree in seen.items():
            if root in self.trees:
                tree[1] = max(tree[1], self.trees[root][1])
            self.trees[root] = tree

    def seconds(self):
        totals = defaultdict(float)
        for where, ticks, _ in self.trees.values():
            totals[where] += ticks / TICKS
        for command, ticks in self.others.values():
            totals[f"other:{command}"] += ticks / TICKS
        return dict(totals)

    def placed(self):
        return len(self.places)


def sample(sampler, stop, interval=INTERVAL):
    while not sampler.error:
        last = stop.is_set()
        try:
            sampler.take(read_table())
        except (AccountingError, OSError) as error:
            sampler.error = str(error)
        if last:
            return
        stop.wait(interval)


# RUN AND RECORD
def run(folder, command, record):
    """Runs the command with the sampler beside it, writes the record, and returns its exit status."""
    start = time.monotonic()
    process = subprocess.Popen(command)
    sampler = Sampler(Path(folder), process.pid)
    stop = threading.Event()
    thread = threading.Thread(target=sample, args=(sampler, stop), daemon=True)
    thread.start()

    # The last reading is taken while the command is an unreaped zombie, which still holds what it reaped.
    # wait4 then gives the rusage of the command and every process that it has reaped.
    os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
    stop.set()
    thread.join()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)

    Path(record).parent.mkdir(parents=True, exist_ok=True)
    Path(record).write_text(json.dumps({
        "configuration": Path(folder).name,
        "wall_seconds": time.monotonic() - start,
        "cpu_seconds": usage.ru_utime + usage.ru_stime,
        "parts": sampler.seconds(),
        "interval": INTERVAL,
        "samples": sampler.samples,
        "processes": sampler.placed(),
        "sampler_seconds": sum(os.times()[:2]),
        "error": sampler.error,
    }, indent=1) + "\n")
    return process.returncode


def load(record):
    try:
        data = json.loads(Path(record).read_text())
        if data.get("error"):
            raise AccountingError(f"the sampler stopped: {data['error']}")
        cpu = float(data["cpu_seconds"])
        wall = float(data["wall_seconds"])
        parts = {str(name): float(seconds) for name, seconds in data["parts"].items()}
        return data["configuration"], cpu, wall, parts, data
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise AccountingError(f"unreadable CPU record {record}: {error}") from error


def minutes(seconds):
    return f"{seconds / 60:.1f} min ({seconds:.0f} s)"


def cpu_lines(record):
    configuration, cpu, wall, parts, data = load(record)
    placed = {where: seconds for where, seconds in parts.items() if not where.startswith("other:")}
    if not placed:
        raise AccountingError(f"no process of {configuration} seen in its run folder")
    lines = [f"cpu {name(where)}: {minutes(seconds)}" for where, seconds in sorted(placed.items(), key=lambda item: -item[1])]

    # the rest, with the largest commands outside the run folders
    rest = cpu - sum(placed.values())
    others = sorted(((seconds, where[len("other:"):]) for where, seconds in parts.items() if where not in placed), reverse=True)
    shown = [f"{command} {seconds:.0f} s" for seconds, command in others[:3] if seconds >= 0.5]
    unseen = rest - sum(seconds for seconds, _ in others)
    lines.append(f"cpu {OWN}: {minutes(rest)}, of which " + ", ".join(shown + [f"unsampled {unseen:.0f} s"]))

    spec = sum(seconds for where, seconds in placed.items() if where.startswith("spec/"))
    lines.append(f"cpu spec check {configuration}: {minutes(spec)}")
    lines.append(f"cpu configuration {configuration}: {minutes(cpu)} (wall {wall / 60:.1f} min)")
    lines.append(f"cpu resolution: /proc read every {data['interval']} s in 1/{TICKS} s ticks, {data['processes']} processes "
                 f"placed in run folders; the sampler itself used {data['sampler_seconds']:.0f} s")
    return lines


def total_lines(records):
    if not records:
        raise AccountingError("no CPU records")
    cpu = wall = 0.0
    names = []
    for record in records:
        configuration, seconds, elapsed, _, _ = load(record)
        cpu += seconds
        wall += elapsed
        names.append(configuration)
    return [f"cpu total: {minutes(cpu)} (wall {wall / 60:.1f} min) over {', '.join(names)}"]


def main(argv):
    parser = argparse.ArgumentParser(prog="bench_times.py")
    actions = parser.add_subparsers(dest="action", required=True)
    runner = actions.add_parser("run", help="run a command, then print its benches' times")
    runner.add_argument("folder", help="build/signoff/NAME, or a signoff sim --out folder")
    runner.add_argument("record", help="where the CPU record goes (JSON)")
    runner.add_argument("command", nargs=argparse.REMAINDER)
    printer = actions.add_parser("print", help="print the times of a finished run")
    printer.add_argument("folder")
    printer.add_argument("record")
    totals = actions.add_parser("total", help="the grand total over CPU records")
    totals.add_argument("records", nargs="*")
    arguments = parser.parse_args(argv)

    status = 0
    if arguments.action == "run":
        command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
        if not command:
            parser.error("no command to run")
        status = run(arguments.folder, command, arguments.record)
        sys.stdout.flush()
    if arguments.action == "total":
        parts = [lambda: total_lines(arguments.records)]
    else:
        parts = [lambda: wall_lines(Path(arguments.folder) / "spec"), lambda: cpu_lines(arguments.record)]
    for part in parts:
        try:
            print("\n".join(part()))
        except AccountingError as error:
            print(f"bench times: {error}", file=sys.stderr)
            status = status or 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
