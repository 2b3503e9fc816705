#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE_DIRS = "sky130hd/redac_logic/base"
CORNERS = {"slow", "fast"}

BANNER = re.compile(r"^=+$")
RULE = re.compile(r"^-+$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


# FINISH REPORT
def section(text, title):
    lines = text.splitlines()
    starts = [
        index for index in range(1, len(lines) - 1)
        if lines[index].strip() == f"finish {title}" and BANNER.match(lines[index - 1]) and RULE.match(lines[index + 1])
    ]
    if len(starts) != 1:
        raise ReportError(f"section 'finish {title}' found {len(starts)} times")
    body = []
    for line in lines[starts[0] + 2:]:
        if BANNER.match(line):
            break
        body.append(line)
    return body


def path_slacks(body):
    """(corner, slack) of each path in a report_checks section."""
    blocks = []
    for line in body:
        if line.startswith("Startpoint:"):
            blocks.append([])
        if blocks:
            blocks[-1].append(line)
    if not blocks:
        raise ReportError("no timing path in the section")

    found = []
    for block in blocks:
        corners = [match.group(1) for match in map(CORNER.match, block) if match]
        slacks = [match for match in map(SLACK.match, block) if match]
        if len(corners) != 1 or corners[0] not in CORNERS:
            raise ReportError(f"path without one known corner: {block[0].strip()}")
        if len(slacks) != 1:
            raise ReportError(f"path without one slack line: {block[0].strip()}")
        value = float(slacks[0].group(1))
        if (slacks[0].group(2) == "MET") != (value >= 0) and value != 0:
            raise ReportError(f"slack {value} marked {slacks[0].group(2)}: {block[0].strip()}")
        found.append((corners[0], value))
    return found


def worst_slack(text, kind):
    body = section(text, f"report_checks -path_delay {kind}")
    return min(slack for _, slack in path_slacks(body))


# Every clear in the logic is released by a register, so a report without its recovery and removal checks
# means they were switched off, and the slack would leave out the reset's release.
def require_reset_checks(text):
    for kind, check in (("max", "recovery"), ("min", "removal")):
        body = section(text, f"report_checks -path_delay {kind}")
        if not any(f"({check} check against" in line for line in body):
            raise ReportError(f"no {check} check in the {kind} paths")


# DETAILED ROUTER
def route_violations(text):
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise ReportError("no violation count from the detailed router")
    if "Complete detail routing" not in text:
        raise ReportError("detailed routing did not complete")
    return int(counts[-1])


def figures(finish_report, route_log):
    for path in (finish_report, route_log):
        if not Path(path).is_file():
            raise ReportError(f"missing {path}")
    text = Path(finish_report).read_text()
    require_reset_checks(text)
    return {
        "setup_slack_ns": worst_slack(text, "max"),
        "hold_slack_ns": worst_slack(text, "min"),
        "violations": route_violations(Path(route_log).read_text()),
    }


# RUN
def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"flow failed with exit code {result.returncode}, log in {work / 'flow.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow on redac_logic, sky130hd slow and fast")
    parser.add_argument("--work", type=Path, default=WORK, help="flow output folder (emptied first)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        if not args.reports_only:
            run_flow(work)
        found = figures(work / "reports" / STAGE_DIRS / "6_finish.rpt", work / "logs" / STAGE_DIRS / "5_2_route.log")
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
