#!/usr/bin/env python3
# ============================================================================
# flow.py  Sequencer through the stock flow, slack and violations
# ============================================================================
"""Run flow/run_flow.sh into $SIGNOFF_DIR (or the folder given) and print
setup_slack_ns, hold_slack_ns and route_violations from the flow's own reports.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGES = "sky130hd/isaprint_seq/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    """The flow failed, or a report is missing or unreadable."""


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------
def corner_slacks(text):
    """Worst slack over the path groups, keyed by (corner, check), from the
    slack_only reports that flow/corner_slack.tcl writes."""
    slacks = {}
    key = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "Corner:":
            if len(words) != 3 or words[2] not in CHECKS:
                raise FlowError(f"line {number}: unknown section '{line.strip()}'")
            key = (words[1], words[2])
            if key in slacks:
                raise FlowError(f"line {number}: {words[1]} {words[2]} given twice")
            slacks[key] = []
            continue
        if key is None or len(words) != 2:
            raise FlowError(f"line {number}: unparsed '{line.strip()}'")
        try:
            slacks[key].append(float(words[1]))
        except ValueError:
            raise FlowError(f"line {number}: no slack in '{line.strip()}'") from None
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            if not slacks.get((corner, check)):
                raise FlowError(f"no {check} slack at the {corner} corner")
            worst[corner, check] = min(slacks[corner, check])
    return worst


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners, in ns."""
    return tuple(min(slacks[corner, check] for corner in CORNERS) for check in CHECKS)


def route_violations(text):
    """The detailed router's count of violations left after its last iteration."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"route metrics give no count {ROUTE_METRIC}")
    return count


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run_flow(folder):
    """Run the flow from scratch in folder/orfs. Its output goes to
    folder/flow.log, because its lines would read as figures on stdout."""
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run_flow.sh"), str(work)],
                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {folder / 'flow.log'}")
    return work


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        work = run_flow(folder)
        slacks = corner_slacks(read(work / "reports" / STAGES / "6_corner_slack.rpt"))
        violations = route_violations(read(work / "logs" / STAGES / "5_2_route.json"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for (corner, check), slack in sorted(slacks.items()):
        print(f"* {check} slack at {corner}: {slack:.4f} ns", file=sys.stderr)
    setup, hold = worst_slacks(slacks)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
