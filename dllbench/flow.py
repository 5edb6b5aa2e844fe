"""Figures of the controller's OpenROAD flow, read from its own reports."""

import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
TIME_SCALE_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
ROUTE_METRIC = "detailedroute__route__drc_errors"

UNIT_LINE = re.compile(r"\s*(\w+)\s+([0-9.]*)\s*(\w+)\s*")
CORNER_LINE = re.compile(r"corner\s+(\w+)\s*")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)\s*")


class FlowReportError(RuntimeError):
    """A report of the flow is missing, incomplete or garbled."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def corner_slacks(text):
    """Worst setup (max) and hold (min) slack in ns of each corner in the corner report."""
    scale = None
    corner = None
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue

        match = CORNER_LINE.fullmatch(line)
        if match:
            corner = match.group(1)
            if corner in slacks:
                raise FlowReportError(f"line {number}: corner {corner} given twice")
            slacks[corner] = {}
            continue

        match = SLACK_LINE.fullmatch(line)
        if match and corner is not None:
            kind, value = match.groups()
            if kind in slacks[corner]:
                raise FlowReportError(f"line {number}: {kind} slack of {corner} given twice")
            if scale is None:
                raise FlowReportError("the report gives no time unit")
            try:
                slack = float(value)
            except ValueError:
                raise FlowReportError(f"line {number}: slack {value!r} is not a number") from None
            # OpenSTA reports 1e30 where no path is timed
            if not math.isfinite(slack) or abs(slack) >= 1e20:
                raise FlowReportError(f"line {number}: no {kind} path timed at {corner}")
            slacks[corner][kind] = slack * scale
            continue

        match = UNIT_LINE.fullmatch(line)
        if match and corner is None:
            if match.group(1) == "time":
                if match.group(2) not in ("", "1") or match.group(3) not in TIME_SCALE_NS:
                    raise FlowReportError(f"line {number}: time unit {line.strip()!r} not known")
                scale = TIME_SCALE_NS[match.group(3)]
            continue

        raise FlowReportError(f"line {number}: cannot read {line.strip()!r}")

    for corner in CORNERS:
        if corner not in slacks:
            raise FlowReportError(f"no section for corner {corner}")
        for kind in ("max", "min"):
            if kind not in slacks[corner]:
                raise FlowReportError(f"corner {corner} has no {kind} slack")
    return slacks


def route_violations(metrics_text):
    """Violations that the detailed router left, from its metrics file."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowReportError(f"route metrics have no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{ROUTE_METRIC} is {value!r}, not a count")
    return value


def figures(corner_report_text, route_metrics_text):
    slacks = corner_slacks(corner_report_text)
    result = {"route_violations": route_violations(route_metrics_text)}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner]["max"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner]["min"]
    return result


def read_figures(work, design="dll_ctrl", platform="asap7", variant="base"):
    """Figures of one flow run in the work folder given to ORFS as WORK_HOME."""
    work = Path(work)
    corner_report = work / "reports" / platform / design / variant / "6_corner_slack.rpt"
    route_metrics = work / "logs" / platform / design / variant / "5_2_route.json"
    return figures(read_text(corner_report), read_text(route_metrics))
