#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py : controller through the stock flow, violations and slack
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "horvik_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")

# design-rule counts after routing and at the final report
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")

SECTION = re.compile(r"^finish worst slack -corner (\S+)\s*$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read_slacks(path, corners=CORNERS):
    """Worst of setup and hold slack in ns for each corner, from the sections that corner_slack.tcl appends."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    found, corner = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if match := SECTION.match(line):
            corner = match.group(1)
            if corner in found:
                raise FlowError(f"{path}:{number}: corner {corner} is reported twice")
            found[corner] = {}
        elif line.startswith("worst slack") and corner is not None:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError(f"{path}:{number}: slack '{match.group(2)}' is not a number") from None
            if not math.isfinite(value):
                raise FlowError(f"{path}:{number}: slack '{match.group(2)}' is not finite")
            if match.group(1) in found[corner]:
                raise FlowError(f"{path}:{number}: {match.group(1)} slack of {corner} is given twice")
            found[corner][match.group(1)] = value
        elif line.startswith("=") or line.startswith("finish "):
            corner = None
    slacks = {}
    for name in corners:
        checks = found.get(name, {})
        if set(checks) != {"max", "min"}:
            raise FlowError(f"{path}: no setup and hold slack for corner {name}")
        slacks[name] = min(checks.values())
    return slacks


def read_counts(path, keys):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    counts = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        counts[key] = int(value)
    return counts


def figures(work):
    """violations, slack_slow_ns and slack_fast_ns of a finished run under WORK_HOME."""
    reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"
    counts = read_counts(logs / "5_2_route.json", ROUTE_COUNTS) | read_counts(logs / "6_report.json", FINISH_COUNTS)
    slacks = read_slacks(reports / "6_finish.rpt")
    result = {"violations": sum(counts.values())}
    result |= {f"slack_{corner}_ns": slacks[corner] for corner in CORNERS}
    return result


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run_flow(work):
    """The stock flow from synthesis to finish on one core, in a fresh WORK_HOME."""
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock flow")
    work = Path(work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-15:]
        raise FlowError("the stock flow stopped:\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Take the controller through the stock flow and print its figures.")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="WORK_HOME of the flow")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if not arguments.reports_only:
            run_flow(arguments.work)
        result = figures(arguments.work)
    except FlowError as error:
        print(f"run_flow: error: {error}", file=sys.stderr)
        return 1
    if not arguments.reports_only:
        print(f"run_flow: flow took {time.monotonic() - start:.0f} s", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
