"""Logic bench: results, figures and the worst lock time."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic_bench  # noqa: E402

RESULTS = """<?xml version="1.0" ?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="cold_3g2" classname="model_cases" file="model_cases.py" lineno="1" time="1.0" sim_time_ns="1000"/>
    <testcase name="stop_pclk50" classname="model_cases" file="model_cases.py" lineno="2" time="1.0" sim_time_ns="1000">
      <failure message="locked still high"/>
    </testcase>
    <testcase name="dead_line" classname="model_cases" file="model_cases.py" lineno="3" time="1.0" sim_time_ns="1000">
      <error message="IndexError"/>
    </testcase>
  </testsuite>
</testsuites>
"""


def test_case_results_read_pass_failure_and_error(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert logic_bench.case_results(path) == {"cold_3g2": True, "stop_pclk50": False, "dead_line": False}


@pytest.mark.parametrize("text", [RESULTS[:200], "<testsuites></testsuites>", ""])
def test_case_results_refuse_garbled_files(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_results(path)


def test_case_results_refuse_a_missing_file(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_results(tmp_path / "results.xml")


def test_worst_lock_time_in_either_order():
    assert logic_bench.worst_lock_time({3.2: 0.9, 4.0: 0.6, 4.8: 0.5}) == 0.9
    assert logic_bench.worst_lock_time({3.2: 0.5, 4.0: 0.6, 4.8: 0.9}) == 0.9


def test_worst_lock_time_needs_every_cold_start():
    with pytest.raises(ValueError, match="4.0 GHz"):
        logic_bench.worst_lock_time({3.2: 0.5, 4.8: 0.9})


def test_case_figures_by_case(tmp_path):
    path = tmp_path / "figures.jsonl"
    path.write_text('{"case": "cold_3g2", "passed": true, "lock_time_us": 0.6, "ghz": 3.2}\n'
                    '{"case": "dead_line", "passed": true}\n')
    figures = logic_bench.case_figures(path)
    assert figures["cold_3g2"]["lock_time_us"] == 0.6 and set(figures) == {"cold_3g2", "dead_line"}


def test_bench_fails_when_the_simulator_cannot_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "SOURCES", [tmp_path / "nokit_ctrl.sv"])
    assert logic_bench.main(["--build", str(tmp_path / "run"), "cold_3g2"]) == 1
    assert "ERROR" in capsys.readouterr().err


def test_bench_fails_on_a_garbled_parameter_file(tmp_path, capsys):
    params = tmp_path / "params.json"
    params.write_text('{"bands": {}}')
    assert logic_bench.main(["--build", str(tmp_path / "run"), "--params", str(params)]) == 1
    assert "missing" in capsys.readouterr().err
