#!/usr/bin/env python3
# Ready qualifier flow

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from gate_netlist import check_netlist

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "ready_qual" / "base"
LOGS = WORK / "logs" / "sky130hd" / "ready_qual" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "ready_qual" / "base"
NETLIST = ROOT / "build" / "ready_qual.cdl"
CORNERS = ("slow", "fast")
CORES = 3

SECTION = re.compile(r"^(setup|hold) (\w+)$")
ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def parse_slack(text):
    """Return the worst setup and hold slack over the corners of a corner report."""
    slack = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        match = SECTION.match(line)
        if match:
            section = (match.group(1), match.group(2))
            slack[section] = []
            continue
        if section is None:
            continue
        if not line:
            if slack[section]:
                section = None
            continue
        if line.startswith("Group") or set(line) == {"-"}:
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"unparsed line in the corner report: {line!r}")
        slack[section].append(float(match.group(2)))

    # Require every corner and both checks
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in CORNERS:
            rows = slack.get((check, corner))
            if not rows:
                raise ValueError(f"no {check} slack at the {corner} corner")
            values.extend(rows)
        worst[check] = min(values)
    return worst["setup"], worst["hold"]


def parse_violations(text):
    """Return the violation count of the last detailed-route iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ValueError("no violation count in the detailed-route log")
    return int(counts[-1])


def count_cells(text):
    """Count the instances of a CDL netlist, continuation lines aside."""
    count = sum(1 for line in text.splitlines() if line.startswith("X"))
    if count == 0:
        raise ValueError("no instances in the gate netlist")
    return count


def kit_paths():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    return {
        "SLOW_LIB": str(kit / "lib" / "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
        "FAST_LIB": str(kit / "lib" / "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
        "CDL_MASTERS": str(kit / "cdl" / "sky130_fd_sc_hd.cdl"),
    }


def main():
    start = time.time()

    # Run the stock flow
    print("flow: running the stock flow into build/flow", flush=True)
    WORK.mkdir(parents=True, exist_ok=True)
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(
            ["make", "-C", os.environ["FLOW_HOME"],
             f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={WORK}",
             f"NUM_CORES={CORES}"],
            stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"flow: the stock flow failed, see {WORK / 'flow.log'}")
    print(f"flow: routed in {time.time() - start:.0f} s", flush=True)

    # Time both corners and write the netlist from the final database
    print("flow: timing the routed database and writing the gate netlist", flush=True)
    environment = dict(os.environ, RESULTS=str(RESULTS), CDL_OUT=str(NETLIST), **kit_paths())
    NETLIST.unlink(missing_ok=True)
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
         str(FLOW_DIR / "final.tcl")],
        env=environment, capture_output=True, text=True)
    (REPORTS / "6_corners.rpt").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not NETLIST.exists():
        sys.exit(f"flow: final timing failed, see {REPORTS / '6_corners.rpt'}")

    # Check each instance against its master
    problems = check_netlist(NETLIST.read_text(), Path(environment["CDL_MASTERS"]).read_text())
    if problems:
        NETLIST.unlink()
        sys.exit("flow: miswired gate netlist\n" + "\n".join(problems))

    # Read the figures
    setup, hold = parse_slack(result.stdout)
    violations = parse_violations((LOGS / "5_2_route.log").read_text())
    cells = count_cells(NETLIST.read_text())
    print(f"flow: done in {time.time() - start:.0f} s", flush=True)
    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")


if __name__ == "__main__":
    main()
