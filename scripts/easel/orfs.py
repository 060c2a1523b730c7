"""Figures of the stock OpenROAD flow, read from its logs and reports."""

import json
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CHECKS = ("setup", "hold")

# The corner report gives slack to four decimals.
AGREEMENT_NS = 1e-4


class FlowReportError(Exception):
    """A report of the flow that is missing, incomplete or can't be read."""


def route_violations(route_log, drc_report):
    """Violations left after detailed routing: the router's last count, which its DRC report must list."""
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise FlowReportError("the detailed routing log does not say that routing completed")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", route_log, re.M)
    if not counts:
        raise FlowReportError("the detailed routing log gives no number of violations")
    final = int(counts[-1])

    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if final == 0 and drc_report.strip():
        raise FlowReportError("the router counted 0 violations, but its DRC report is not empty")
    if listed != final:
        raise FlowReportError(f"the router counted {final} violations, but its DRC report lists {listed}")
    return final


def corner_slacks(text, corners):
    """{(corner, check): worst slack in ns} from the corner report that flow/corner_slack.tcl writes."""
    units = re.search(r"^time unit (\S+)\s*$", text, re.M)
    if not units:
        raise FlowReportError("the corner slack report gives no unit of time")
    if units[1] != "ns":
        raise FlowReportError(f"the corner slack report is in {units[1]}, not ns")

    sections, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or re.fullmatch(r"-+", stripped) or re.fullmatch(r"Group\s+Slack", stripped):
            continue
        if stripped.startswith("time unit "):
            continue
        if header := re.fullmatch(r"corner (\S+) (setup|hold)", stripped):
            current = (header[1], header[2])
            if current in sections:
                raise FlowReportError(f"the corner slack report has two {current[1]} sections for {current[0]}")
            sections[current] = []
            continue
        row = re.fullmatch(rf"(\S+)\s+({NUMBER})", stripped)
        if row and current:
            sections[current].append(float(row[2]))
            continue
        raise FlowReportError(f"line {number} of the corner slack report can't be read: {stripped!r}")

    slacks = {}
    for corner in corners:
        for check in CHECKS:
            groups = sections.get((corner, check))
            if not groups:
                raise FlowReportError(f"the corner slack report has no {check} slack at the {corner} corner")
            slacks[(corner, check)] = min(groups)
    return slacks


def metrics_worst_slack(text):
    """(setup, hold): the worst slack over all corners in the metrics of the flow's final report."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"the final report's metrics can't be read: {error}") from None
    worst = []
    for check in CHECKS:
        name = f"finish__timing__{check}__ws"
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise FlowReportError(f"the final report's metrics give no number for {name}")
        worst.append(float(value))
    return tuple(worst)


def check_agreement(slacks, worst_setup, worst_hold):
    """The worst corner of the corner report must give the flow's own worst slack."""
    for check, worst in (("setup", worst_setup), ("hold", worst_hold)):
        corner_worst = min(slack for (_, kind), slack in slacks.items() if kind == check)
        if abs(corner_worst - worst) > AGREEMENT_NS:
            raise FlowReportError(f"the worst {check} slack of the corners, {corner_worst:.4f} ns, disagrees with "
                                  f"the flow's own {worst:.4f} ns")
