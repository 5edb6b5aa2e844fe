"""The FLD bench's measurement: the table, the samples per cycle, the window's edges and the code choice."""

import numpy as np
import pytest

from dllbench import fld, measure

VDD = 0.7
PERIOD = 1 / 4.8e9
STEP = 0.25e-12


def test_decision_follows_the_table():
    assert fld.decision(False, False, False) == fld.SHORT
    assert fld.decision(False, False, True) == fld.WINDOW
    assert fld.decision(True, False, True) == fld.LONG
    assert fld.decision(False, True, False) == fld.LONG


def test_tap_delays_fold_into_one_period():
    assert fld.tap_delays(1.0, 8.0) == pytest.approx([2.0, 3.0, 5.0])
    # D = 2.4 T: tap 5 is 1.5 T after tap 0, folded to 0.5 T, and tap 3 0.9 T
    assert fld.tap_delays(2.4, 10.0) == pytest.approx([6.0, 9.0, 5.0])


def _reads(dts, edge_up, edge_down, below, above):
    half = len(dts) // 2
    return [below if dt < (edge_up if k < half else edge_down) else above for k, dt in enumerate(dts)]


def test_sweep_rises_and_falls_through_its_points():
    assert fld.sweep([0.7, 0.8, 1.0]) == pytest.approx([0.7, 0.8, 1.0, 1.0, 0.8, 0.7])
    for garbled in ([0.8, 0.7], [0.7, 0.7], [0.7, float("nan")], [0.7]):
        with pytest.raises(measure.MeasureError):
            fld.sweep(garbled)


def test_edge_known_both_ways():
    dts = fld.sweep(np.arange(0.70, 0.905, 0.01))
    up, down = fld.edge(dts, _reads(dts, 0.803, 0.797, fld.SHORT, fld.WINDOW), fld.SHORT, fld.WINDOW)
    assert (up, down) == pytest.approx((0.805, 0.795))
    up, down = fld.edge(dts, _reads(dts, 0.797, 0.813, fld.SHORT, fld.WINDOW), fld.SHORT, fld.WINDOW)
    assert (up, down) == pytest.approx((0.795, 0.815))
    dts = fld.sweep(np.arange(1.23, 1.435, 0.01))
    up, down = fld.edge(dts, _reads(dts, 4 / 3, 4 / 3, fld.WINDOW, fld.LONG), fld.WINDOW, fld.LONG)
    assert (up, down) == pytest.approx((1.335, 1.335))


def test_edge_fails_on_wrong_turns_and_garbled_input():
    dts = fld.sweep(np.arange(0.70, 0.905, 0.01))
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


def _clocks(cycles, clock_at, tap0_at):
    starts = [0.2e-9 + k * PERIOD for k in range(cycles)]
    t = np.arange(0, 0.2e-9 + (cycles + 2) * PERIOD, STEP)
    clock = _square(t, [0.2e-9 + k * PERIOD + clock_at for k in range(cycles + 1)], VDD)
    tap0 = _square(t, [s + tap0_at for s in starts], 0.6)
    return t, starts, clock, tap0


def test_samples_come_from_the_next_clock_edge():
    t, starts, clock, tap0p = _clocks(3, 54e-12, 42e-12)
    edges = fld.tap_rises(t, tap0p, 0.6 - tap0p, PERIOD, starts)
    assert edges == pytest.approx([s + 42e-12 for s in starts], abs=0.1e-12)

    # Each flip-flop output changes just after a clock edge: q5 high after the clock edges of
    # cycles 1 and 3, q2 after that of cycle 2, so cycle k reads what the edge of cycle k + 1 took.
    q = [np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)]
    q[2][(t > starts[1] + 70e-12) & (t < starts[2] + 70e-12)] = VDD
    q[2][t > 0.2e-9 + 3 * PERIOD + 70e-12] = VDD
    q[0][(t > starts[2] + 70e-12) & (t < 0.2e-9 + 3 * PERIOD + 70e-12)] = VDD
    assert fld.samples(t, clock, q, VDD, PERIOD, edges) == [(False, False, True), (True, False, False),
                                                           (False, False, True)]


def test_samples_fail_without_a_later_clock_edge():
    t, starts, clock, tap0p = _clocks(2, 54e-12, 42e-12)
    edges = fld.tap_rises(t, tap0p, 0.6 - tap0p, PERIOD, starts)
    q = [np.zeros_like(t)] * 3
    with pytest.raises(measure.MeasureError):
        fld.samples(t, np.zeros_like(t), q, VDD, PERIOD, edges)
    # the run ends before the last sample is read
    end = t < edges[-1] + PERIOD
    with pytest.raises(measure.MeasureError):
        fld.samples(t[end], clock[end], [wave[end] for wave in q], VDD, PERIOD, edges)


def test_measured_dts_and_swapped_taps():
    t, starts, _, t0p = _clocks(3, 54e-12, 40e-12)
    tap0 = [s + 40e-12 for s in starts]
    dts = [0.8, 1.0, 1.3]
    t5p = _square(t, [a + 5 * dt / 8 * PERIOD for a, dt in zip(tap0, dts)], 0.6)
    edges = fld.tap_rises(t, t0p, 0.6 - t0p, PERIOD, starts)
    assert fld.measured_dts(t, t5p, 0.6 - t5p, 5, PERIOD, edges) == pytest.approx(dts, abs=0.002)
    # tap 5's complement rises half a period off, which must not pass for tap 5
    try:
        swapped = fld.measured_dts(t, 0.6 - t5p, t5p, 5, PERIOD, edges)
    except measure.MeasureError:
        swapped = None
    assert swapped is None or swapped != pytest.approx(dts, abs=0.05)
    # tap 2 lies D/4 after tap 0; read as tap 5 it would give 0.4 of the D/T
    t2p = _square(t, [a + dt / 4 * PERIOD for a, dt in zip(tap0, dts)], 0.6)
    assert fld.measured_dts(t, t2p, 0.6 - t2p, 2, PERIOD, edges) == pytest.approx(dts, abs=0.004)
    assert fld.measured_dts(t, t2p, 0.6 - t2p, 5, PERIOD, edges) == pytest.approx([0.4 * dt for dt in dts], abs=0.004)
    with pytest.raises(measure.MeasureError):
        fld.measured_dts(t, t2p, 0.6 - t2p, 4, PERIOD, edges)
    # tap 5 given as tap 0: no tap 0 edge within half a period of a late cycle's start
    with pytest.raises(measure.MeasureError):
        fld.tap_rises(t, t5p, 0.6 - t5p, PERIOD, starts[1:])


def test_clock_and_stage_delay_known():
    t, starts, clock, t0p = _clocks(3, 54e-12, 42e-12)
    edges = fld.tap_rises(t, t0p, 0.6 - t0p, PERIOD, starts)
    assert fld.clock_delays(t, clock, VDD, PERIOD, edges) == pytest.approx([12e-12] * 3, abs=0.1e-12)
    n0p = _square(t, [s + 42e-12 + 26e-12 for s in starts], 0.6)
    assert fld.stage_delays(t, n0p, 0.6 - n0p, PERIOD, edges) == pytest.approx([26e-12] * 3, abs=0.1e-12)
    # a clock ahead of tap 0 is not taken for a late one
    early = _square(t, [0.2e-9 + k * PERIOD + 30e-12 for k in range(4)], VDD)
    with pytest.raises(measure.MeasureError):
        fld.clock_delays(t, early, VDD, PERIOD, edges)
    with pytest.raises(measure.MeasureError):
        fld.clock_delays(t, np.zeros_like(t), VDD, PERIOD, edges)
    with pytest.raises(measure.MeasureError):
        fld.stage_delays(t, np.zeros_like(t), np.zeros_like(t), PERIOD, edges)


def test_aperture_known():
    # tap 3 falls exactly at tap 0's next rise at D/T = 4/3, tap 5 at 0.8
    assert fld.aperture(4 / 3, 3, PERIOD) == pytest.approx(0.0, abs=1e-18)
    assert fld.aperture(0.8, 5, PERIOD) == pytest.approx(0.0, abs=1e-18)
    # a turn 0.05 high on tap 3 is 3/8 of 0.05 of a period late, and on tap 5 5/8 of it
    assert fld.aperture(4 / 3 + 0.05, 3, PERIOD) == pytest.approx(0.01875 * PERIOD)
    assert fld.aperture(0.75, 5, PERIOD) == pytest.approx(-0.03125 * PERIOD)


def test_nearest_code_scales_with_the_tail_current():
    tails = {code: 250e-6 + 18e-6 * code for code in range(32)}
    # 214 ps at code 8 (394 uA): 300 ps needs 281 uA, nearest code 2 (286 uA)
    assert fld.nearest_code(300e-12, tails, {8: 214e-12}) == 2
    assert fld.nearest_code(150e-12, tails, {8: 214e-12}) == 17
    # the same from a dictionary in the other order
    assert fld.nearest_code(300e-12, dict(reversed(list(tails.items()))), {8: 214e-12}) == 2
    # past the ends the rail is nearest
    assert fld.nearest_code(600e-12, tails, {8: 214e-12}) == 0
    assert fld.nearest_code(50e-12, tails, {8: 214e-12}) == 31


def test_nearest_code_fits_two_measured_codes():
    tails = {code: 250e-6 + 18e-6 * code for code in range(32)}
    # delay = 100 ps + 40 ps mA / current: 260 ps at code 0, 201.5 ps at code 8
    truth = {code: 100e-12 + 40e-15 / current for code, current in tails.items()}
    found = fld.nearest_code(230e-12, tails, {0: truth[0], 8: truth[8]})
    assert found == min(tails, key=lambda code: abs(truth[code] - 230e-12)) == 3
    # in the other order, and scaling from code 8 alone misses by two codes
    assert fld.nearest_code(230e-12, tails, {8: truth[8], 0: truth[0]}) == 3
    assert fld.nearest_code(230e-12, tails, {8: truth[8]}) == 5


def test_nearest_code_fails_on_garbled_input():
    tails = {code: 250e-6 + 18e-6 * code for code in range(32)}
    with pytest.raises(measure.MeasureError):
        fld.nearest_code(300e-12, tails | {5: tails[4]}, {8: 214e-12})
    with pytest.raises(measure.MeasureError):
        fld.nearest_code(300e-12, tails | {3: -1e-6}, {8: 214e-12})
    with pytest.raises(measure.MeasureError):
        fld.nearest_code(300e-12, {code: tails[code] for code in range(8)}, {8: 214e-12})
    with pytest.raises(measure.MeasureError):
        fld.nearest_code(float("nan"), tails, {8: 214e-12})
    with pytest.raises(measure.MeasureError):
        fld.nearest_code(300e-12, tails, {8: 0.0})
    with pytest.raises(measure.MeasureError):
        fld.nearest_code(300e-12, tails, {})
    with pytest.raises(measure.MeasureError):
        fld.nearest_code(300e-12, {}, {8: 214e-12})


def test_window_faults():
    assert fld.window_faults("tt", (0.8, 0.82), (4 / 3, 1.30)) == []
    assert fld.window_faults("tt", (0.71, 0.89), (1.24, 1.43)) == []
    # the worse turn counts, whichever sweep gives it
    assert len(fld.window_faults("tt", (0.85, 0.91), (4 / 3, 4 / 3))) == 1
    assert len(fld.window_faults("tt", (0.91, 0.85), (4 / 3, 4 / 3))) == 1
    assert len(fld.window_faults("tt", (0.8, 0.8), (1.3, 1.44))) == 1
    assert len(fld.window_faults("tt", (0.8, 0.8), (1.44, 1.3))) == 1
    assert len(fld.window_faults("tt", (0.69, 0.8), (1.22, 1.3))) == 2
    # the first cut's upper edge at 1.5 misses, though it lay inside the BBPD's range
    assert len(fld.window_faults("tt", (0.8, 0.8), (1.5, 1.5))) == 1
    # edges swapped
    assert len(fld.window_faults("tt", (4 / 3, 4 / 3), (0.8, 0.8))) == 2
    # a missing or garbled turn
    assert fld.window_faults("tt", (float("nan"), 0.8), (1.3, 1.3))
    assert fld.window_faults("tt", (0.8,), (1.3, 1.3))
