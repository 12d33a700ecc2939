#!/usr/bin/env python3
import os
import re
import shutil
import difflib
import subprocess
import sys
from pathlib import Path

import trim_netlist

FLOW_SOURCE = Path(__file__).resolve().parent
ROOT = FLOW_SOURCE.parent
STAGE = Path("sky130hd") / "scrivet_trim" / "base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None


# DETAILED ROUTING
def route_violations(log):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.M)
    if not counts:
        raise ReportError("route log: no DRT-0199 violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("route log: detailed routing did not complete")
    last = counts[-1]
    if not last.isdigit():
        raise ReportError(f"route log: violation count '{last}' is not a count")
    return int(last)


# FINAL REPORT
def section(report, title):
    """Text under '====' / 'finish TITLE' / '----' up to the next such header."""
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=+\n|\Z)", report, re.M | re.S)
    if not match:
        raise ReportError(f"final report: no section '{title}'")
    return match.group(1)


def path_slacks(report, delay):
    """(slack, corner) of each path that report_checks printed, one per path group."""
    text = section(report, f"report_checks -path_delay {delay}")
    paths = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not paths:
        raise ReportError(f"final report: no {delay} paths")
    slacks = []
    for path in paths:
        corner = re.search(r"^Corner: (\S+)$", path, re.M)
        slack = re.search(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)$", path, re.M)
        if not corner or corner.group(1) not in CORNERS:
            raise ReportError(f"final report: a {delay} path has no slow or fast corner")
        if not slack:
            raise ReportError(f"final report: a {delay} path has no slack")
        value = number(slack.group(1), f"{delay} path slack")
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ReportError(f"final report: {delay} slack {value} marked {slack.group(2)}")
        slacks.append((value, corner.group(1)))
    return slacks


def worst_slack(report, delay):
    slacks = path_slacks(report, delay)
    worst = min(slacks)
    if delay == "max":
        summary = re.search(r"^worst slack max (\S+)$", section(report, "report_worst_slack"), re.M)
        if not summary:
            raise ReportError("final report: no worst slack max")
        if abs(number(summary.group(1), "worst slack max") - worst[0]) > 0.006:
            raise ReportError(f"final report: worst slack max {summary.group(1)} differs from the worst path {worst[0]}")
    return worst


def total_power(report):
    """Total power of each corner's report_power table, in W."""
    text = section(report, "report_power")
    totals = {}
    for corner, table in re.findall(r"^Corner: (\S+)\n(.*?)(?=^Corner: |\Z)", text, re.M | re.S):
        row = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", table, re.M)
        if corner not in CORNERS or not row:
            raise ReportError(f"final report: no power total for corner '{corner}'")
        internal, switching, leakage, total = (number(value, "power") for value in row.groups())
        if abs(internal + switching + leakage - total) > 0.02 * total + 1e-8:
            raise ReportError(f"final report: {corner} power terms do not add up to {total}")
        totals[corner] = total
    if set(totals) != set(CORNERS):
        raise ReportError("final report: report_power lacks the slow or the fast corner")
    return totals


def cell_area(log):
    match = re.search(r"^finish report_design_area\n-+\nDesign area (\S+) um\^2 ", log, re.M)
    if not match:
        raise ReportError("report log: no final design area")
    return number(match.group(1), "design area")


# ROUTED NETLIST
def netlist_changes(work, committed):
    """Lines of the committed routed netlist that this run's netlist adds or drops."""
    try:
        built = trim_netlist.generate(work / "results" / STAGE, trim_netlist.kit_path())
    except trim_netlist.NetlistError as error:
        raise ReportError(f"routed netlist: {error}") from None
    try:
        kept = committed.read_text()
    except OSError as error:
        raise ReportError(f"committed routed netlist: {error}") from None
    diff = difflib.unified_diff(kept.splitlines(), built.splitlines(), lineterm="", n=0)
    return sum(1 for line in diff if line[:1] in "+-" and line[:3] not in ("+++", "---"))


def figures(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    try:
        route_log = (logs / "5_2_route.log").read_text()
        report = (reports / "6_finish.rpt").read_text()
        report_log = (logs / "6_report.log").read_text()
    except OSError as error:
        raise ReportError(f"missing flow output: {error}") from None

    setup, setup_corner = worst_slack(report, "max")
    hold, hold_corner = worst_slack(report, "min")
    power = total_power(report)
    # Power is the larger corner total. Both clocks run at their constrained
    # 100 MHz and 10 MHz, and OpenSTA's default activity toggles every other input
    # (cmp, trim_req, rst_n) 0.1 times per 10 ns at duty 0.5, propagated through
    # the registers. No simulated activity is read, so this is an estimate.
    return {
        "route_violations": route_violations(route_log),
        "setup_slack_ns": setup,
        "setup_corner": setup_corner,
        "hold_slack_ns": hold,
        "hold_corner": hold_corner,
        "cell_area_um2": cell_area(report_log),
        "power_uw": max(power.values()) * 1e6,
    }


# FLOW
def run_flow(work):
    if "SIGNOFF_DIR" not in os.environ and work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW_SOURCE / 'config.mk'}",
               f"FLOW_HOME={flow_home}", "NUM_CORES=2"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        raise ReportError("flow failed (exit {}):\n{}".format(result.returncode, "\n".join(tail)))


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    try:
        run_flow(work.resolve())
        result = figures(work.resolve())
        result["netlist_changes"] = netlist_changes(work.resolve(), trim_netlist.OUTPUT)
    except ReportError as error:
        sys.exit(f"trim_flow: {error}")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"cell_area_um2 = {result['cell_area_um2']:.0f}")
    print(f"power_uw = {result['power_uw']:.1f}")
    print(f"netlist_changes = {result['netlist_changes']}")
    print(f"worst setup at {result['setup_corner']}, worst hold at {result['hold_corner']}", file=sys.stderr)


if __name__ == "__main__":
    main()
