"""Loop model: parameters fitted from block measurements."""

import dataclasses
import json
import math

import numpy as np
import pytest

from model import LoopParams, Regulator, fit_bands, fit_params, params_from_dict, params_to_dict, step_time_constant_ns


def reciprocal_line(code, a, b):
    return 1 / (a + b * code)


def bottom(code):
    return reciprocal_line(code, 1 / 460.0, 2.0e-4)


def top(code):
    return reciprocal_line(code, 1 / 520.0, 1.8e-4)


def measured(codes=(10, 20)):
    return {c: {"fine0_ps": bottom(c), "fine63_ps": top(c)} for c in codes}


def measurements(**changes):
    base = {
        "bands": measured(),
        "vreg_v": 0.604,
        "vdd_v": 0.665,
        "bbpd": {"offset_ps": -0.82, "window_ps": 0.69},
        "ldo": {"tau_ns": 1.7, "dc_error_v": 0.004},
    }
    base.update(changes)
    return base


# bands

def test_fit_reproduces_a_line_linear_in_reciprocal_delay():
    bands = fit_bands(measured())
    for code in (0, 10, 15, 20, 31):
        assert bands.delay_ps(code, 0) == pytest.approx(bottom(code), rel=1e-9)
        assert bands.delay_ps(code, 63) == pytest.approx(top(code), rel=1e-9)


def test_fit_keeps_the_measured_bit_shape_of_the_nearest_band():
    shape = [1.2, 2.2, 4.5, 9.0, 18.0, 36.0]
    bands = fit_bands({12: {"fine0_ps": 300.0, "weights_ps": shape}, 20: {"fine0_ps": 240.0, "fine63_ps": 280.0}})
    assert bands.weights_ps[12] == pytest.approx(shape)
    assert bands.delay_ps(12, 63) == pytest.approx(300.0 + sum(shape))
    ratio = [w / bands.weights_ps[13][0] for w in bands.weights_ps[13]]
    assert ratio == pytest.approx([w / shape[0] for w in shape])
    # band 19 lies nearer band 20, which has no weights, so it takes band 12's shape too
    ratio = [w / bands.weights_ps[19][0] for w in bands.weights_ps[19]]
    assert ratio == pytest.approx([w / shape[0] for w in shape])
    assert sum(bands.weights_ps[20]) == pytest.approx(40.0)


def test_fit_without_any_weights_is_binary():
    bands = fit_bands({12: {"fine0_ps": 300.0, "fine63_ps": 350.0}, 20: {"fine0_ps": 240.0, "fine63_ps": 280.0}})
    assert bands.weights_ps[19] == pytest.approx([bands.lsb_ps(19) * (1 << j) for j in range(6)])
    assert bands.weights_ps[12] == pytest.approx([50.0 / 63 * (1 << j) for j in range(6)])


def test_fit_interpolates_vreg_slopes():
    bands = fit_bands(measured(), vreg_slopes={10: -1.0, 20: -2.0})
    assert bands.kv_per_v[15] == pytest.approx(-1.5)
    assert bands.kv_per_v[0] == pytest.approx(-1.0)
    assert bands.kv_per_v[31] == pytest.approx(-2.0)


@pytest.mark.parametrize("bands, message", [
    ({10: {"fine0_ps": 300.0, "fine63_ps": 340.0}}, "1 measured bands"),
    ({10: {"fine0_ps": 300.0}, 20: {"fine0_ps": 250.0, "fine63_ps": 280.0}}, "neither fine63_ps nor weights_ps"),
    ({10: {"fine63_ps": 340.0}, 20: {"fine0_ps": 250.0, "fine63_ps": 280.0}}, "no fine0_ps"),
    ({10: {"fine0_ps": 340.0, "fine63_ps": 300.0}, 20: {"fine0_ps": 250.0, "fine63_ps": 280.0}}, "0 < fine 0 < fine 63"),
    ({10: {"fine0_ps": 300.0, "fine63_ps": 340.0, "weights_ps": [1, 2, 4, 8, 16, 32]},
      20: {"fine0_ps": 250.0, "fine63_ps": 280.0}}, "disagrees"),
    ({10: {"fine0_ps": 300.0, "weights_ps": [1, 2, 4, 8, 16]}, 20: {"fine0_ps": 250.0, "fine63_ps": 280.0}}, "5 bit weights"),
    ({40: {"fine0_ps": 300.0, "fine63_ps": 340.0}, 20: {"fine0_ps": 250.0, "fine63_ps": 280.0}}, "not 0 to 31"),
    # a band that is longer at the higher code has its sign swapped
    ({10: {"fine0_ps": 250.0, "fine63_ps": 280.0}, 20: {"fine0_ps": 300.0, "fine63_ps": 340.0}}, "not shorter"),
    # steep enough that the extrapolation runs through zero
    ({20: {"fine0_ps": 200.0, "fine63_ps": 230.0}, 21: {"fine0_ps": 100.0, "fine63_ps": 115.0}}, "not positive"),
])
def test_fit_refuses_missing_or_garbled_bands(bands, message):
    with pytest.raises(ValueError, match=message):
        fit_bands(bands)


# regulator step response

def test_time_constant_of_a_rising_step():
    t = np.arange(0, 20, 0.01)
    v = 0.2 + 0.4 * (1 - np.exp(-t / 2.0))
    assert step_time_constant_ns(list(t), list(v)) == pytest.approx(2.0, abs=0.005)


def test_time_constant_of_a_falling_step_after_a_delay():
    t = np.arange(5, 20, 0.01)
    v = 0.6 * np.exp(-(t - 5) / 1.5)
    assert step_time_constant_ns(list(t), list(v), step_at_ns=5.0) == pytest.approx(1.5, abs=0.005)


def test_time_constant_does_not_take_half_or_double():
    t = np.arange(0, 40, 0.01)
    for tau in (1.0, 2.0, 4.0):
        assert step_time_constant_ns(list(t), list(1 - np.exp(-t / tau))) == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("time_ns, volts, message", [
    ([0, 1, 2], [0.0, 0.1], "3 times and 2 values"),
    ([0, 2, 1], [0.0, 0.3, 0.6], "must increase"),
    ([0, 1, 2], [0.6, 0.6, 0.6], "no step"),
    ([0, 1, 2, 3], [0.0, 0.1, 0.2, 0.6], "too short"),
])
def test_time_constant_refuses_garbled_responses(time_ns, volts, message):
    with pytest.raises(ValueError, match=message):
        step_time_constant_ns(time_ns, volts)


# whole fit

def test_fit_params_takes_every_measurement():
    params = fit_params(measurements())
    assert params.bbpd_offset_ps == pytest.approx(-0.82)
    assert params.bbpd_window_ps == pytest.approx(0.69)
    assert params.ldo_tau_ns == pytest.approx(1.7)
    assert params.ldo_dc_error_v == pytest.approx(0.004)
    assert params.vreg0_v == pytest.approx(0.604)
    assert params.bands.delay_ps(15, 0) == pytest.approx(bottom(15))
    assert params.vdd0_v == pytest.approx(0.665)
    assert params.fld_taps == LoopParams().fld_taps


def test_fit_params_takes_a_step_response_and_keeps_the_base():
    t = list(np.arange(0, 10, 0.01))
    v = list(0.6 * (1 - np.exp(-np.array(t) / 0.8)))
    base = dataclasses.replace(LoopParams(), fld_taps=(1, 2, 4), act_divide=32)
    params = fit_params(measurements(ldo={"time_ns": t, "vreg_v": v}), base=base)
    assert params.ldo_tau_ns == pytest.approx(0.8, abs=0.005)
    assert params.fld_taps == (1, 2, 4) and params.act_divide == 32


@pytest.mark.parametrize("changes, message", [
    ({"bands": None}, "no bands"),
    ({"bbpd": None}, "no bbpd"),
    ({"bbpd": {"offset_ps": -0.8}}, "no window_ps"),
    ({"ldo": {"dc_error_v": 0.0}}, "neither tau_ns"),
    ({"ldo": {"tau_ns": -1.0}}, "ldo_tau_ns"),
    ({"bbpd": {"offset_ps": -0.8, "window_ps": -0.2}}, "negative"),
    ({"bbpd": {"offset_ps": math.nan, "window_ps": 0.6}}, "finite"),
    ({"vdd_v": None}, "no vdd_v"),
    ({"vdd_v": "ss"}, "supply"),
    ({"vdd_v": 0.0}, "supply"),
])
def test_fit_params_refuses_missing_or_garbled_measurements(changes, message):
    values = measurements(**changes)
    values = {key: value for key, value in values.items() if value is not None}
    with pytest.raises(ValueError, match=message):
        fit_params(values)


def test_fit_params_put_the_regulator_target_at_vreg_at_the_corner_supply():
    # at ss the supply is 0.665 V; with vdd0 left at 0.70 V the target would sit 1.2 mV low
    for vdd in (0.665, 0.7, 0.77):
        params = fit_params(measurements(vdd_v=vdd))
        assert params.vdd0_v == pytest.approx(vdd)
        assert Regulator(params).target_v(True, vdd) == pytest.approx(0.604 + 0.004, abs=1e-12)


# parameter files

def test_parameters_survive_a_json_round_trip():
    params = fit_params(measurements(vreg_slopes={10: -0.5, 20: -0.8}))
    assert params_from_dict(json.loads(json.dumps(params_to_dict(params)))) == params


def test_parameter_file_with_a_missing_field_raises():
    values = params_to_dict(LoopParams())
    del values["bbpd_window_ps"]
    with pytest.raises(ValueError, match="bbpd_window_ps"):
        params_from_dict(values)
