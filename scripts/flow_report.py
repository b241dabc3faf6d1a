#!/usr/bin/env python3
"""Slack and violations of the routed sequencer, from OpenSTA and the flow's own reports."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW = Path("build/flow")
STAGE = Path("ihp-sg13g2/sequencer/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TCL_SCRIPT = "scripts/flow_report.tcl"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def section(text, name):
    """Lines between 'begin NAME' and the next 'end' line of the OpenROAD log."""
    match = re.search(rf"^begin {re.escape(name)}\n(.*?)^end\b.*$", text, re.M | re.S)
    if not match:
        raise FlowError(f"no '{name}' section in the OpenSTA log")
    return match.group(1)


def parse_slack_table(text):
    """Path group to slack in ns, from report_checks -format slack_only."""
    if not re.search(r"^Group\s+Slack\s*$", text, re.M):
        raise FlowError("slack report has no header line")
    slacks = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] == "Group" or set(line.strip()) == {"-"}:
            continue
        if len(fields) != 2 or not re.fullmatch(NUMBER, fields[1]):
            raise FlowError(f"garbled slack line: {line.strip()}")
        slacks[fields[0]] = float(fields[1])
    if not slacks:
        raise FlowError("slack report lists no path group")
    return slacks


def corner_slacks(log):
    """Worst slack over every path group, for each corner and check."""
    return {(corner, check): min(parse_slack_table(section(log, f"slack {corner} {check}")).values())
            for corner in CORNERS for check in CHECKS}


def worst_over_corners(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def check_constraints(log):
    """check_setup prints nothing for a design whose every endpoint is constrained."""
    lines = [line.strip() for line in section(log, "constraints").splitlines() if line.strip()]
    if lines:
        raise FlowError("check_setup: " + "; ".join(lines[:5]))


def check_annotation(log):
    """Every driver that drives something has routed parasitics."""
    text = section(log, "annotation")
    match = re.search(r"^Found (\d+) unannotated drivers\.\s*$", text, re.M)
    if not match:
        raise FlowError("parasitic annotation report has no count of unannotated drivers")
    listed = [line.strip() for line in text[match.end():].splitlines()
              if line.startswith(" ") and line.strip()]
    if len(listed) != int(match.group(1)):
        raise FlowError(f"{match.group(1)} unannotated drivers counted but {len(listed)} listed")
    dangling = set(re.findall(r"^dangling (\S+)$", log, re.M))
    annotated_wrongly = [pin for pin in listed if pin not in dangling]
    if annotated_wrongly:
        raise FlowError("no parasitics on " + ", ".join(annotated_wrongly))


def route_violations(route_log):
    """Detailed-route DRC count after the last routing pass."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", route_log, re.M)
    if not counts:
        raise FlowError("the route log has no violation count")
    match = re.fullmatch(r"(\d+)\.?\s*", counts[-1])
    if not match:
        raise FlowError(f"garbled violation count: {counts[-1]}")
    return int(match.group(1))


def drc_report_entries(report):
    return len(re.findall(r"^\s*violation type:", report, re.M))


def antenna_violations(route_log):
    """Net and pin counts of the last antenna check in the route log."""
    counts = {}
    for code, kind in (("ANT-0002", "net"), ("ANT-0001", "pin")):
        lines = re.findall(rf"^\[INFO {code}\] Found (.*) {kind} violations\.\s*$", route_log, re.M)
        if not lines:
            raise FlowError(f"the route log has no antenna {kind} count")
        if not re.fullmatch(r"\d+", lines[-1]):
            raise FlowError(f"garbled antenna {kind} count: {lines[-1]}")
        counts[kind] = int(lines[-1])
    if (counts["net"] == 0) != (counts["pin"] == 0):
        raise FlowError(f"antenna counts disagree: {counts['net']} nets, {counts['pin']} pins")
    return counts["net"], counts["pin"]


def violations(route_log, drc_report):
    drc = route_violations(route_log)
    entries = drc_report_entries(drc_report)
    if entries != drc:
        raise FlowError(f"the router counts {drc} violations but its DRC report lists {entries}")
    nets, _ = antenna_violations(route_log)
    return drc, nets


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow", default=str(FLOW), help="the flow's WORK_HOME")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/flow_report"))
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    flow = (root / arguments.flow).resolve()
    results = flow / "results" / STAGE
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lib"

    try:
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"missing {results / name}: run make flow first")
        route_log = read(flow / "logs" / STAGE / "5_2_route.log")
        drc_report = read(flow / "reports" / STAGE / "5_route_drc.rpt")
        read(flow / "reports" / STAGE / "drt_antennas.log")
        drc, antennas = violations(route_log, drc_report)

        environment = dict(os.environ, RESULTS=str(results),
                           SLOW_LIBERTY=str(platform / LIBERTY["slow"]), FAST_LIBERTY=str(platform / LIBERTY["fast"]))
        result = subprocess.run(["openroad", "-no_init", "-exit", str(root / TCL_SCRIPT)], cwd=work,
                                env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (work / "openroad.log").write_text(result.stdout)
        if result.returncode != 0:
            raise FlowError(f"openroad exited with {result.returncode}, see {work / 'openroad.log'}")
        check_annotation(result.stdout)
        check_constraints(result.stdout)
        slacks = corner_slacks(result.stdout)
    except FlowError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for (corner, check), slack in slacks.items():
        print(f"{check}_slack_{corner}_ns = {slack:.4f}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"setup_slack_ns = {worst_over_corners(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_over_corners(slacks, 'hold'):.4f}")
    print(f"violations = {drc + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
