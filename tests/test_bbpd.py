"""The BBPD bench's measurement: decisions per cycle and the threshold of a sweep."""

import numpy as np
import pytest

from dllbench import bbpd, measure

VDD = 0.7
PERIOD = 1 / 4.8e9


def _decisions(skews, up_ps, down_ps):
    """A detector that votes early below up_ps on the way up and below down_ps on the way down."""
    half = len(skews) // 2
    return np.array([s < (up_ps if k < half else down_ps) for k, s in enumerate(skews)])


def test_threshold_known_with_hysteresis():
    skews = bbpd.sweep() * 1e12
    found, hysteresis = bbpd.threshold(skews, _decisions(skews, 1.6, 1.1))
    # midpoints of the 0.25 ps steps either side: 1.625 up, 1.125 down
    assert found == pytest.approx(1.375)
    assert hysteresis == pytest.approx(0.5)
    # the hysteresis the other way round has the other sign
    assert bbpd.threshold(skews, _decisions(skews, 1.1, 1.6))[1] == pytest.approx(-0.5)


def test_threshold_negative_and_factor_two():
    skews = bbpd.sweep() * 1e12
    assert bbpd.threshold(skews, _decisions(skews, -2.0, -2.0))[0] == pytest.approx(-2.125)
    assert bbpd.threshold(skews, _decisions(skews, 4.0, 4.0))[0] == pytest.approx(3.875)


def test_threshold_fails_on_wrong_or_missing_turns():
    skews = bbpd.sweep() * 1e12
    # late below and early above: a detector of the wrong sign
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(skews, ~_decisions(skews, 1.0, 1.0))
    # never turns within the sweep
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(skews, np.ones(skews.size, dtype=bool))
    # two turns in one half
    flipping = _decisions(skews, 1.0, 1.0)
    flipping[2] = False
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(skews, flipping)
    # a garbled sweep, a sweep that doesn't fall and unequal lengths
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(np.r_[skews[:skews.size // 2], skews[:skews.size // 2]], _decisions(skews, 1.0, 1.0))
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(np.r_[skews[:5], np.nan, skews[6:]], _decisions(skews, 1.0, 1.0))
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(skews[:-1], _decisions(skews, 1.0, 1.0))


def _ramp(t, edges, high):
    """A waveform rising at each time in edges and falling half a period later, 10 ps ramps."""
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / 10e-12 + 0.5, 0, 1) - np.clip((t - edge - PERIOD / 2) / 10e-12 + 0.5, 0, 1)
    return high * v


def _waves(skews_s, decisions, start=0.2e-9):
    t = np.arange(0, start + (len(skews_s) + 1.5) * PERIOD, 0.5e-12)
    starts = [start + k * PERIOD for k in range(len(skews_s))]
    tap0 = [s + 40e-12 for s in starts]
    tap8 = [a + d for a, d in zip(tap0, skews_s)]
    clock = [a + 20e-12 for a in tap0]
    t0p = _ramp(t, tap0, 0.6)
    t8p = _ramp(t, tap8, 0.6)
    early = np.zeros_like(t)
    for c, vote in zip(clock, decisions):
        early[(t >= c + 30e-12) & (t < c + PERIOD - 10e-12)] = VDD * vote
    return t, t0p, 0.6 - t0p, t8p, 0.6 - t8p, _ramp(t, clock, VDD), early, starts


def test_votes_read_skew_and_decision_per_cycle():
    skews = np.array([-3e-12, 2e-12, 5e-12, -1e-12])
    decisions = [True, False, False, True]
    t, t0p, t0n, t8p, t8n, clock, early, starts = _waves(skews, decisions)
    measured, found = bbpd.votes(t, t0p, t0n, t8p, t8n, clock, early, VDD, PERIOD, starts)
    assert measured == pytest.approx(skews, abs=0.05e-12)
    assert list(found) == decisions
    # swapping the taps swaps the sign of every skew
    swapped, _ = bbpd.votes(t, t8p, t8n, t0p, t0n, clock, early, VDD, PERIOD, starts)
    assert swapped == pytest.approx(-skews, abs=0.05e-12)


def test_votes_fail_without_edges():
    skews = np.array([0.0, 1e-12])
    t, t0p, t0n, t8p, t8n, clock, early, starts = _waves(skews, [True, False])
    with pytest.raises(measure.MeasureError):
        bbpd.votes(t, t0p, t0n, np.zeros_like(t), np.full_like(t, 0.6), clock, early, VDD, PERIOD, starts)
    with pytest.raises(measure.MeasureError):
        bbpd.votes(t, t0p, t0n, t8p, t8n, clock, early, VDD, PERIOD, starts + [starts[-1] + 3 * PERIOD])


def test_clock_source_moves_each_rising_edge():
    lines = bbpd.clock_source("x", ("p", "n"), VDD, PERIOD, [0.0, 2e-12])
    points = lines[0].split("pwl(")[1].rstrip(")").split()
    times = [float(v) for v in points[0::2]]
    assert times == sorted(times)
    assert times[5] - times[1] == pytest.approx(PERIOD + 2e-12)
