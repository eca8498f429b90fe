#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_bench.py  test logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
"""Usage: python3 scripts/flow_bench.py [--reports FOLDER]

Runs rtl/salfa_test.sv through the flow at $FLOW_HOME with flow/config.mk
(slow and fast corners, 5 % derate in flow/constraint.sdc), two threads,
with WORK_HOME in $SIGNOFF_DIR (or build/flow), emptied first. Reads the
flow's reports and prints route_violations, setup_slack_ns and
hold_slack_ns, the worst of both corners. --reports reads the reports of a
run already made. Exits 1 when the flow fails or a report or line is
missing.
"""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "salfa_test"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
THREADS = 2


class FlowError(Exception):
    """A flow run that failed, or a report that is missing or garbled."""


def corner_slack(text):
    """Worst slack (ns) of each corner and check in 6_corner_slack.rpt.

    The report holds a line 'corner NAME setup|hold' before each of OpenSTA's
    slack_only tables (group, slack). Returns {(corner, check): worst}. A
    corner or check without a section or without a slack raises FlowError."""
    worst = {}
    key = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "corner":
            key = (words[1], words[2])
            if key in worst:
                raise FlowError(f"corner report: {key[0]} {key[1]} given twice")
            worst[key] = None
        elif key and len(words) == 2 and words[0] != "Group":
            try:
                slack = float(words[1])
            except ValueError:
                raise FlowError(f"corner report: not a slack: {line!r}") from None
            worst[key] = slack if worst[key] is None else min(worst[key], slack)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if worst.get((corner, check)) is None:
                raise FlowError(f"corner report: no {check} slack at corner {corner}")
    return worst


def worst_of_corners(worst):
    """setup_slack_ns and hold_slack_ns: the least over the corners."""
    return (min(worst[(c, "setup")] for c in CORNERS),
            min(worst[(c, "hold")] for c in CORNERS))


def route_violations(text):
    """Violations after the last iteration of detailed routing (its log).

    The log must say that detailed routing completed; a log without a
    violation count raises FlowError."""
    if "Complete detail routing" not in text:
        raise FlowError("route log: detailed routing did not complete")
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not counts:
        raise FlowError("route log: no violation count")
    return int(counts[-1])


def cell_count(metrics):
    """Instances of the finished design from the flow's final metrics."""
    try:
        return int(metrics["finish__design__instance__count"])
    except (KeyError, TypeError, ValueError):
        raise FlowError("final metrics: no finish__design__instance__count") from None


def read_reports(work):
    base = Path(work)
    files = {
        "route": base / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log",
        "slack": base / "reports" / PLATFORM / DESIGN / "base" / "6_corner_slack.rpt",
        "final": base / "logs" / PLATFORM / DESIGN / "base" / "6_report.json",
    }
    for name, path in files.items():
        if not path.is_file():
            raise FlowError(f"missing {name} report {path}")
    violations = route_violations(files["route"].read_text(errors="replace"))
    worst = corner_slack(files["slack"].read_text(errors="replace"))
    try:
        metrics = json.loads(files["final"].read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{files['final']}: {error}") from None
    return violations, worst, cell_count(metrics)


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to the OpenROAD flow scripts")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace")[-3000:]
        raise FlowError(f"the flow stopped with exit code {done.returncode}:\n{tail}")
    return wall, usage.ru_utime


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports", help="WORK_HOME of a run already made")
    args = parser.parse_args(argv)

    try:
        if args.reports:
            work = Path(args.reports)
        else:
            folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
            work = folder / "orfs"
            wall, user = run_flow(work)
            print(f"flow run: {wall:.0f} s wall, {user:.0f} s user CPU, {THREADS} threads")
        violations, worst, cells = read_reports(work)
    except (FlowError, OSError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"corner {corner}: setup slack {worst[(corner, 'setup')]:.3f} ns, "
              f"hold slack {worst[(corner, 'hold')]:.3f} ns")
    print(f"cells: {cells}")
    setup, hold = worst_of_corners(worst)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
