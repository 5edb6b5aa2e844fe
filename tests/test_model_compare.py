"""Loop model against the settling run: settling time of a warm start, and the line they share."""

import resource

import numpy as np
import pytest

from dllbench.behaviour import LineFit
from model import Line, LoopParams
from model import compare
from model.compare import CompareError, model_error_pct, run_warm_start, settling_time_ns, trace_from_settling
from model.fit import params_from_lock_band

# 38 down to 31, then a dither of 31 and 32 from LOCKED at 70 ns; the end marker repeats the last code
TIMES = [0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 110, 120, 130]
CODES = [38, 37, 36, 35, 34, 33, 32, 31, 32, 31, 32, 31, 32, 32]


# settling time

def test_known_trace_settles_at_the_first_code_inside_the_band():
    assert settling_time_ns(TIMES, CODES, 0.0, 70.0) == pytest.approx(60.0)
    assert settling_time_ns(TIMES, CODES, 5.0, 70.0) == pytest.approx(55.0)


def test_an_excursion_after_the_candidate_moves_the_answer():
    codes = CODES[:10] + [34, 32, 31, 31]
    assert settling_time_ns(TIMES, codes, 0.0, 70.0) == pytest.approx(110.0)
    late = CODES[:12] + [34, 34]
    with pytest.raises(ValueError, match="end of the trace"):
        settling_time_ns(TIMES, late, 0.0, 70.0)
    assert settling_time_ns(TIMES, late, 0.0, 70.0, end_ns=120.0) == pytest.approx(60.0)


def test_rising_trace_settles_the_same_way():
    codes = [64 - 1 - code for code in CODES]
    assert settling_time_ns(TIMES, codes, 0.0, 70.0) == pytest.approx(60.0)


def test_dither_mean_is_weighted_by_time_held():
    # By time the mean is 31.1, so 33 is outside and 32 inside; by count it would be 32, all inside.
    times = [0, 10, 20, 30, 40, 50, 100, 102, 104]
    codes = [38, 36, 34, 33, 32, 31, 33, 32, 32]
    assert settling_time_ns(times, codes, 0.0, 50.0) == pytest.approx(102.0)


def test_a_trace_settled_at_track_gives_zero():
    assert settling_time_ns([0, 10, 20, 30], [31, 32, 31, 31], 0.0, 10.0) == 0.0


def test_bad_traces_raise():
    with pytest.raises(ValueError, match="order"):
        settling_time_ns(TIMES, CODES, 70.0, 0.0)
    with pytest.raises(ValueError, match="never LOCKED"):
        settling_time_ns(TIMES, CODES, 0.0, None)
    with pytest.raises(ValueError, match="never LOCKED"):
        settling_time_ns(TIMES, CODES, 0.0, float("nan"))
    with pytest.raises(ValueError, match="increase"):
        settling_time_ns(CODES, TIMES, 0.0, 70.0)
    with pytest.raises(ValueError, match="increase"):
        settling_time_ns([0, 10, 10, 30], [33, 32, 31, 31], 0.0, 10.0)
    with pytest.raises(ValueError, match="2 or more"):
        settling_time_ns([], [], 0.0, 0.0)
    with pytest.raises(ValueError, match="2 or more"):
        settling_time_ns(TIMES, CODES[:-1], 0.0, 70.0)
    with pytest.raises(ValueError, match="whole numbers"):
        settling_time_ns(TIMES, [code + 0.5 for code in CODES], 0.0, 70.0)
    with pytest.raises(ValueError, match="outside the trace"):
        settling_time_ns(TIMES, CODES, 0.0, 70.0, end_ns=140.0)


# a sampled trace as the settling run's analysis leaves it

def sampled(fine_by_ns, start_ns=25.0, locked_ns=70.0, step_ns=0.5, stop_ns=130.0, coarse=24):
    time_ns = np.arange(0.0, stop_ns + step_ns / 2, step_ns)
    fine = np.array([fine_by_ns(t) for t in time_ns])
    state = np.where(time_ns < start_ns, 1, np.where(time_ns < locked_ns, 3, 4))
    return {"time": time_ns * 1e-9, "fine": fine, "coarse": np.full(time_ns.size, coarse), "state": state,
            "locked": time_ns >= locked_ns}


def staircase(t_ns):
    return CODES[min(int(t_ns // 10), len(CODES) - 1)]


def test_trace_from_settling_keeps_the_changes_from_track():
    times, codes, start, locked = trace_from_settling(sampled(staircase))
    assert start == pytest.approx(25.0)
    assert locked == pytest.approx(70.0)
    assert times.tolist() == pytest.approx([25, 30, 40, 50, 60, 70, 80, 90, 100, 110, 120, 130])
    assert codes.tolist() == [36, 35, 34, 33, 32, 31, 32, 31, 32, 31, 32, 32]
    assert settling_time_ns(times, codes, start, locked) == pytest.approx(35.0)


def test_bad_settling_traces_raise():
    trace = sampled(staircase)
    with pytest.raises(ValueError, match="never entered TRACK"):
        trace_from_settling(dict(trace, state=np.ones_like(trace["state"])))
    with pytest.raises(ValueError, match="never LOCKED"):
        trace_from_settling(dict(trace, locked=np.zeros_like(trace["locked"])))
    dropped = trace["locked"].copy()
    dropped[-5:] = False
    with pytest.raises(ValueError, match="not held"):
        trace_from_settling(dict(trace, locked=dropped))
    moved = trace["coarse"].copy()
    moved[-5:] = 23
    with pytest.raises(ValueError, match="one band"):
        trace_from_settling(dict(trace, coarse=moved))
    with pytest.raises(ValueError, match="never decrease"):
        trace_from_settling(dict(trace, time=trace["time"][::-1]))
    with pytest.raises(ValueError, match="no locked"):
        trace_from_settling({key: trace[key] for key in ("time", "fine", "coarse", "state")})
    with pytest.raises(ValueError, match="2 or more"):
        trace_from_settling({key: value[:0] for key, value in trace.items()})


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
    params = params_from_lock_band(24, 188.3, WEIGHTS, 8.7, -0.42, 0.598, bbpd_offset_ps=-0.9)
    line = Line(params)
    for coarse, fine, vreg in ((24, 0, None), (24, 63, None), (24, 37, 0.58), (23, 12, 0.61), (26, 50, 0.60),
                               (22, 5, 0.62)):
        assert line.delay_ps(coarse, fine, vreg) == pytest.approx(fit.delay_ps(coarse, fine, vreg), rel=1e-12)

    # geometric past two bands, with the band step at the join
    assert line.delay_ps(27, 0) == pytest.approx((188.3 - 2 * 8.7) * (188.3 - 2 * 8.7) / (188.3 - 8.7), rel=1e-12)
    assert line.delay_ps(21, 0) == pytest.approx((188.3 + 2 * 8.7) * (1 + 8.7 / (188.3 + 2 * 8.7)), rel=1e-12)
    assert params.bbpd_offset_ps == -0.9
    assert params.bbpd_window_ps == LoopParams().bbpd_window_ps


def test_lock_band_params_stay_positive_far_from_the_lock_band():
    line = Line(params_from_lock_band(4, 188.3, WEIGHTS, 8.7, 0.0, 0.6))
    delays = [line.delay_ps(coarse, 0) for coarse in range(32)]
    assert min(delays) > 0
    assert all(longer > shorter for longer, shorter in zip(delays, delays[1:]))


def test_lock_band_params_refuse_bad_fits():
    with pytest.raises(ValueError, match="lock band"):
        params_from_lock_band(32, 188.3, WEIGHTS, 8.7, 0.0, 0.6)
    with pytest.raises(ValueError, match="bit weights"):
        params_from_lock_band(24, 188.3, WEIGHTS[:5], 8.7, 0.0, 0.6)
    with pytest.raises(ValueError, match="positive"):
        params_from_lock_band(24, 188.3, WEIGHTS, -8.7, 0.0, 0.6)
    with pytest.raises(ValueError, match="at fine 0"):
        params_from_lock_band(4, 10.0, WEIGHTS, 8.7, 0.0, 0.6)


# the model's warm start

PERIOD_PS = 1000 / 4.8
SETTLING_AFTER_LOCKED_NS = 30.0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@pytest.fixture(scope="module", params=[6, -6], ids=["plus6", "minus6"])
def warm(request, tmp_path_factory):
    params = LoopParams()
    line = Line(params)
    target = PERIOD_PS + params.bbpd_offset_ps
    coarse = line.band_for(target)
    centre = line.lock_code(target, coarse)[1]
    before = cpu_seconds()
    trace = run_warm_start(params, PERIOD_PS, coarse, centre + request.param, stop_ns=400.0,
                           build_dir=tmp_path_factory.mktemp("warm"))
    return request.param, coarse, centre, trace, cpu_seconds() - before


def test_warm_start_locks_and_settles(warm):
    offset, coarse, centre, trace, cpu = warm
    times, codes, start, locked = trace_from_settling(trace)
    settling = settling_time_ns(times, codes, start, locked, end_ns=locked + SETTLING_AFTER_LOCKED_NS)
    print(f"preset {offset:+d}: TRACK at {start:.1f} ns, LOCKED {locked - start:.1f} ns later, "
          f"settling {settling:.1f} ns, {cpu:.1f} s CPU")

    # six updates of four lclk cycles to reach lock at the least, and no later than LOCKED
    update_ns = 4 * 8 * PERIOD_PS / 1e3
    assert 6 * update_ns <= settling <= locked - start + 1e-9
    assert settling < 1000.0
    assert set(trace["coarse"][trace["state"] >= 3].tolist()) == {coarse}
    assert codes[0] == centre + offset
    assert codes[1] - codes[0] == (-1 if offset > 0 else 1)


def test_warm_start_without_a_build_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "HARNESS", compare.HARNESS + [tmp_path / "missing.sv"])
    with pytest.raises(CompareError, match="did not build"):
        run_warm_start(LoopParams(), PERIOD_PS, 25, 40, build_dir=tmp_path)


def test_warm_start_that_leaves_no_trace_raises(tmp_path):
    with pytest.raises(CompareError, match="trace"):
        run_warm_start(LoopParams(), PERIOD_PS, 25, 40, stop_ns=0.5, build_dir=tmp_path)
