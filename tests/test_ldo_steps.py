"""Settling, excursion and schedule of the regulator step and clock-gap benches."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import ldo_gap  # noqa: E402
import ldo_steps  # noqa: E402
from dllbench import measure  # noqa: E402
from dllbench.measure import MeasureError  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402

P = 1e-9
MV = 1e-3


def held(levels, samples=200):
    """v holding one level a period, levels[k] over [k P, (k + 1) P), sampled samples times a period."""
    t = np.arange(len(levels) * samples + 1) * (P / samples)
    index = np.minimum((t / P * (1 + 1e-12)).astype(int), len(levels) - 1)
    return t, np.asarray(levels)[index]


def response(before, after, cycles_before=10):
    t, v = held([before] * cycles_before + after)
    return measure.step_response(t, v, cycles_before * P, t[-1], P, 3 * MV)


# step response

def test_step_up_known_answer():
    found = response(0.600, [0.630, 0.628, 0.6245, 0.6232, 0.622, 0.621] + [0.620] * 10)
    assert found["before"] == pytest.approx(0.600, abs=0.05 * MV)
    assert found["final"] == pytest.approx(0.620, abs=0.05 * MV)
    assert found["settle"] == pytest.approx(4 * P, abs=1e-3 * P)
    assert found["peak"] == pytest.approx(10 * MV, abs=0.1 * MV)
    assert found["peak_at"] == pytest.approx(1 * P, abs=1e-3 * P)
    assert found["overshoot"] == pytest.approx(10 * MV, abs=0.1 * MV)


def test_step_down_known_answer():
    found = response(0.620, [0.590, 0.593, 0.598, 0.599] + [0.600] * 10)
    assert found["settle"] == pytest.approx(2 * P, abs=1e-3 * P)
    assert found["peak"] == pytest.approx(-10 * MV, abs=0.1 * MV)
    assert found["overshoot"] == pytest.approx(10 * MV, abs=0.1 * MV)


def test_step_without_overshoot():
    found = response(0.600, [0.610, 0.615, 0.618] + [0.620] * 10)
    assert found["overshoot"] == pytest.approx(0.0, abs=1e-9)
    assert found["peak"] == pytest.approx(-10 * MV, abs=0.1 * MV)
    assert found["settle"] == pytest.approx(2 * P, abs=1e-3 * P)


def test_step_peak_in_both_orders():
    assert response(0.6, [0.605, 0.596] + [0.6] * 10)["peak"] == pytest.approx(5 * MV, abs=0.1 * MV)
    assert response(0.6, [0.604, 0.595] + [0.6] * 10)["peak"] == pytest.approx(-5 * MV, abs=0.1 * MV)


def test_step_inside_tolerance_settles_at_once():
    assert response(0.6, [0.602, 0.599] + [0.6] * 10)["settle"] == 0.0


def test_step_response_refuses_garbled_input():
    t, v = held([0.6] * 30)
    with pytest.raises(MeasureError):
        measure.step_response(t, np.where(t > 12 * P, np.nan, v), 10 * P, 30 * P, P, 3 * MV)
    with pytest.raises(MeasureError):
        measure.step_response(t[::-1], v, 10 * P, 30 * P, P, 3 * MV)
    with pytest.raises(MeasureError):
        measure.step_response(t, v, 10 * P, 40 * P, P, 3 * MV)
    with pytest.raises(MeasureError):
        measure.step_response(t, v, 25 * P, 30 * P, P, 3 * MV)
    with pytest.raises(MeasureError):
        measure.step_response(t, v, 10 * P, 30 * P, P, 0.0)


# excursion and the slowest step

def test_excursion_known_answer_in_both_orders():
    t, v = held([0.601, 0.605, 0.598, 0.6, 0.6])
    found = measure.excursion(t, v, 0, 5 * P, P, 0.6, 3 * MV)
    assert found["high"] == pytest.approx(5 * MV, abs=0.1 * MV)
    assert found["low"] == pytest.approx(-2 * MV, abs=0.1 * MV)
    assert found["settle"] == pytest.approx(2 * P, abs=1e-3 * P)
    t, v = held([0.599, 0.595, 0.602, 0.6, 0.6])
    found = measure.excursion(t, v, 0, 5 * P, P, 0.6, 3 * MV)
    assert found["high"] == pytest.approx(2 * MV, abs=0.1 * MV)
    assert found["low"] == pytest.approx(-5 * MV, abs=0.1 * MV)


def test_excursion_refuses_garbled_input():
    t, v = held([0.6] * 5)
    with pytest.raises(MeasureError):
        measure.excursion(t, v, 0, 0.5 * P, P, 0.6, 3 * MV)
    with pytest.raises(MeasureError):
        measure.excursion(t, v, 0, 8 * P, P, 0.6, 3 * MV)
    with pytest.raises(MeasureError):
        measure.excursion(t, v, 0, 5 * P, P, float("nan"), 3 * MV)


def test_slowest_in_both_orders():
    assert measure.slowest({"coarse_up": 1e-9, "fine_up": 2e-9}) == ("fine_up", 2e-9)
    assert measure.slowest({"coarse_up": 2e-9, "fine_up": 1e-9}) == ("coarse_up", 2e-9)
    with pytest.raises(MeasureError):
        measure.slowest({})
    with pytest.raises(MeasureError):
        measure.slowest({"coarse_up": float("nan")})


# step bench schedule

def test_alters_step_the_register_outputs():
    start = ("start", 9, 31, 0.6)
    assert ldo_steps.alters(start, ("coarse_up", 10, 31, 0.6)) == ["alter ec0 gain=0", "alter ec1 gain=1"]
    assert ldo_steps.alters(start, ("fine_up", 9, 32, 0.6)) == [
        "alter ef0 gain=0", "alter ef1 gain=0", "alter ef2 gain=0", "alter ef3 gain=0", "alter ef4 gain=0",
        "alter ef5 gain=1"]
    assert ldo_steps.alters(start, ("vref_up", 9, 31, 0.62)) == ["alter vvref dc=0.62"]
    with pytest.raises(SimulationError):
        ldo_steps.alters(start, ("nothing", 9, 31, 0.6))


def test_steps_come_back_and_miss_the_clock_edges():
    pairs = ldo_steps.steps(8)
    assert [pair[1][1:] for pair in pairs.values()] == [(8, 31, 0.6)] * 3
    assert [pair[0][1:] for pair in pairs.values()] == [(9, 31, 0.6), (8, 32, 0.6), (8, 31, 0.62)]
    for begin in (7.3e-9, 7.3e-9 + 0.2 * ldo_steps.PERIOD):
        times, stop = ldo_steps.step_times(begin, 2)
        phase = np.mod(np.array(times) - ldo_steps.CLOCK_START, ldo_steps.PERIOD) / ldo_steps.PERIOD
        assert phase == pytest.approx([0.25] * len(times), abs=1e-6)
        assert begin <= times[0] < begin + ldo_steps.PERIOD
        assert times[1] - times[0] == pytest.approx(ldo_steps.WINDOW_CYCLES * ldo_steps.PERIOD)
        assert stop - times[-1] == pytest.approx(ldo_steps.WINDOW_CYCLES * ldo_steps.PERIOD)


def test_step_run_bound_covers_search_settle_and_windows():
    searched, given = ldo_steps.run_length(2, True), ldo_steps.run_length(2, False)
    assert given < searched
    assert given > ldo_steps.FIRST_SETTLE + 2 * ldo_steps.WINDOW_CYCLES * ldo_steps.PERIOD


# clock-gap bench

def gap_data(monkeypatch, vreg_after, tap8_after=True, error=2e-12):
    monkeypatch.setattr(ldo_gap, "LOCK_CYCLES", 20)
    monkeypatch.setattr(ldo_gap, "GAP_CYCLES", 30)
    monkeypatch.setattr(ldo_gap, "AFTER_CYCLES", 30)
    stop_at, restart, end = ldo_gap.schedule()
    period = ldo_gap.PERIOD
    t = np.arange(0, end + period, 0.5e-12)
    running = (t < stop_at) | (t >= restart)
    phase = np.mod(t - ldo_gap.CLOCK_START, period) / period
    tap0 = np.where(running, np.where(phase < 0.5, 0.6, 0.0), 0.0)
    late = np.mod(t - ldo_gap.CLOCK_START - error, period) / period
    tap8 = np.where(running & (tap8_after | (t < stop_at)), np.where(late < 0.5, 0.6, 0.0), 0.0)
    vreg = np.where(t < stop_at, 0.6, np.where(t < restart, 0.602, vreg_after(t - restart)))
    return {"time": t, "v(vreg)": vreg, "v(t0p)": tap0, "v(t0n)": 0.6 - tap0, "v(t8p)": tap8, "v(t8n)": 0.6 - tap8}


def test_gap_known_answer(monkeypatch):
    data = gap_data(monkeypatch, lambda after: np.where(after < 1e-9, 0.593, 0.6005))
    found = ldo_gap.analyse(data)
    assert found["vreg_locked_v"] == pytest.approx(0.6, abs=0.01 * MV)
    assert found["vreg_gap_high_mv"] == pytest.approx(2.0, abs=0.02)
    assert found["vreg_gap_low_mv"] == pytest.approx(2.0, abs=0.02)
    assert found["vreg_after_low_mv"] == pytest.approx(-7.0, abs=0.05)
    assert found["vreg_back_ns"] == pytest.approx(5 * ldo_gap.PERIOD * 1e9, abs=1e-3)
    assert found["vreg_end_error_mv"] == pytest.approx(0.5, abs=0.02)
    assert found["phase_error_before_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["phase_error_after_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["tap8_edges_after"] == ldo_gap.READ_CYCLES


def test_gap_dead_line_fails(monkeypatch):
    data = gap_data(monkeypatch, lambda after: np.full_like(after, 0.6), tap8_after=False)
    with pytest.raises(SimulationError):
        ldo_gap.analyse(data)


def test_gap_pacing_leaves_the_gap_free(monkeypatch):
    monkeypatch.setattr(ldo_gap, "GAP_CYCLES", 1440)
    stop_at, restart, end = ldo_gap.schedule()
    assert restart - stop_at == pytest.approx(300e-9)
    times = ldo_gap.pace_times()
    assert np.all(np.diff(times) > 0)
    steps = np.diff(times)
    assert np.max(steps[times[1:] < stop_at]) == pytest.approx(ldo_gap.PACE)
    assert np.max(steps[times[1:] > restart]) == pytest.approx(ldo_gap.PACE)
    inside = (times > stop_at + ldo_gap.QUIET_AFTER) & (times < restart - ldo_gap.PACE)
    assert not np.any(inside)
    assert times[-1] >= end


def test_step_deck_is_a_session_deck(monkeypatch):
    monkeypatch.setattr(ldo_steps.ngspice, "header_lines", lambda: [".include 'header.spice'"])
    start = {node: 0.4 for node in ldo_steps.fixed.state_names().values()}
    text = ldo_steps.deck(9, 24, start)
    assert ".control" not in text and "tran" not in text
    assert f"coarse=9 fine=24 per={ldo_steps.PERIOD:.9g}" in text
    saved = (Path(ldo_steps.DECK).read_text())
    assert all(vector in saved for vector in ldo_steps.lockfind.VECTORS + tuple(ldo_steps.SAVED))


def test_gap_deck_saves_what_the_finder_and_the_gap_run_read():
    saved = Path(ldo_gap.DECK).read_text()
    assert all(vector in saved for vector in ldo_gap.lockfind.VECTORS + tuple(ldo_gap.SAVED))
