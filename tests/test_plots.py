"""The tuning-curve plot joins only codes that a run measured."""

import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots" / "make_plots.py"


def load():
    spec = importlib.util.spec_from_file_location("make_plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rows(*entries):
    return [{"coarse": str(code), "fine0_ps": str(short), "fine63_ps": str(long)} for code, short, long in entries]


def test_measured_runs_split_at_gaps_and_keep_the_last_of_a_code():
    plots = load()
    ends, runs = plots.measured_runs(rows((1, 310.0, 360.0), (0, 344.0, 404.0), (2, 288.0, 339.0), (31, 137.0, 158.0),
                                         (1, 315.0, 370.0)))
    assert runs == [[0, 1, 2], [31]]
    assert ends[1] == (315.0, 370.0)
    assert plots.measured_runs(rows((5, 1.0, 2.0), (7, 1.0, 2.0)))[1] == [[5], [7]]
    assert plots.measured_runs([]) == ({}, [])
