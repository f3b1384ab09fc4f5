#!/usr/bin/env python3
"""Takes rtl/krisetdac_logic.sv through the ORFS flow and prints its slack and routing figures."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
THREADS = 2
STAGE = Path("sky130hd") / "krisetdac_logic" / "base"


class FlowError(Exception):
    pass


def corner_slacks(report):
    """{(corner, check): worst slack in ns} from corner_slack.tcl's report."""
    slacks = {}
    section = None
    for line in report.splitlines():
        line = line.strip()
        heading = re.fullmatch(r"== (\w+) (\w+)", line)
        if heading:
            section = heading.groups()
            if section in slacks:
                raise FlowError(f"{' '.join(section)} is reported twice")
            slacks[section] = math.inf
            continue
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        row = re.fullmatch(r"\S+\s+(-?\d+(?:\.\d+)?)", line)
        if section is None or not row:
            raise FlowError(f"unreadable line in the slack report: {line!r}")
        slacks[section] = min(slacks[section], float(row.group(1)))

    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack for the {corner} corner")
            if math.isinf(slacks[corner, check]):
                raise FlowError(f"no constrained {check} path at the {corner} corner")
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def route_violations(metrics):
    """The detailed router's final DRC count from its metrics (5_2_route.json)."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no DRC count in the routing metrics ({error})") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"the routing metrics give {count!r} as the DRC count")
    return count


def run_flow(work):
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed, see " + str(log) + "\n" + "\n".join(tail))


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    try:
        run_flow(work)
        slacks = corner_slacks(read(work / "reports" / STAGE / "6_corner_slack.rpt"))
        violations = route_violations(read(work / "logs" / STAGE / "5_2_route.json"))
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup {slacks[corner, 'setup']:.4f} ns, hold {slacks[corner, 'hold']:.4f} ns",
              file=sys.stderr)
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
