"""The model bench's reductions: band search, vreg slope, BBPD offset and window, regulator time constant."""

import math

import numpy as np
import pytest

from dllbench import bbpd, measure, modelfit
from model.fit import fit_params


def _ends(middle, lsb=0.6):
    return (middle - 32 * lsb, middle + 31 * lsb)


def _table(codes, first=320.0, slope=2e-4):
    """Bands whose fine-32 delay is exactly 1/D linear in the code."""
    return {code: _ends(1 / (1 / first + slope * code)) for code in codes}


# band search

def test_middle_is_fine_32():
    assert modelfit.middle_ps((100.0, 163.0)) == pytest.approx(132.0)


def test_search_band_is_highest_code_at_or_over_one_period():
    table = _table(range(32))
    for period in (312.5, 250.0, 208.333):
        code = modelfit.search_band(table, period)
        assert modelfit.middle_ps(table[code]) >= period
        assert code == 31 or modelfit.middle_ps(table[code + 1]) < period

    # 1/D linear: 1/250 - 1/320 = 8.75e-4, 4.375 codes, so band 4
    assert modelfit.search_band(table, 250.0) == 4


def test_search_band_between_measured_bands():
    full = _table(range(32))
    sparse = {code: full[code] for code in (0, 8, 16)}
    for period in (312.5, 250.0, 208.333):
        assert modelfit.search_band(sparse, period) == modelfit.search_band(full, period)


def test_bands_to_measure_converge_on_the_pair():
    table = _table([8])
    full = _table(range(32))
    for _ in range(6):
        needed = modelfit.bands_to_measure(table, 250.0)
        if not needed:
            break
        table[needed[0]] = full[needed[0]]
    assert modelfit.bands_to_measure(table, 250.0) == []
    assert {4, 5} <= set(table)


def test_band_zero_short_of_the_period():
    table = _table([0, 4])
    assert modelfit.search_band(table, 400.0) is None
    assert modelfit.bands_to_measure(table, 400.0) == []
    assert modelfit.bands_to_measure(_table([4, 6]), 400.0) == [0]


def test_bands_to_measure_leaves_out_the_measured_codes_of_a_table_of_guesses():
    table = _table([0, 8])
    needed = modelfit.bands_to_measure(table, 250.0)
    assert needed and modelfit.bands_to_measure(table, 250.0, measured={}) == needed
    assert modelfit.bands_to_measure(table, 250.0, measured={needed[0]: table.get(needed[0])}) == needed[1:]
    # band 0 falls short of 400 ps: it is needed until it is measured
    assert modelfit.bands_to_measure(table, 400.0, measured={}) == [0]
    assert modelfit.bands_to_measure(table, 400.0, measured={0: table[0]}) == []


@pytest.mark.parametrize("table", [
    {},
    {8: (230.0, 190.0)},
    {8: (190.0,)},
    {8: (190.0, math.nan)},
    {8: ("fast", 230.0)},
    {40: (190.0, 230.0)},
    {4: (190.0, 230.0), 8: (250.0, 290.0)},
])
def test_garbled_tables_fail(table):
    with pytest.raises(measure.MeasureError):
        modelfit.search_band(table, 250.0)


# vreg slope

def test_vreg_slope_known_and_signed():
    # 3% longer for 30 mV lower: -1 per volt, and 3% shorter: +1 per volt
    assert modelfit.vreg_slope_per_v(200.0, 206.0, 0.03) == pytest.approx(-1.0)
    assert modelfit.vreg_slope_per_v(200.0, 212.0, 0.03) == pytest.approx(-2.0)
    assert modelfit.vreg_slope_per_v(200.0, 194.0, 0.03) == pytest.approx(1.0)
    assert modelfit.vreg_slope_per_v(200.0, 194.0, 0.06) == pytest.approx(0.5)
    for bad in ((math.nan, 206.0, 0.03), (200.0, None, 0.03), (200.0, 206.0, 0.0), (-200.0, 206.0, 0.03),
                (200.0, 200.0, 0.03)):
        with pytest.raises(measure.MeasureError):
            modelfit.vreg_slope_per_v(*bad)


# BBPD

def _decisions(skews, up_ps, down_ps):
    half = len(skews) // 2
    return np.array([s < (up_ps if k < half else down_ps) for k, s in enumerate(skews)])


def test_bbpd_offset_has_the_model_sign():
    """Early (line short) while tap 8 crosses less than 1.6 ps after tap 0: the model's offset is positive."""
    skews = bbpd.sweep() * 1e12
    offset, window = modelfit.bbpd_offset_window(skews, _decisions(skews, 1.6, 1.6), bbpd.STEP_PS)
    assert offset == pytest.approx(1.625)
    assert window == pytest.approx(0.25)
    offset, _ = modelfit.bbpd_offset_window(skews, _decisions(skews, -1.6, -1.6), bbpd.STEP_PS)
    assert offset == pytest.approx(-1.625)


def test_bbpd_window_is_hysteresis_either_way_plus_a_step():
    skews = bbpd.sweep() * 1e12
    one = modelfit.bbpd_offset_window(skews, _decisions(skews, 1.6, 1.1), bbpd.STEP_PS)
    other = modelfit.bbpd_offset_window(skews, _decisions(skews, 1.1, 1.6), bbpd.STEP_PS)
    assert one == pytest.approx((1.375, 0.75))
    assert other == pytest.approx((1.375, 0.75))


def test_bbpd_fails_on_wrong_sign_or_garbage():
    skews = bbpd.sweep() * 1e12
    with pytest.raises(measure.MeasureError):
        modelfit.bbpd_offset_window(skews, ~_decisions(skews, 1.0, 1.0), bbpd.STEP_PS)
    with pytest.raises(measure.MeasureError):
        modelfit.bbpd_offset_window(skews[:-1], _decisions(skews, 1.0, 1.0)[:-1], bbpd.STEP_PS)
    with pytest.raises(measure.MeasureError):
        modelfit.bbpd_offset_window(skews, _decisions(skews, 1.0, 1.0), 0.0)


# regulator

PERIOD = 208e-12


def _vreg_record(tau, step_at=2e-9, stop=12e-9, step_v=0.02, ripple=0.005, kick=0.0):
    """vreg as a first-order lag after the step, with a ripple at the clock that averages to zero,
    and a start-up kick that decays with the same time constant."""
    t = np.arange(0.0, stop, 1e-12)
    settled = np.where(t < step_at, 0.0, 1 - np.exp(-(t - step_at) / tau))
    vreg = 0.6 + step_v * settled + ripple * np.sin(2 * np.pi * t / PERIOD) - kick * np.exp(-t / tau)
    rises = np.arange(0.2e-9, stop - 1e-12, PERIOD)
    return t, vreg, rises


def test_period_means_remove_the_ripple():
    t = np.arange(0.0, 5e-9, 1e-12)
    rises = np.arange(0.1e-9, 4.9e-9, PERIOD)
    _, means = modelfit.period_means(t, 0.6 + 0.01 * np.sin(2 * np.pi * t / PERIOD), rises)
    assert np.allclose(means, 0.6, atol=1e-5)


@pytest.mark.parametrize("tau", [0.5e-9, 1.0e-9])
def test_regulator_tau_known(tau):
    t, vreg, rises = _vreg_record(tau)
    found, change = modelfit.regulator_tau_ns(t, vreg, rises, 2e-9, 0.02)
    # period means lag by a little: within a tenth of a period
    assert found == pytest.approx(tau * 1e9, abs=0.03)
    assert change == pytest.approx(0.02, rel=0.01)


def test_regulator_fails_before_vreg_settles():
    # a 30 mV kick with 0.5 ns leaves 2.2 mV moving in the last ns before a step at 2 ns
    t, vreg, rises = _vreg_record(0.5e-9, kick=0.03)
    with pytest.raises(measure.MeasureError, match="settled"):
        modelfit.regulator_tau_ns(t, vreg, rises, 2e-9, 0.02)
    t, vreg, rises = _vreg_record(0.5e-9, step_at=4.5e-9, kick=0.03)
    assert modelfit.regulator_tau_ns(t, vreg, rises, 4.5e-9, 0.02)[0] == pytest.approx(0.5, abs=0.03)
    # no record a whole ns before the step
    with pytest.raises(measure.MeasureError):
        modelfit.regulator_tau_ns(t, vreg, rises, 1.0e-9, 0.02)


def test_regulator_fails_on_wrong_way_short_record_or_garbage():
    t, vreg, rises = _vreg_record(0.5e-9)
    with pytest.raises(measure.MeasureError):
        modelfit.regulator_tau_ns(t, vreg, rises, 2e-9, -0.02)
    with pytest.raises(measure.MeasureError):
        modelfit.regulator_tau_ns(t, 0.6 + 0 * vreg, rises, 2e-9, 0.02)
    t, vreg, rises = _vreg_record(1.0e-9, stop=6e-9)
    with pytest.raises(measure.MeasureError):
        modelfit.regulator_tau_ns(t, vreg, rises, 2e-9, 0.02)
    with pytest.raises(measure.MeasureError):
        modelfit.regulator_tau_ns(t, np.where(t > 3e-9, np.nan, vreg), rises, 2e-9, 0.02)
    with pytest.raises(measure.MeasureError):
        modelfit.regulator_tau_ns(t, vreg, rises[::-1], 2e-9, 0.02)


# the fit's input and the logic bench's figures

def test_measurements_fit():
    table = _table([2, 3, 8, 9])
    measured = modelfit.measurements(table, 0.605, 0.665, {5: -1.2}, 1.25, 0.36, 0.8)
    params = fit_params(measured)
    assert params.bbpd_offset_ps == pytest.approx(1.25)
    assert params.bbpd_window_ps == pytest.approx(0.36)
    assert params.ldo_tau_ns == pytest.approx(0.8)
    assert params.vreg0_v == pytest.approx(0.605)
    assert params.vdd0_v == pytest.approx(0.665)
    assert params.bands.kv_per_v[20] == pytest.approx(-1.2)
    assert params.bands.delay_ps(3, 0) == pytest.approx(table[3][0])
    assert params.bands.delay_ps(9, 63) == pytest.approx(table[9][1])


@pytest.mark.parametrize("change", [
    {"table": {8: (190.0, 230.0)}},
    {"vreg_v": 0.0},
    {"slopes": {}},
    {"slopes": {40: -1.0}},
    {"offset_ps": "late"},
    {"window_ps": -0.1},
    {"tau_ns": 0.0},
    {"vdd_v": "ss"},
    {"vdd_v": 0.55},
])
def test_measurements_refuse_missing_or_garbled(change):
    values = dict(table=_table([2, 8]), vreg_v=0.6, vdd_v=0.7, slopes={5: -1.0}, offset_ps=1.0, window_ps=0.3, tau_ns=1.0)
    values |= change
    with pytest.raises(measure.MeasureError):
        modelfit.measurements(**values)


def test_lock_times():
    figures = {"cold_3g2": {"case": "cold_3g2", "lock_time_us": 0.64, "ghz": 3.2},
               "cold_4g0": {"case": "cold_4g0", "passed": False},
               "cold_4g8": {"case": "cold_4g8", "lock_time_us": 0.54, "ghz": 4.8}}
    assert modelfit.lock_times(figures, (3.2, 4.0, 4.8)) == {3.2: 0.64, 4.8: 0.54}
    for bad in ({"cold_3g2": {"lock_time_us": 0.64}},
                {"cold_3g2": {"lock_time_us": "soon", "ghz": 3.2}},
                {"cold_3g2": {"lock_time_us": -1.0, "ghz": 3.2}},
                {"cold_5g0": {"lock_time_us": 0.5, "ghz": 5.0}},
                {"a": {"lock_time_us": 0.5, "ghz": 3.2}, "b": {"lock_time_us": 0.6, "ghz": 3.2}}):
        with pytest.raises(measure.MeasureError):
            modelfit.lock_times(bad, (3.2, 4.0, 4.8))


# bit weights of a band run

def _band_run(weights, d0=200.0, order=modelfit.BAND_RUN_CODES):
    delays = [d0 + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in order]
    return list(order), delays


def test_bit_weights_known_answer():
    weights = [0.42, 0.9, 1.7, 3.5, 6.6, 14.1]
    assert modelfit.bit_weights(*_band_run(weights)) == pytest.approx(weights)


def test_bit_weights_in_any_order_take_each_code_last_setting():
    weights = [0.5, 1.1, 2.0, 4.2, 8.0, 17.0]
    order = (32, 0, 63, 16, 1, 8, 2, 4)
    codes, delays = _band_run(weights, order=order)
    assert modelfit.bit_weights(codes, delays) == pytest.approx(weights)
    # fine 0 first and last: only the last setting counts, so a first setting off by 3 ps changes nothing
    codes, delays = _band_run(weights)
    assert codes[0] == codes[-1] == 0
    delays[0] += 3.0
    assert modelfit.bit_weights(codes, delays) == pytest.approx(weights)
    delays[-1] += 0.2
    assert modelfit.bit_weights(codes, delays) == pytest.approx([w - 0.2 for w in weights])


@pytest.mark.parametrize("codes, delays, message", [
    ((0, 1, 2, 4, 8, 16), (200, 201, 202, 204, 208, 216), "no setting at fine 32"),
    ((0, 1, 2, 4, 8, 16, 32), (200, 201, 202, 204, 208, 216), "7 codes and 6 delays"),
    ((0, 1, 2, 4, 8, 16, 32), (200, 201, float("nan"), 204, 208, 216, 232), "not finite"),
    ((0, 1, 2, 4, 8, 16, 32), (200, 201, "x", 204, 208, 216, 232), "not a number"),
    ((0, 1, 2, 4, 8, 16, 32), (200, 199, 202, 204, 208, 216, 232), "bit 0 adds"),
])
def test_bit_weights_fail_on_missing_or_garbled_settings(codes, delays, message):
    with pytest.raises(measure.MeasureError, match=message):
        modelfit.bit_weights(codes, delays)


def test_measurements_scale_the_bit_shape_to_the_band_range():
    table = _table((4, 8, 12))
    shape = [1.0, 2.2, 4.0, 8.4, 16.0, 33.0]
    found = modelfit.measurements(table, 0.6, 0.7, {8: 0.1}, 1.0, 0.3, 0.9, weights={8: shape})
    short, long = table[8]
    assert sum(found["bands"][8]["weights_ps"]) == pytest.approx(long - short)
    assert found["bands"][8]["weights_ps"][1] / found["bands"][8]["weights_ps"][0] == pytest.approx(2.2)
    assert "weights_ps" not in found["bands"][4]
    params = fit_params(found)
    assert params.bands.weights_ps[4][1] / params.bands.weights_ps[4][0] == pytest.approx(2.2)


@pytest.mark.parametrize("weights, message", [
    ({9: [1, 2, 4, 8, 16, 32]}, "which the table lacks"),
    ({8: [1, 2, 4, 8, 16]}, "are not 6 positive"),
    ({8: [1, 2, -4, 8, 16, 32]}, "are not 6 positive"),
    ({8: [1, 2, "x", 8, 16, 32]}, "not a number"),
])
def test_measurements_refuse_bad_weights(weights, message):
    with pytest.raises(measure.MeasureError, match=message):
        modelfit.measurements(_table((4, 8, 12)), 0.6, 0.7, {8: 0.1}, 1.0, 0.3, 0.9, weights=weights)
