"""Loop model against the settling run: settling time of a warm start, and the line they share."""

import dataclasses
import resource

import numpy as np
import pytest

from dllbench.behaviour import LineFit
from model import Line, LoopParams, Regulator
from model import compare
from model.compare import CompareError, model_error_pct, run_warm_start
from model.fit import params_from_lock_band

# step response

# One lclk update every 10 ns from TRACK at 5 ns and one reference cycle a ns; the error follows the
# code held one cycle earlier, at 0.5 ps a code from a threshold between 31 and 32.
TRACK_NS = 5.0
LSB_PS = 0.5


def record(codes, end_ns=None, tested=True):
    times = TRACK_NS + 10.0 * np.arange(len(codes))
    return compare.CodeRecord(times, np.array(codes), TRACK_NS, end_ns or times[-1] + 10.0, tested)


def cycles(rec, lag_ns=1.0, stop_ns=None):
    t = np.arange(0.0, stop_ns or rec.end_ns + 20.0, 1.0) + 0.5
    held = rec.codes[np.clip(np.searchsorted(rec.times_ns, t - lag_ns, side="right") - 1, 0, None)]
    return t, (held - 31.5) * LSB_PS


WALK = [38, 37, 36, 35, 34, 33, 32, 31, 32, 31, 32, 31, 32]


def test_step_settles_where_the_error_enters_the_dither():
    rec = record(WALK)
    response = compare.step_response(rec, *cycles(rec), LSB_PS)
    # 32 is held from 65 ns and reaches the error one cycle later, at the cycle of 66.5 ns
    assert response.settling_ns == pytest.approx(66.5 - TRACK_NS)
    assert response.walk_codes == 7 and response.walk_ns == pytest.approx(70.0)
    assert response.walk_per_us == pytest.approx(100.0)
    assert response.dither_codes == (31, 32)
    assert response.span_ps == pytest.approx((-0.5 * LSB_PS, 0.5 * LSB_PS))


def test_a_rising_step_settles_the_same_way():
    rec = record([63 - code for code in WALK])
    t, errors = cycles(rec)
    response = compare.step_response(rec, t, (rec.codes[np.clip(np.searchsorted(rec.times_ns, t - 1.0, side="right") - 1,
                                                                  0, None)] - 31.5) * LSB_PS, LSB_PS)
    assert response.settling_ns == pytest.approx(66.5 - TRACK_NS)
    assert response.dither_codes == (31, 32)


def test_a_slower_response_counts_its_lag():
    rec = record(WALK)
    assert compare.step_response(rec, *cycles(rec, lag_ns=3.0), LSB_PS).settling_ns == pytest.approx(68.5 - TRACK_NS)


def test_a_three_code_dither_counts_from_its_outer_code():
    rec = record([38, 37, 36, 35, 34, 33, 32, 31, 32, 33, 32, 31, 32, 33])
    response = compare.step_response(rec, *cycles(rec), LSB_PS)
    # 33 is held from 55 ns, so the error is in the span from the cycle of 56.5 ns
    assert response.settling_ns == pytest.approx(56.5 - TRACK_NS)
    assert response.dither_codes == (31, 32, 33)


def test_a_dither_that_never_reverses_is_the_code_it_stops_on():
    rec = record([38, 37, 36, 35, 34, 33, 32], end_ns=TRACK_NS + 100.0)
    response = compare.step_response(rec, *cycles(rec), LSB_PS)
    assert response.settling_ns == pytest.approx(66.5 - TRACK_NS)
    assert response.dither_codes == (32,) and response.span_ps == pytest.approx((0.25, 0.25))


def test_cycles_after_the_record_end_are_left_out():
    rec = record(WALK)
    t, errors = cycles(rec)
    errors[t > rec.end_ns] += 10.0
    assert compare.step_response(rec, t, errors, LSB_PS).settling_ns == pytest.approx(66.5 - TRACK_NS)


def test_an_excursion_inside_the_record_moves_the_answer():
    rec = record(WALK)
    t, errors = cycles(rec)
    # between the first entry, at 32, and the turn at 31
    errors[np.flatnonzero(t > 70.0)[0]] += 2 * LSB_PS
    assert compare.step_response(rec, t, errors, LSB_PS).settling_ns == pytest.approx(71.5 - TRACK_NS)


def test_a_drift_well_inside_a_quarter_lsb_leaves_the_first_entry():
    # The code's error drifts down by 0.05 LSB over the record, so the walk's visit to 32 lies above
    # the dither's later visits by less than a quarter LSB and still counts as inside.
    rec = record(WALK)
    t, errors = cycles(rec)
    errors = errors - 0.05 * LSB_PS * t / t[-1]
    assert compare.step_response(rec, t, errors, LSB_PS).settling_ns == pytest.approx(66.5 - TRACK_NS)
    # half an LSB is outside, and so is a cycle just over a quarter
    errors[np.flatnonzero(t > 70.0)[0]] += 0.5 * LSB_PS
    assert compare.step_response(rec, t, errors, LSB_PS).settling_ns == pytest.approx(71.5 - TRACK_NS)
    rec = record(WALK)
    t, errors = cycles(rec)
    errors[np.flatnonzero(t > 70.0)[0]] += 0.26 * LSB_PS
    assert compare.step_response(rec, t, errors, LSB_PS).settling_ns == pytest.approx(71.5 - TRACK_NS)
    errors[np.flatnonzero(t > 70.0)[0]] -= 0.02 * LSB_PS
    assert compare.step_response(rec, t, errors, LSB_PS).settling_ns == pytest.approx(66.5 - TRACK_NS)


def test_a_step_settled_at_track_gives_zero():
    rec = record([32, 31, 32, 31, 32, 31])
    assert compare.step_response(rec, *cycles(rec, lag_ns=0.0), LSB_PS).settling_ns == 0.0


def test_bad_records_fail():
    rec = record(WALK)
    t, errors = cycles(rec)
    with pytest.raises(ValueError, match="cycles"):
        compare.step_response(rec, t, errors[:-1], LSB_PS)
    with pytest.raises(ValueError, match="finite"):
        compare.step_response(rec, t, np.where(t > 50, np.nan, errors), LSB_PS)
    with pytest.raises(ValueError, match="finite"):
        compare.step_response(rec, t[::-1], errors, LSB_PS)
    with pytest.raises(ValueError, match="more than one code"):
        compare.step_response(record([38, 36, 35, 34, 33, 32, 31, 32, 31, 32]), t, errors, LSB_PS)
    with pytest.raises(ValueError, match="fewer than"):
        compare.step_response(record(WALK[:8], end_ns=TRACK_NS + 75.0), t, errors, LSB_PS)
    late = compare.CodeRecord(rec.times_ns + 1.0, rec.codes, TRACK_NS, rec.end_ns, True)
    with pytest.raises(ValueError, match="rise from TRACK"):
        compare.step_response(late, t, errors, LSB_PS)
    for lsb in (0.0, -0.5, float("nan")):
        with pytest.raises(ValueError, match="lsb_ps"):
            compare.step_response(rec, t, errors, lsb)


# the record of the controller's trace

def sampled(codes, test_at=None, step_ns=1.0, stop_ns=140.0, coarse=24):
    """A trace sampled every step_ns: START to 5 ns, TRACK on, each code of codes held 10 ns, the
    sign test's flag from test_at, where its first step puts the code 4 above."""
    time_ns = np.arange(0.0, stop_ns + step_ns / 2, step_ns)
    index = np.clip(((time_ns - TRACK_NS) // 10).astype(int), 0, len(codes) - 1)
    fine = np.array(codes)[index]
    testing = np.zeros(time_ns.size, dtype=bool) if test_at is None else time_ns >= test_at
    fine = np.where(testing, fine + 4, fine)
    return {"time": time_ns * 1e-9, "fine": fine, "coarse": np.full(time_ns.size, coarse),
            "state": np.where(time_ns < TRACK_NS, 1, 3), "locked": np.zeros(time_ns.size, dtype=bool),
            "testing": testing}


def test_record_runs_from_track_to_the_first_sign_test():
    rec = compare.code_record(sampled(WALK, test_at=122.0))
    assert rec.track_ns == pytest.approx(TRACK_NS) and rec.end_ns == pytest.approx(122.0) and rec.tested
    assert rec.codes.tolist() == WALK[:12]
    assert rec.times_ns.tolist() == pytest.approx(TRACK_NS + 10.0 * np.arange(12))


def test_record_without_a_sign_test_runs_to_the_end():
    rec = compare.code_record(sampled(WALK))
    assert rec.end_ns == pytest.approx(140.0) and not rec.tested
    assert rec.codes.tolist() == WALK


def test_the_sign_test_leaves_the_settling_time_alone():
    tested = compare.code_record(sampled(WALK, test_at=122.0))
    plain = compare.code_record(sampled(WALK, stop_ns=122.0))
    t, errors = cycles(plain, stop_ns=150.0)
    assert compare.step_response(tested, t, errors, LSB_PS).settling_ns == pytest.approx(
        compare.step_response(plain, t, errors, LSB_PS).settling_ns)


def test_bad_traces_fail():
    trace = sampled(WALK, test_at=122.0)
    with pytest.raises(ValueError, match="never entered TRACK"):
        compare.code_record(dict(trace, state=np.ones_like(trace["state"])))
    moved = trace["coarse"].copy()
    moved[60:70] = 23
    with pytest.raises(ValueError, match="one band"):
        compare.code_record(dict(trace, coarse=moved))
    moved = trace["coarse"].copy()
    moved[130:] = 23
    assert compare.code_record(dict(trace, coarse=moved)).codes.tolist() == WALK[:12]
    with pytest.raises(ValueError, match="never decrease"):
        compare.code_record(dict(trace, time=trace["time"][::-1]))
    with pytest.raises(ValueError, match="no testing"):
        compare.code_record({key: value for key, value in trace.items() if key != "testing"})
    with pytest.raises(ValueError, match="2 or more"):
        compare.code_record({key: value[:0] for key, value in trace.items()})
    with pytest.raises(ValueError, match="whole numbers"):
        compare.code_record(dict(trace, fine=trace["fine"] + 0.5))


# the model's own turning pair

def test_turning_pair_in_any_order():
    shares = {20: 1.0, 21: 1.0, 22: 0.75, 23: 0.0, 24: 0.25}
    assert compare.turning_pair(shares) == (22, 23)
    assert compare.turning_pair(dict(reversed(list(shares.items())))) == (22, 23)
    assert compare.turning_pair({20: 0.0, 21: 1.0}) is None
    assert compare.turning_pair({20: 1.0, 22: 0.0}) is None
    assert compare.turning_pair({20: 1.0, 21: 0.0, 22: 1.0, 23: 0.0}) is None


def test_model_pair_straddles_the_offset():
    params = dataclasses.replace(LoopParams(), bbpd_window_ps=0.0)
    line = Line(params)
    target = PERIOD_PS + params.bbpd_offset_ps
    coarse = line.band_for(target)
    low, high = compare.model_pair(params, PERIOD_PS, coarse)
    assert high == low + 1
    vreg = params.vreg0_v + params.ldo_dc_error_v
    assert line.delay_ps(coarse, low, vreg) < target < line.delay_ps(coarse, high, vreg)

    # a later sample time moves the pair up, by about 2 ps of the line
    later = compare.model_pair(dataclasses.replace(params, bbpd_offset_ps=params.bbpd_offset_ps + 2.0), PERIOD_PS, coarse)
    assert later[0] > low


def test_fixed_code_votes_refuse_a_bad_count():
    with pytest.raises(ValueError):
        compare.fixed_code_votes(LoopParams(), PERIOD_PS, 20, [30], edges=8, counted=16)


# model error

def test_model_error_in_both_orders():
    assert model_error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert model_error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert model_error_pct(100.0, 80.0) == pytest.approx(25.0)
    assert model_error_pct(80.0, 120.0) == pytest.approx(100 / 3)


def test_model_error_refuses_a_settling_time_that_is_not_positive():
    for settling in (0.0, -10.0, float("nan")):
        with pytest.raises(ValueError):
            model_error_pct(100.0, settling)
    with pytest.raises(ValueError):
        model_error_pct(-1.0, 100.0)


# the line shared with the settling run

WEIGHTS = [0.61, 1.19, 2.43, 4.85, 9.62, 19.4]


def test_lock_band_params_follow_the_behavioural_line():
    fit = LineFit(coarse0=24, d0_ps=188.3, weights_ps=WEIGHTS, band_step_ps=8.7, vreg0=0.598, kv_per_v=-0.42)
    params = params_from_lock_band(24, 188.3, WEIGHTS, 8.7, -0.42, 0.598, vdd_v=0.665, bbpd_offset_ps=-0.9)
    line = Line(params)
    for coarse, fine, vreg in ((24, 0, None), (24, 63, None), (24, 37, 0.58), (23, 12, 0.61), (26, 50, 0.60),
                               (22, 5, 0.62)):
        assert line.delay_ps(coarse, fine, vreg) == pytest.approx(fit.delay_ps(coarse, fine, vreg), rel=1e-12)

    # geometric past two bands, with the band step at the join
    assert line.delay_ps(27, 0) == pytest.approx((188.3 - 2 * 8.7) * (188.3 - 2 * 8.7) / (188.3 - 8.7), rel=1e-12)
    assert line.delay_ps(21, 0) == pytest.approx((188.3 + 2 * 8.7) * (1 + 8.7 / (188.3 + 2 * 8.7)), rel=1e-12)
    assert params.bbpd_offset_ps == -0.9
    assert params.bbpd_window_ps == LoopParams().bbpd_window_ps
    # the regulator's target at the corner's own supply is the fitted vreg
    assert params.vdd0_v == 0.665
    assert Regulator(params).target_v(True, 0.665) == pytest.approx(0.598, abs=1e-12)


def test_lock_band_params_stay_positive_far_from_the_lock_band():
    line = Line(params_from_lock_band(4, 188.3, WEIGHTS, 8.7, 0.0, 0.6, vdd_v=0.7))
    delays = [line.delay_ps(coarse, 0) for coarse in range(32)]
    assert min(delays) > 0
    assert all(longer > shorter for longer, shorter in zip(delays, delays[1:]))


def test_lock_band_params_refuse_bad_fits():
    with pytest.raises(ValueError, match="lock band"):
        params_from_lock_band(32, 188.3, WEIGHTS, 8.7, 0.0, 0.6, vdd_v=0.7)
    with pytest.raises(ValueError, match="bit weights"):
        params_from_lock_band(24, 188.3, WEIGHTS[:5], 8.7, 0.0, 0.6, vdd_v=0.7)
    with pytest.raises(ValueError, match="positive"):
        params_from_lock_band(24, 188.3, WEIGHTS, -8.7, 0.0, 0.6, vdd_v=0.7)
    with pytest.raises(ValueError, match="at fine 0"):
        params_from_lock_band(4, 10.0, WEIGHTS, 8.7, 0.0, 0.6, vdd_v=0.7)
    with pytest.raises(ValueError, match="supply"):
        params_from_lock_band(24, 188.3, WEIGHTS, 8.7, 0.0, 0.6, vdd_v=float("nan"))
    with pytest.raises(TypeError):
        params_from_lock_band(24, 188.3, WEIGHTS, 8.7, 0.0, 0.6)


# the model's warm start

PERIOD_PS = 1000 / 4.8
SETTLING_AFTER_LOCKED_NS = 30.0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@pytest.fixture(scope="module", params=[6, -6], ids=["plus6", "minus6"])
def warm(request, tmp_path_factory):
    """A warm start 6 codes beyond the model's own pair, above or below, with no metastable window."""
    params = dataclasses.replace(LoopParams(), bbpd_window_ps=0.0)
    line = Line(params)
    coarse = line.band_for(PERIOD_PS + params.bbpd_offset_ps)
    pair = compare.model_pair(params, PERIOD_PS, coarse)
    preset = pair[1] + request.param if request.param > 0 else pair[0] + request.param
    before = cpu_seconds()
    trace = run_warm_start(params, PERIOD_PS, coarse, preset, stop_ns=400.0, build_dir=tmp_path_factory.mktemp("warm"))
    return request.param, coarse, preset, trace, cpu_seconds() - before


def test_warm_start_locks_and_settles(warm):
    offset, coarse, preset, trace, cpu = warm
    rec = compare.code_record(trace)
    line = Line(LoopParams())
    lsb = line.delay_ps(coarse, 1) - line.delay_ps(coarse, 0)
    response = compare.step_response(rec, trace["cycle_time"] * 1e9, trace["cycle_error_ps"], lsb)
    print(f"preset {offset:+d}: TRACK at {rec.track_ns:.1f} ns, sign test {rec.end_ns - rec.track_ns:.1f} ns later, "
          f"settling {response.settling_ns:.1f} ns, {cpu:.1f} s CPU")

    # six updates of four lclk cycles to the dither's nearer code, and a sign test and LOCKED after it
    update_ns = 4 * 8 * PERIOD_PS / 1e3
    assert 6 * update_ns <= response.settling_ns <= 7 * update_ns
    assert response.walk_codes == 7
    assert rec.tested and bool(np.any(trace["locked"]))
    assert set(trace["coarse"][trace["state"] >= 3].tolist()) == {coarse}
    assert rec.codes[0] == preset
    assert rec.codes[1] - rec.codes[0] == (-1 if offset > 0 else 1)
    assert len(response.dither_codes) == 2
    assert trace["cycle_time"].size == trace["cycle_error_ps"].size > 1000


def test_warm_start_without_a_build_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "HARNESS", compare.HARNESS + [tmp_path / "missing.sv"])
    with pytest.raises(CompareError, match="did not build"):
        run_warm_start(LoopParams(), PERIOD_PS, 25, 40, build_dir=tmp_path)


def test_warm_start_that_leaves_no_trace_raises(tmp_path):
    with pytest.raises(CompareError, match="trace"):
        run_warm_start(LoopParams(), PERIOD_PS, 25, 40, stop_ns=0.5, build_dir=tmp_path)
