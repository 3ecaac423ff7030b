#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on ragtune_ctrl and prints its violations and worst slack."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "ragtune_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def route_violations(drc_report, route_log):
    """Violations left by detailed routing, from its report and from the last count in its log."""
    listed = len(re.findall(r"^\s*violation type", read(drc_report), re.MULTILINE))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", read(route_log))
    if not counts:
        raise FlowError(f"{route_log}: no count of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"{route_log} ends on {counts[-1]} violations and {drc_report} lists {listed}")
    return listed


def antenna_violations(text):
    found = re.findall(r"^antenna_nets (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the final report has no single antenna count")
    return int(found[0])


def corner_slacks(text):
    """Worst slack of each corner and path delay ('max' or 'min') over its path groups."""
    slacks = {}
    sections = re.split(r"^corner (\S+) (max|min)\n", text, flags=re.MULTILINE)
    for corner, delay, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        rows = [line.split() for line in body.splitlines() if line.strip()]
        if len(rows) < 3 or rows[0] != ["Group", "Slack"] or set(rows[1][0]) != {"-"}:
            raise FlowError(f"cannot read the slack table of {corner} {delay}")
        values = []
        for row in rows[2:]:
            try:
                if len(row) != 2 or not math.isfinite(float(row[1])):
                    raise ValueError
                values.append(float(row[1]))
            except ValueError:
                raise FlowError(f"cannot read '{' '.join(row)}' in the slack table of {corner} {delay}") from None
        slacks[corner, delay] = min(values)
    missing = [f"{corner} {delay}" for corner in CORNERS for delay in ("max", "min") if (corner, delay) not in slacks]
    if missing:
        raise FlowError(f"no slack table for {', '.join(missing)}")
    return slacks


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    checks = read(reports / "6_ragtune_checks.rpt")
    slacks = corner_slacks(checks)
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log") + antenna_violations(checks)
    setup = min(slacks[corner, "max"] for corner in CORNERS)
    hold = min(slacks[corner, "min"] for corner in CORNERS)
    return violations, setup, hold


def run(work, cores):
    # a fresh folder each time, so that no report of an earlier run is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
               f"RAGTUNE_ROOT={ROOT}", f"NUM_CORES={cores}", "finish"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}, see {work / 'flow.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    try:
        if not args.reports_only:
            run(work, args.cores)
        violations, setup, hold = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
