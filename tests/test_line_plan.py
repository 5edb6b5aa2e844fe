import pytest

from dllbench import line
from dllbench.ngspice import SimulationError

LO, HI = 208.3, 312.5


def bands(pairs):
    return {coarse: pair for coarse, pair in enumerate(pairs)}


# a line like tt: band 0 too slow, bands 1 to 10 in lock, band 11 too fast
TT = bands([(336.0, 392.5), (303.6, 360.5), (280.2, 329.3), (259.8, 305.2), (242.7, 284.5), (228.3, 267.1),
            (216.0, 252.2), (205.2, 239.5), (195.9, 228.4), (187.8, 218.8), (180.8, 210.3), (174.5, 203.0)]
           + [(170.0 - 1.5 * k, 198.0 - 1.6 * k) for k in range(20)])


def test_runs_every_band_up_to_the_first_past_the_lock_range_and_the_last():
    runs, lock, missing = line.lock_plan(TT, LO, HI)
    assert lock == list(range(1, 11))
    assert runs == list(range(0, 12)) + [31]
    assert missing == []


def test_band_zero_in_lock():
    ends = dict(TT)
    ends[0] = (289.9, 361.0)
    assert line.lock_plan(ends, LO, HI)[1][0] == 0


def test_a_missing_band_is_named():
    ends = {coarse: pair for coarse, pair in TT.items() if coarse != 6}
    runs, lock, missing = line.lock_plan(ends, LO, HI)
    assert missing == [6]
    assert 6 in runs and 31 in runs


def test_missing_last_band_is_named():
    ends = {coarse: pair for coarse, pair in TT.items() if coarse != 31}
    assert line.lock_plan(ends, LO, HI)[2] == [31]


@pytest.mark.parametrize("ends", [
    bands([(400.0, 450.0)] * 32),
    {0: (392.5, 336.0), **{coarse: TT[coarse] for coarse in range(1, 32)}},
    {**TT, 5: (330.0, 340.0)},
    {**TT, 40: (100.0, 120.0)},
])
def test_no_lock_band_reversed_ends_a_gap_or_a_stray_code_fail(ends):
    with pytest.raises(SimulationError):
        line.lock_plan(ends, LO, HI)


def test_schedule_takes_one_longest_delay_a_setting():
    periods = [300e-12, 300e-12]
    one, stop_one = line.schedule(periods, 400e-12)
    each, stop_each = line.schedule(periods, [400e-12, 500e-12])
    assert one == each
    assert stop_each - stop_one == pytest.approx(100e-12)
    with pytest.raises(SimulationError):
        line.schedule(periods, [400e-12])
