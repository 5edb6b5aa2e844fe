"""The logic bench under pytest: every cocotb case around the model, one result each."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
for path in (ROOT / "benches", Path(__file__).resolve().parent):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import logic_bench  # noqa: E402
from model_cases import CASE_NAMES  # noqa: E402

# Cases that the RTL in this commit fails, by name with the reason; each still runs and the bench counts it.
LISTED_MISSES = {}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return logic_bench.run(tmp_path_factory.mktemp("model_loop"))


def test_every_case_ran(bench):
    assert sorted(bench.passed) == sorted(CASE_NAMES)


def test_cold_starts_give_a_lock_time(bench):
    times = {record["ghz"]: record["lock_time_us"] for record in bench.figures.values() if "lock_time_us" in record}
    assert 0 < logic_bench.worst_lock_time(times) <= 2.0


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=LISTED_MISSES[name])) if name in LISTED_MISSES else name
    for name in CASE_NAMES
])
def test_case(bench, name):
    assert bench.passed[name], f"{name} failed; its log is in the cocotb output above"
