"""The FLD bench's measurement: the table, the samples per cycle and the window's edges."""

import numpy as np
import pytest

from dllbench import fld, measure

VDD = 0.7
PERIOD = 1 / 4.8e9


def test_decision_follows_the_table():
    assert fld.decision(False, False, False) == fld.SHORT
    assert fld.decision(False, False, True) == fld.WINDOW
    assert fld.decision(True, False, True) == fld.LONG
    assert fld.decision(False, True, False) == fld.LONG


def test_tap_delays_fold_into_one_period():
    assert fld.tap_delays(1.0, 8.0) == pytest.approx([1.0, 2.0, 4.0])
    # D = 2.4 T: tap 4 is 1.2 T after tap 0, folded to 0.2 T
    assert fld.tap_delays(2.4, 10.0) == pytest.approx([3.0, 6.0, 2.0])


def _reads(dts, edge_up, edge_down, below, above):
    half = len(dts) // 2
    return [below if dt < (edge_up if k < half else edge_down) else above for k, dt in enumerate(dts)]


def test_edge_known_both_ways():
    dts = fld.sweep(0.70, 0.90, 0.01)
    found, hysteresis = fld.edge(dts, _reads(dts, 0.803, 0.797, fld.SHORT, fld.WINDOW), fld.SHORT, fld.WINDOW)
    assert found == pytest.approx(0.80)
    assert hysteresis == pytest.approx(0.01)
    dts = fld.sweep(1.23, 1.43, 0.01)
    found, _ = fld.edge(dts, _reads(dts, 4 / 3, 4 / 3, fld.WINDOW, fld.LONG), fld.WINDOW, fld.LONG)
    assert found == pytest.approx(1.335)


def test_edge_fails_on_wrong_turns_and_garbled_input():
    dts = fld.sweep(0.70, 0.90, 0.01)
    # the turn the wrong way round
    with pytest.raises(measure.MeasureError):
        fld.edge(dts, _reads(dts, 0.8, 0.8, fld.WINDOW, fld.SHORT), fld.SHORT, fld.WINDOW)
    # a third decision inside the sweep
    reads = _reads(dts, 0.8, 0.8, fld.SHORT, fld.WINDOW)
    reads[3] = fld.LONG
    with pytest.raises(measure.MeasureError):
        fld.edge(dts, reads, fld.SHORT, fld.WINDOW)
    # no turn, a NaN and unequal lengths
    with pytest.raises(measure.MeasureError):
        fld.edge(dts, [fld.SHORT] * dts.size, fld.SHORT, fld.WINDOW)
    with pytest.raises(measure.MeasureError):
        fld.edge(np.r_[dts[:4], np.nan, dts[5:]], reads, fld.SHORT, fld.WINDOW)
    with pytest.raises(measure.MeasureError):
        fld.edge(dts[:-1], reads, fld.SHORT, fld.WINDOW)


def _square(t, rises, high):
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / 10e-12 + 0.5, 0, 1) - np.clip((t - r - PERIOD / 2) / 10e-12 + 0.5, 0, 1)
    return high * v


def test_samples_and_measured_dts():
    starts = [0.2e-9 + k * PERIOD for k in range(3)]
    t = np.arange(0, 0.2e-9 + 4.5 * PERIOD, 0.5e-12)
    refc = _square(t, [s + 20e-12 for s in starts], VDD)
    q = [np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)]
    # cycle 1 reads q5 high, cycle 2 reads q2 high
    q[2][(t > starts[1] + 40e-12) & (t < starts[2])] = VDD
    q[0][(t > starts[2] + 40e-12)] = VDD
    assert fld.samples(t, refc, q, VDD, PERIOD, starts) == [(False, False, False), (False, False, True),
                                                           (True, False, False)]
    tap0 = [s + 40e-12 for s in starts]
    dts = [0.8, 1.0, 1.3]
    tap4 = [a + dt / 2 * PERIOD for a, dt in zip(tap0, dts)]
    t0p, t4p = _square(t, tap0, 0.6), _square(t, tap4, 0.6)
    found = fld.measured_dts(t, t0p, 0.6 - t0p, t4p, 0.6 - t4p, PERIOD, starts)
    assert found == pytest.approx(dts, abs=0.002)
    # taps swapped: tap 4 is not where tap 0 must be, so the cycle fails
    with pytest.raises(measure.MeasureError):
        fld.measured_dts(t, t4p, 0.6 - t4p, t0p, 0.6 - t0p, PERIOD, starts)


def test_samples_fail_without_refc():
    starts = [0.2e-9]
    t = np.arange(0, 0.2e-9 + 2 * PERIOD, 0.5e-12)
    q = [np.zeros_like(t)] * 3
    with pytest.raises(measure.MeasureError):
        fld.samples(t, np.zeros_like(t), q, VDD, PERIOD, starts)
