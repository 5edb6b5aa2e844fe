"""Loop model: bang-bang and false-lock detectors, activity divider."""

import dataclasses

import numpy as np
import pytest

from model import Activity, Bbpd, Fld, Line, LoopParams, Taps, bbpd_early, fld_decision, tap_reads_high

PERIOD = 208.333


def steady_taps(params, delay_ps, period_ps=PERIOD, edges=12):
    """A line that has carried the same delay for a while; the next reference edge is at edges * T."""
    taps = Taps(Line(params))
    for n in range(edges):
        taps.launch(n * period_ps, delay_ps, period_ps / 2)
    return taps, edges * period_ps


def fld_equation(ratio, taps=(2, 3, 5)):
    delay = ratio * PERIOD
    return fld_decision([int(tap_reads_high(k * delay / 8, PERIOD)) for k in taps])


def fld_model(ratio, taps=(2, 3, 5)):
    params = dataclasses.replace(LoopParams(), fld_taps=taps)
    delay = ratio * PERIOD
    line, now = steady_taps(params, delay)
    return fld_decision(Fld(params).sample(line, now))


# false-lock detector

@pytest.mark.parametrize("ratio, decision", [(0.7, "short"), (1.0, "window"), (1.5, "long"), (2.5, "long"),
                                             (3.9, "long")])
def test_fld_regions(ratio, decision):
    assert fld_equation(ratio) == decision
    assert fld_model(ratio) == decision


def test_fld_window_edges_are_the_tables():
    # window from 0.8 to 4/3 of a period, with no advance term
    for ratio, decision in [(0.79, "short"), (0.81, "window"), (1.32, "window"), (1.34, "long")]:
        assert fld_equation(ratio) == decision
        assert fld_model(ratio) == decision
    assert LoopParams().fld_taps == (2, 3, 5)


def test_fld_on_the_first_cut_taps_moves_the_window():
    # taps 1, 2 and 4 at tap 0 put the window at 1 to 2 periods, so lock sits on its lower edge
    assert fld_model(0.99, (1, 2, 4)) == "short"
    assert fld_model(1.1, (1, 2, 4)) == "window"
    assert fld_model(1.1) == "window"


def test_fld_reads_taps_in_bus_order():
    params = dataclasses.replace(LoopParams(), fld_taps=(5, 3, 2))
    line, now = steady_taps(params, PERIOD)
    assert Fld(params).sample(line, now) == (1, 0, 0)


def test_fld_garbled_inputs_raise():
    with pytest.raises(ValueError):
        fld_decision((1, 0))
    with pytest.raises(ValueError):
        tap_reads_high(50.0, -PERIOD)
    with pytest.raises(ValueError):
        dataclasses.replace(LoopParams(), fld_taps=(2, 3, 9))


# bang-bang detector

def decide(delay_ps, offset_ps=0.0, window_ps=0.0, seed=1, random=False):
    params = dataclasses.replace(LoopParams(), bbpd_offset_ps=offset_ps, bbpd_window_ps=window_ps)
    line, now = steady_taps(params, delay_ps)
    return Bbpd(params, np.random.default_rng(seed), random=random).decide(line, now)


def test_bbpd_short_line_is_early_and_long_line_is_late():
    assert decide(PERIOD - 5) == 1
    assert decide(PERIOD + 5) == 0
    assert bbpd_early(PERIOD - 5, PERIOD, 0.0)
    assert not bbpd_early(PERIOD + 5, PERIOD, 0.0)


def test_bbpd_offset_moves_the_threshold_by_its_sign():
    # threshold at T - 0.75 ps
    assert decide(PERIOD - 0.5, offset_ps=-0.75) == 0
    assert decide(PERIOD - 1.0, offset_ps=-0.75) == 1
    assert decide(PERIOD + 0.5, offset_ps=+0.75) == 1
    assert decide(PERIOD + 1.0, offset_ps=+0.75) == 0
    assert bbpd_early(PERIOD - 1.0, PERIOD, -0.75) and not bbpd_early(PERIOD - 0.5, PERIOD, -0.75)


def test_bbpd_alone_would_hold_a_line_of_two_periods():
    assert decide(2 * PERIOD - 5) == 1
    assert decide(2 * PERIOD + 5) == 0


def test_bbpd_window_is_random_inside_and_repeatable():
    inside = [decide(PERIOD + 0.1, window_ps=0.6, seed=seed) for seed in range(400)]
    assert 150 < sum(inside) < 250
    assert [decide(PERIOD + 0.1, window_ps=0.6, seed=seed) for seed in range(400)] == inside
    assert all(decide(PERIOD + 0.4, window_ps=0.6, seed=seed) == 0 for seed in range(50))
    assert all(decide(PERIOD - 0.4, window_ps=0.6, seed=seed) == 1 for seed in range(50))


def test_random_bbpd_ignores_the_line():
    params = LoopParams()
    line, now = steady_taps(params, PERIOD - 20)
    detector = Bbpd(params, np.random.default_rng(5), random=True)
    decisions = [detector.decide(line, now) for _ in range(400)]
    assert 150 < sum(decisions) < 250


def test_bbpd_negative_period_raises():
    with pytest.raises(ValueError):
        bbpd_early(200.0, -PERIOD, 0.0)
    with pytest.raises(ValueError):
        dataclasses.replace(LoopParams(), bbpd_window_ps=-0.1)


# activity

def test_activity_toggles_every_32_edges():
    activity = Activity(64)
    levels = [activity.edge() for _ in range(128)]
    assert levels[30] == 0 and levels[31] == 1
    assert levels[62] == 1 and levels[63] == 0
    assert sum(levels) == 64
