import json
import subprocess
import sys
from pathlib import Path

import pytest

from dllbench import flow

CASES = Path(__file__).parent / "cases"
REPORT = (CASES / "flow_corner_slack.rpt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()
ROOT = Path(__file__).resolve().parent.parent


def test_known_report_gives_known_figures():
    figures = flow.figures(REPORT, ROUTE)
    assert figures == pytest.approx({
        "route_violations": 0,
        "setup_slack_slow_ns": 0.78620, "hold_slack_slow_ns": 0.04625,
        "setup_slack_fast_ns": 1.14692, "hold_slack_fast_ns": 0.01992,
    })


def test_corners_in_either_order():
    head, slow, fast = REPORT.split("corner ")
    swapped = flow.corner_slacks(head + "corner " + fast + "corner " + slow)
    assert swapped == flow.corner_slacks(REPORT)


def test_setup_and_hold_read_by_their_own_word():
    swapped = REPORT.replace("max 786.20", "TMP").replace("min 46.25", "max 46.25").replace("TMP", "min 786.20")
    slow = flow.corner_slacks(swapped)["slow"]
    assert slow["max"] == pytest.approx(0.04625)
    assert slow["min"] == pytest.approx(0.78620)


def test_negative_slack_keeps_its_sign():
    slacks = flow.corner_slacks(REPORT.replace("min 19.92", "min -12.50"))
    assert slacks["fast"]["min"] == pytest.approx(-0.0125)


def test_nanosecond_unit_scales():
    slacks = flow.corner_slacks(REPORT.replace("time 1ps", "time 1ns"))
    assert slacks["slow"]["max"] == pytest.approx(786.20)


@pytest.mark.parametrize("text, message", [
    ("", "no section for corner slow"),
    (REPORT.replace(" time 1ps\n", ""), "no time unit"),
    (REPORT.replace("corner fast\n", ""), "given twice"),
    (REPORT.split("corner fast")[0], "no section for corner fast"),
    (REPORT.replace("worst slack min 19.92\n", ""), "fast has no min"),
    (REPORT.replace("corner slow", "corner slow\ncorner slow"), "given twice"),
    (REPORT.replace("max 786.20", "max 786.2O"), "not a number"),
    (REPORT.replace("max 786.20", "max 1000000000000000019884624838656.00"), "no max path"),
    (REPORT.replace("worst slack min 46.25", "worst slack min 46.25 (VIOLATED)"), "cannot read"),
    (REPORT.replace("time 1ps", "time 1s"), "time unit"),
    (REPORT.split("worst slack max 1146")[0], "fast has no max"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(flow.FlowReportError, match=message):
        flow.corner_slacks(text)


@pytest.mark.parametrize("text", [
    "", "{", "[]", json.dumps({"detailedroute__route__drc_errors__iter:1": 3}),
    json.dumps({flow.ROUTE_METRIC: "0"}), json.dumps({flow.ROUTE_METRIC: -1}),
    json.dumps({flow.ROUTE_METRIC: 2.5}),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(text)


def test_route_violations_counted():
    assert flow.route_violations(json.dumps({flow.ROUTE_METRIC: 7})) == 7


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowReportError, match="cannot read"):
        flow.read_figures(tmp_path)


def test_bench_reads_a_finished_run(tmp_path):
    (tmp_path / "reports/asap7/dll_ctrl/base").mkdir(parents=True)
    (tmp_path / "logs/asap7/dll_ctrl/base").mkdir(parents=True)
    (tmp_path / "reports/asap7/dll_ctrl/base/6_corner_slack.rpt").write_text(REPORT)
    (tmp_path / "logs/asap7/dll_ctrl/base/5_2_route.json").write_text(ROUTE)
    run = subprocess.run([sys.executable, "benches/flow.py", "--reuse", "--work", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert "hold_slack_fast_ns = 0.01992\n" in run.stdout
    assert "route_violations = 0\n" in run.stdout

    (tmp_path / "logs/asap7/dll_ctrl/base/5_2_route.json").unlink()
    run = subprocess.run([sys.executable, "benches/flow.py", "--reuse", "--work", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "slack" not in run.stdout
