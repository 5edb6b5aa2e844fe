"""Model bench's band search: the bands it needs run in one regulated transient a pass."""

import importlib.util
import sys
from pathlib import Path

import pytest

from dllbench import line, measure, modelfit, ngspice, regulator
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
def fake_runs(monkeypatch, tmp_path):
    """The script and a typical corner, with chained_run replaced and an operating point that costs nothing."""
    bench = load()

    def patch(chained_run):
        monkeypatch.setattr(line, "chained_run", chained_run)
        monkeypatch.setattr(regulator, "operating_point", lambda *args, **kwargs: {"vreg": 0.6})
        return bench, ngspice.Corner("tt", 0.7, 25.0, folder=tmp_path)
    return patch


@pytest.fixture
def bands(fake_runs, tmp_path):
    def make(chained_run):
        bench, corner = fake_runs(chained_run)
        return bench.Bands(corner, tmp_path)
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


# the band run that gives both parts of the script their bit weights

def fake_band(weights, d0=200.0, spread=0.1, drift=0.0):
    """chained_run on one band whose delay is d0 plus the weights of the bits set, the first
    setting drift ps off (vreg still settling)."""
    calls = []

    def chained_run(settings, folder, start, name="chain", stage_settings=()):
        calls.append(settings)
        delays = [d0 + sum(w for bit, w in enumerate(weights) if fine >> bit & 1) for _, fine, _, _ in settings]
        count = len(settings)
        delays[0] += drift
        return {"delays_ps": delays, "spreads_ps": [spread] * count, "vreg_v": [0.6 + 0.001 * k for k in range(count)],
                "supply_a": [0.8e-3 + 1e-6 * k for k in range(count)], "stop": 8e-9, "cpu_s": 1.0}
    return calls, chained_run


@pytest.fixture
def band_run(fake_runs, tmp_path):
    def make(chained_run):
        bench, corner = fake_runs(chained_run)
        return lambda ends: bench.band_run(corner, 9, ends, 0.8e-3, tmp_path / "band")
    return make


def test_band_run_gives_the_bank_weights_and_ends(band_run):
    weights = [0.45, 0.95, 1.9, 3.7, 7.6, 16.4]
    calls, chained_run = fake_band(weights, drift=2.0)
    found = band_run(chained_run)((200.0, 231.0))
    assert found["weights_ps"] == pytest.approx(weights)
    assert found["fine0_ps"] == pytest.approx(200.0)
    assert found["fine63_ps"] == pytest.approx(200.0 + sum(weights))
    # fine 0 to wait, fine 63, the single bits falling, fine 0 again; each clocked at its place between the ends
    assert [fine for _, fine, _, _ in calls[0]] == [0, 63, 32, 16, 8, 4, 2, 1, 0]
    for _, fine, frequency, _ in calls[0]:
        assert 1e12 / frequency == pytest.approx(200.0 + fine / 63 * 31.0)
    # vreg and the current are the means over the last four settings
    assert found["vreg_v"] == pytest.approx(0.6 + 0.001 * 6.5)
    assert found["supply_a"] == pytest.approx(0.8e-3 + 1e-6 * 6.5)


def test_band_run_with_spread_edges_fails(band_run):
    calls, chained_run = fake_band([0.5, 1, 2, 4, 8, 16], spread=6.0)
    with pytest.raises(SimulationError, match="spread"):
        band_run(chained_run)((200.0, 231.0))


def test_band_run_with_a_bit_that_shortens_the_line_fails(band_run):
    calls, chained_run = fake_band([0.5, -1, 2, 4, 8, 16])
    with pytest.raises(measure.MeasureError, match="bit 1"):
        band_run(chained_run)((200.0, 231.0))
