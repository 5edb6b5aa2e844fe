import numpy as np
import pytest

from dllbench import measure
from dllbench.measure import MeasureError

PS = 1e-12
NS = 1e-9


# crossings

def sine(delay=0.0, frequency=1e9, cycles=3, step=1 * PS):
    t = np.arange(0.0, cycles / frequency + step / 2, step)
    return t, np.sin(2 * np.pi * frequency * (t - delay))


def test_crossings_sine_known_times():
    t, v = sine()
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    assert rises == pytest.approx((np.arange(3) + 1 / 12) * NS, abs=0.01 * PS)
    assert falls == pytest.approx((np.arange(3) + 5 / 12) * NS, abs=0.01 * PS)


def test_crossings_ramp_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    v = np.array([0.0, 0.2, 1.0, 0.0])
    assert measure.crossings(t, v, 0.6, "rise") == pytest.approx([1.5 * NS])
    assert measure.crossings(t, v, 0.6, "fall") == pytest.approx([2.4 * NS])
    assert measure.crossings(t, v, 1.5, "rise").size == 0


def test_crossings_touch_gives_one_of_each():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert list(measure.crossings(t, v, 1.0, "rise")) == [1.0]
    assert list(measure.crossings(t, v, 1.0, "fall")) == [1.0]


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1, 2], "up"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1], ["a", "b"], "rise"),
    ([0, 1, 2], [0, np.nan, 2], "rise"),
    ([0, 2, 1], [0, 1, 2], "rise"),
    ([0], [0], "rise"),
])
def test_crossings_bad_input_raises(t, v, edge):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, edge)


def test_diff_crossings_sign():
    t, s = sine(delay=0.25 * NS)
    vp, vn = 0.5 + 0.3 * s, 0.5 - 0.3 * s
    rises = (np.arange(3) + 0.25) * NS
    falls = (np.arange(3) + 0.75) * NS
    assert measure.diff_crossings(t, vp, vn, "rise") == pytest.approx(rises, abs=0.01 * PS)
    assert measure.diff_crossings(t, vp, vn, "fall") == pytest.approx(falls, abs=0.01 * PS)
    assert measure.diff_crossings(t, vn, vp, "rise") == pytest.approx(falls, abs=0.01 * PS)


def test_diff_crossings_mismatch_raises():
    with pytest.raises(MeasureError):
        measure.diff_crossings([0, 1, 2], [0, 1, 2], [0, 1], "rise")


# delays and phase

PERIOD = 1 / 4.8e9


def test_edge_delays_longer_than_period():
    ref = np.arange(12) * PERIOD
    out = 430 * PS + np.arange(12) * PERIOD
    delays = measure.edge_delays(ref, out, first=(0, 0))
    assert delays.size == 12
    assert delays == pytest.approx(np.full(12, 430 * PS), abs=1e-3 * PS)


def test_edge_delays_first_pair_counts():
    ref = np.arange(12) * PERIOD
    out = np.concatenate([[20 * PS], 430 * PS + np.arange(11) * PERIOD])
    assert measure.edge_delays(ref, out, first=(0, 1)) == pytest.approx(np.full(11, 430 * PS), abs=1e-3 * PS)
    assert measure.edge_delays(ref, out, first=(0, 1), count=4).size == 4
    assert measure.edge_delays(ref, out, first=(1, 1))[0] == pytest.approx(430 * PS - PERIOD)
    with pytest.raises(MeasureError, match="before its reference"):
        measure.edge_delays(ref, out, first=(3, 1))


@pytest.mark.parametrize("ref, out, first, count", [
    ([0.0, 1.0], [0.5, 1.5], (2, 0), None),
    ([0.0, 1.0], [0.5, 1.5], (0, 0), 3),
    ([0.0, 1.0], [0.5, 1.5], (0, 0), 0),
    ([0.0, 1.0], [], (0, 0), None),
    ([0.0, 1.0], [0.5, 1.5], (0,), None),
    ([0.0, 1.0], [0.5, 1.5], (-1, 0), None),
    ([1.0, 0.0], [0.5, 1.5], (0, 0), None),
    ([0.0, 1.0], [0.5, np.nan], (0, 0), None),
])
def test_edge_delays_bad_input_raises(ref, out, first, count):
    with pytest.raises(MeasureError):
        measure.edge_delays(ref, out, first=first, count=count)


def test_edge_delays_first_is_required():
    with pytest.raises(TypeError):
        measure.edge_delays([0.0, 1.0], [0.5, 1.5])


@pytest.mark.parametrize("error", [3 * PS, -3 * PS, 0.4 * PERIOD])
def test_phase_errors_sign_and_size(error):
    tap0 = 5 * PS + np.arange(10) * PERIOD
    tap8 = tap0 + PERIOD + error
    assert measure.phase_errors(tap0, tap8, PERIOD) == pytest.approx(np.full(10, error), abs=1e-6 * PS)


def test_phase_errors_leaves_out_edges_outside_record():
    tap0 = np.arange(10) * PERIOD
    tap8 = (np.arange(-2, 12) + 1) * PERIOD + 2 * PS
    errors = measure.phase_errors(tap0, tap8, PERIOD)
    assert errors.size == 10
    assert errors == pytest.approx(np.full(10, 2 * PS), abs=1e-6 * PS)


def test_phase_errors_bad_input_raises():
    tap0 = np.arange(10) * PERIOD
    with pytest.raises(MeasureError, match="half a period"):
        measure.phase_errors(np.delete(tap0, 4), tap0 + PERIOD + 2 * PS, PERIOD)
    with pytest.raises(MeasureError):
        measure.phase_errors(tap0, tap0 + PERIOD, 0.0)
    with pytest.raises(MeasureError):
        measure.phase_errors(tap0, tap0 + 40 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        measure.phase_errors([], tap0, PERIOD)


# codes over time

def test_held_durations_known():
    times = [0.0, 1.0, 3.0, 6.0]
    held = measure.held_durations(times, [5, 6, 5, 7], 0.5, 7.0)
    assert held == pytest.approx({5: 3.5, 6: 2.0, 7: 1.0})
    assert measure.held_durations(times, [5, 6, 5, 7], 1.0, 3.0) == pytest.approx({6: 2.0})


def test_held_durations_numpy_codes_are_plain_keys():
    held = measure.held_durations(np.array([0.0, 1.0]), np.array([3, 4]), 0.0, 3.0)
    assert held == {3: 1.0, 4: 2.0}
    assert all(type(code) is int for code in held)


@pytest.mark.parametrize("times, codes, start, stop", [
    ([0.0, 1.0], [5], 0.0, 2.0),
    ([1.0, 2.0], [5, 6], 0.0, 3.0),
    ([0.0, 1.0], [5, 6], 2.0, 2.0),
    ([0.0, 2.0, 1.0], [5, 6, 7], 0.0, 3.0),
    ([], [], 0.0, 1.0),
])
def test_held_durations_bad_input_raises(times, codes, start, stop):
    with pytest.raises(MeasureError):
        measure.held_durations(times, codes, start, stop)


def test_weighted_mean_both_orders():
    values = {5: 1.0, 6: 3.0, 7: 10.0}
    assert measure.weighted_mean(values, {5: 3.0, 6: 1.0}) == pytest.approx(1.5)
    assert measure.weighted_mean(values, {5: 1.0, 6: 3.0}) == pytest.approx(2.5)
    assert measure.weighted_mean(values, {5: 1.0, 6: 3.0, 9: 0.0}) == pytest.approx(2.5)


@pytest.mark.parametrize("weights", [{5: 1.0, 8: 1.0}, {5: 0.0, 6: 0.0}, {5: -1.0, 6: 2.0}, {}, {5: np.nan}])
def test_weighted_mean_bad_input_raises(weights):
    with pytest.raises(MeasureError):
        measure.weighted_mean({5: 1.0, 6: 3.0}, weights)


def test_dither_span():
    assert measure.dither_span([10, 11, 10, 12, 11]) == 3
    assert measure.dither_span(np.array([7, 7])) == 1
    with pytest.raises(MeasureError):
        measure.dither_span([])
    with pytest.raises(MeasureError):
        measure.dither_span([1, np.nan])


# bands and fine steps

BANDS = [(0, 300 * PS, 340 * PS), (1, 270 * PS, 310 * PS), (2, 245 * PS, 280 * PS)]


def test_band_overlap_known():
    assert measure.band_overlap_pct(BANDS, 200 * PS, 400 * PS) == pytest.approx(25.0)
    assert measure.band_overlap_pct(BANDS[::-1], 200 * PS, 400 * PS) == pytest.approx(25.0)
    assert measure.band_overlap_pct(BANDS[1:], 200 * PS, 400 * PS) == pytest.approx(100 * 10 / 35)


def test_band_overlap_least_in_both_orders():
    least_on_top = [(0, 300 * PS, 340 * PS), (1, 264 * PS, 304 * PS), (2, 230 * PS, 270 * PS)]
    least_below = [(0, 300 * PS, 340 * PS), (1, 270 * PS, 310 * PS), (2, 233 * PS, 273 * PS)]
    assert measure.band_overlap_pct(least_on_top, 200 * PS, 400 * PS) == pytest.approx(10.0)
    assert measure.band_overlap_pct(least_below, 200 * PS, 400 * PS) == pytest.approx(7.5)


def test_band_overlap_uses_narrower_width():
    bands = [(0, 300 * PS, 340 * PS), (1, 290 * PS, 310 * PS)]
    assert measure.band_overlap_pct(bands, 200 * PS, 400 * PS) == pytest.approx(50.0)


def test_band_overlap_gap_is_negative_and_range_selects():
    bands = BANDS + [(3, 200 * PS, 240 * PS)]
    assert measure.band_overlap_pct(bands, 200 * PS, 400 * PS) == pytest.approx(-100 * 5 / 35)
    assert measure.band_overlap_pct(bands, 250 * PS, 400 * PS) == pytest.approx(25.0)


@pytest.mark.parametrize("bands, lo, hi", [
    (BANDS, 350 * PS, 400 * PS),
    (BANDS[:1], 200 * PS, 400 * PS),
    ([BANDS[0], BANDS[2]], 200 * PS, 400 * PS),
    ([(0, 270 * PS, 310 * PS), (1, 300 * PS, 340 * PS)], 200 * PS, 400 * PS),
    ([(0, 340 * PS, 300 * PS), BANDS[1]], 200 * PS, 400 * PS),
    (BANDS + [(1, 270 * PS, 310 * PS)], 200 * PS, 400 * PS),
    ([(0, 300 * PS), BANDS[1]], 200 * PS, 400 * PS),
    ([(0.5, 300 * PS, 340 * PS), BANDS[1]], 200 * PS, 400 * PS),
    ([("a", 300 * PS, 340 * PS), BANDS[1]], 200 * PS, 400 * PS),
    (BANDS, 400 * PS, 200 * PS),
])
def test_band_overlap_bad_input_raises(bands, lo, hi):
    with pytest.raises(MeasureError):
        measure.band_overlap_pct(bands, lo, hi)


def test_range_ghz_known():
    bands = [(0, 280 * PS, 312.5 * PS), (1, 230 * PS, 290 * PS), (2, 1 / 4.8e9, 240 * PS)]
    low, high = measure.range_ghz(bands)
    assert low == pytest.approx(3.2)
    assert high == pytest.approx(4.8)
    assert measure.range_ghz(bands[::-1]) == pytest.approx((3.2, 4.8))
    with pytest.raises(MeasureError):
        measure.range_ghz([])
    with pytest.raises(MeasureError):
        measure.range_ghz([(0, -1 * PS, 300 * PS)])


def test_fine_step_ps_both_orders():
    delays = np.array([100.0, 101.0, 103.0, 102.5]) * PS
    assert measure.fine_step_ps(delays) == pytest.approx(2.0)
    assert measure.fine_step_ps(delays[::-1]) == pytest.approx(2.0)
    assert measure.fine_step_ps(np.array([100.0, 97.0, 98.0]) * PS) == pytest.approx(3.0)
    assert measure.fine_step_ps(np.array([100.0, 101.0, 98.0]) * PS) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.fine_step_ps([100 * PS])
    with pytest.raises(MeasureError):
        measure.fine_step_ps([100 * PS, np.nan])


def test_fine_steps_from_weights_known():
    binary = np.array([1, 2, 4, 8, 16, 32]) * PS
    step, code = measure.fine_steps_from_weights(100 * PS, binary)
    assert step == pytest.approx(1 * PS)

    step, code = measure.fine_steps_from_weights(100 * PS, np.array([1, 2, 4, 8, 16, 34]) * PS)
    assert (step, code) == (pytest.approx(3 * PS), 31)
    step, code = measure.fine_steps_from_weights(100 * PS, np.array([1, 2, 4, 8, 16, 25]) * PS)
    assert (step, code) == (pytest.approx(6 * PS), 31)
    step, code = measure.fine_steps_from_weights(100 * PS, np.array([1, 2, 4, 11, 16, 32]) * PS)
    assert step == pytest.approx(4 * PS)
    assert code in (7, 23, 39, 55)


def test_fine_steps_from_weights_agrees_with_fine_step():
    weights = np.array([1.1, 2.3, 3.9, 8.4, 15.2, 33.0]) * PS
    step, code = measure.fine_steps_from_weights(200 * PS, weights)
    delays = [200 * PS + sum(weight for bit, weight in enumerate(weights) if n >> bit & 1) for n in range(64)]
    assert step * 1e12 == pytest.approx(measure.fine_step_ps(delays))
    assert abs(delays[code + 1] - delays[code]) == pytest.approx(step)


def test_fine_steps_from_weights_bad_input_raises():
    with pytest.raises(MeasureError):
        measure.fine_steps_from_weights(100 * PS, [])
    with pytest.raises(MeasureError):
        measure.fine_steps_from_weights(np.nan, [1 * PS])
    with pytest.raises(MeasureError):
        measure.fine_steps_from_weights(100 * PS, [1 * PS, "x"])


def test_stage_spread_known_in_both_orders():
    delays = [26.0, 27.0, 28.5, 26.5]
    assert measure.stage_spread(delays) == pytest.approx((2.5, 1.5))
    assert measure.stage_spread(delays[::-1]) == pytest.approx((2.5, 1.5))


def test_stage_spread_deviation_is_from_the_mean():
    # one slow stage among equal ones sits 7/8 of its excess from the mean
    spread, deviation = measure.stage_spread([27.0] * 7 + [29.0])
    assert spread == pytest.approx(2.0)
    assert deviation == pytest.approx(1.75)


@pytest.mark.parametrize("delays", [[27.0], [], [27.0, float("nan")], ["a", "b"]])
def test_stage_spread_bad_input_raises(delays):
    with pytest.raises(measure.MeasureError):
        measure.stage_spread(delays)


def test_peak_to_peak_of_a_sine_in_a_window():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.35 + 0.005 * np.sin(2 * np.pi * 1e9 * t) + np.where(t < 2e-9, 0.1, 0.0)
    assert measure.peak_to_peak(t, v, 2e-9, 10e-9) == pytest.approx(0.010, rel=1e-3)
    assert measure.peak_to_peak(t, v, 0, 10e-9) == pytest.approx(0.110, rel=1e-3)


@pytest.mark.parametrize("t, v, start, stop", [
    ([0, 1, 2], [0, 1], 0, 2),
    ([0, 2, 1], [0, 1, 2], 0, 2),
    ([0, 1, 2], [0, 1, 2], 2, 1),
    ([0, 1, 2], [0, 1, 2], 5, 6),
    ([0, 1, 2], [0, float("inf"), 2], 0, 2),
])
def test_peak_to_peak_bad_input_raises(t, v, start, stop):
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(t, v, start, stop)


def test_crossings_refuse_the_mean_of_both_edges():
    # "mean" names a fine step of both edges, never a crossing direction
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "mean")


def test_cycle_means_of_a_ramp():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.5 + 1e7 * t
    found = measure.cycle_means(t, v, [2e-9, 5e-9], 1e-9)
    assert found == pytest.approx([0.5 + 1e7 * 1.5e-9, 0.5 + 1e7 * 4.5e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_means(t, v, [0.5e-9], 1e-9)
