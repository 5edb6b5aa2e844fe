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
