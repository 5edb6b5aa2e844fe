"""Model bench's band search: the bands it needs run in one regulated transient a pass."""

import importlib.util
import sys
from pathlib import Path

import pytest

from dllbench import line, modelfit, ngspice, regulator
from dllbench.ngspice import SimulationError

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load():
    sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location("loop_bench", BENCHES / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_line(scale, spread=0.1, unsettled=(), lead_unsettled=()):
    """chained_run on a line whose band ends are tt's guesses times scale."""
    true = {coarse: (short * scale, long * scale) for coarse, (short, long) in line.first_guesses("tt").items()}
    calls = []

    def chained_run(settings, folder, start, name="chain", stage_settings=()):
        calls.append(settings)
        delays = [true[coarse][0] + fine / 63 * (true[coarse][1] - true[coarse][0]) for coarse, fine, _, _ in settings]
        spreads = [6.0 if coarse in unsettled else spread for coarse, *_ in settings]
        for coarse in lead_unsettled:
            spreads[[setting[:2] for setting in settings].index((coarse, 0))] = 6.0
        count = len(settings)
        return {"delays_ps": delays, "spreads_ps": spreads, "vreg_v": [0.6 + 0.001 * k for k in range(count)],
                "supply_a": [0.8e-3] * count, "stop": 12e-9, "cpu_s": 1.0}

    return true, calls, chained_run


@pytest.fixture
def bands(monkeypatch, tmp_path):
    bench = load()

    def make(chained_run):
        monkeypatch.setattr(line, "chained_run", chained_run)
        monkeypatch.setattr(regulator, "operating_point", lambda *args, **kwargs: {"vreg": 0.6})
        return bench.Bands(ngspice.Corner("tt", 0.7, 25.0, folder=tmp_path), tmp_path)
    return make


def search_bands(true):
    wanted = set()
    for frequency in (4.8e9, 4.0e9, 3.2e9):
        found = modelfit.search_band(true, 1e12 / frequency)
        wanted |= {found, found + 1}
    return sorted(wanted)


def test_one_pass_measures_every_search_band_and_its_neighbour(bands):
    true, calls, chained_run = fake_line(1.0)
    found = bands(chained_run)
    found.search()
    assert len(calls) == 1
    assert sorted(found.table) == search_bands(true)
    for coarse, ends in found.table.items():
        assert ends == pytest.approx(true[coarse], abs=1e-9)
    # each band's fine 0 twice, the first absorbing the coarse step, then its fine 63, coarse rising
    codes = [(coarse, fine) for coarse, fine, _, _ in calls[0]]
    assert codes == [(coarse, fine) for coarse in search_bands(true) for fine in (0, 0, 63)]
    # each band's line current and vreg are those of its fine-63 setting, clocked at its own delay
    last = max(found.table)
    index = codes.index((last, 63))
    assert found.runs[last]["vreg_v"] == pytest.approx(0.6 + 0.001 * index)
    assert found.runs[last]["frequency"] == pytest.approx(1e12 / true[last][1])


def test_ends_five_percent_off_their_clocks_run_again(bands):
    true, calls, chained_run = fake_line(1.05)
    found = bands(chained_run)
    found.search()
    assert len(calls) == 2
    for coarse, ends in found.table.items():
        assert ends == pytest.approx(true[coarse], abs=1e-9)
    # the second pass is clocked at the first pass's measured ends
    for coarse, fine, frequency, _ in calls[1][1:]:
        assert 1e12 / frequency == pytest.approx(true[coarse][0 if fine == 0 else 1])


def test_a_band_whose_edges_never_settle_fails(bands):
    true, calls, chained_run = fake_line(1.0, unsettled=(9,))
    found = bands(chained_run)
    with pytest.raises(SimulationError):
        found.search()
    assert len(calls) == 3


def test_a_band_whose_coarse_step_setting_spreads_is_not_run_again(bands):
    true, calls, chained_run = fake_line(1.0, lead_unsettled=(9,))
    found = bands(chained_run)
    found.search()
    assert len(calls) == 1 and 9 in found.table
