import pytest

from dllbench import line
from dllbench.ngspice import SimulationError

LO, HI = 208.3, 312.5


def table_of(count=32, longest=420.0, ratio=0.955, fine_span=0.2):
    """Bands falling geometrically with the coarse code, fine 63 a fixed fraction above fine 0."""
    return {code: (longest * ratio ** code, longest * ratio ** code * (1 + fine_span)) for code in range(count)}


def counted(table):
    calls = []

    def evaluate(coarse):
        calls.append(coarse)
        return table[coarse]

    return evaluate, calls


def test_finds_exactly_the_meeting_bands():
    table = table_of()
    expected = [code for code, (short, long) in table.items() if short <= HI and long >= LO]
    evaluate, calls = counted(table)
    found, lock = line.lock_bands(evaluate, LO, HI)
    assert lock == expected
    assert set(lock) <= set(found)
    assert {0, 31} <= set(found)
    assert len(calls) == len(set(calls))
    assert len(calls) < 32


def test_every_band_meets():
    table = {code: (200.0 - code, 320.0 - code) for code in range(32)}
    evaluate, _ = counted(table)
    _, lock = line.lock_bands(evaluate, LO, HI)
    assert lock == list(range(32))


def test_shortest_band_too_long_fails():
    table = {code: (400.0 - code, 480.0 - code) for code in range(32)}
    evaluate, _ = counted(table)
    with pytest.raises(SimulationError, match="shortest"):
        line.lock_bands(evaluate, LO, HI)


def test_longest_band_too_short_fails():
    table = {code: (150.0 - code, 180.0 - code) for code in range(32)}
    evaluate, _ = counted(table)
    with pytest.raises(SimulationError, match="longest"):
        line.lock_bands(evaluate, LO, HI)


def test_swapped_band_ends_fail():
    table = table_of()
    table[31] = (table[31][1], table[31][0])
    evaluate, _ = counted(table)
    with pytest.raises(SimulationError, match="not longer"):
        line.lock_bands(evaluate, LO, HI)


def fake_passes(monkeypatch, delays_of_pass, spread=1.0):
    """line_delays replaced: pass k measures delays_of_pass[k]; records each pass's clocks."""
    clocks = []

    def line_delays(codes, frequencies, folder, **options):
        k = len(clocks)
        clocks.append(list(frequencies))
        return {"delays_ps": list(delays_of_pass[k]), "spreads_ps": [spread, spread],
                "runs": {codes[0][0]: {"supply_a": 1e-3 * (k + 1), "vreg_v": 0.6}},
                "bias": {codes[0][0]: {"tail_a": 5e-4}}}

    monkeypatch.setattr(line, "line_delays", line_delays)
    return clocks


def test_band_ends_runs_again_at_the_measured_delays(tmp_path, monkeypatch):
    clocks = fake_passes(monkeypatch, [(200.0, 260.0), (201.0, 259.0)])
    currents = []
    measured, run, frequency = line.band_ends(8, (150.0, 330.0), 0.5e-3, tmp_path,
                                              lambda coarse, current, folder: currents.append(current) or {})
    assert measured == (201.0, 259.0)
    # the second pass clocks each end at the first pass's delay and starts from its current
    assert clocks[1] == pytest.approx([1e12 / 200.0, 1e12 / 260.0])
    assert currents == pytest.approx([0.5e-3, 1e-3])
    assert frequency == pytest.approx(1e12 / 260.0) and run["tail_a"] == 5e-4


def test_band_ends_fails_when_the_band_never_settles(tmp_path, monkeypatch):
    fake_passes(monkeypatch, [(200.0, 260.0), (220.0, 280.0), (240.0, 300.0)])
    with pytest.raises(SimulationError):
        line.band_ends(8, (150.0, 330.0), 0.5e-3, tmp_path, lambda *args: {})
    # delays on their clocks but with edges spread too far also fail
    fake_passes(monkeypatch, [(200.0, 260.0)] * 3, spread=line.SPREAD_LIMIT_PS + 1)
    with pytest.raises(SimulationError):
        line.band_ends(8, (200.0, 260.0), 0.5e-3, tmp_path, lambda *args: {})
