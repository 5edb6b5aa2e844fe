import math

import numpy as np
import pytest

from dllbench import supply
from dllbench.measure import MeasureError

PERIOD = 208.333e-12
RIPPLE_HZ = 100e6
LATENCY = 150e-12


def source_edges(count=300, first=0.1e-9):
    return first + PERIOD * np.arange(count)


def tap_edges(source, amplitude, offset=0.0):
    """Tap edges a latency after each source edge, moved by a sine at the ripple frequency."""
    return source + LATENCY + offset + amplitude * np.sin(2 * math.pi * RIPPLE_HZ * source)


def window():
    return 5e-9, 15e-9


# edge errors

def test_sine_modulation_gives_its_peak_to_peak():
    source = source_edges(100)
    _, errors, latency = supply.edge_errors(source, tap_edges(source, 1.5e-12), PERIOD, *window())
    assert np.ptp(errors) == pytest.approx(3.0e-12, rel=0.02)
    assert latency == pytest.approx(LATENCY, abs=0.05e-12)
    assert np.mean(errors) == pytest.approx(0, abs=1e-18)


def test_sign_follows_the_tap_not_the_source():
    source = source_edges(100)
    launched, errors, _ = supply.edge_errors(source, tap_edges(source, 1.5e-12), PERIOD, *window())
    crest = np.argmin(np.abs(launched - 1.25 / RIPPLE_HZ))
    assert errors[crest] == pytest.approx(1.5e-12, abs=0.05e-12)


def test_latency_of_more_than_a_period_pairs_with_the_launching_edge_class():
    source = source_edges(100)
    taps = tap_edges(source, 1.0e-12, offset=PERIOD)
    _, errors, latency = supply.edge_errors(source, taps, PERIOD, *window())
    assert np.ptp(errors) == pytest.approx(2.0e-12, rel=0.02)
    # pairing drops whole periods, so the latency is read within one period
    assert latency == pytest.approx(LATENCY, abs=0.05e-12)


def test_missing_tap_edge_fails():
    source = source_edges(100)
    taps = np.delete(tap_edges(source, 1e-12), 40)
    with pytest.raises(MeasureError, match="not about a period"):
        supply.edge_errors(source, taps, PERIOD, *window())


def test_tap_edges_that_stop_before_the_window_ends_fail():
    source = source_edges(100)
    taps = tap_edges(source, 1e-12)[:60]
    with pytest.raises(MeasureError, match="reached the tap"):
        supply.edge_errors(source, taps, PERIOD, *window())


def test_uneven_source_fails():
    source = source_edges(100)
    taps = tap_edges(source, 1e-12)
    bent = source.copy()
    bent[50:] += 1e-12
    with pytest.raises(MeasureError, match="not spaced by the period"):
        supply.edge_errors(bent, taps, PERIOD, *window())


@pytest.mark.parametrize("garbled", [[], [1e-9], [1e-9, float("nan"), 2e-9], "edges", [3e-9, 2e-9, 1e-9]])
def test_garbled_tap_edges_fail(garbled):
    with pytest.raises(MeasureError):
        supply.edge_errors(source_edges(100), garbled, PERIOD, *window())


def test_empty_window_fails():
    source = source_edges(100)
    with pytest.raises(MeasureError):
        supply.edge_errors(source, tap_edges(source, 1e-12), PERIOD, 15e-9, 5e-9)


# worse edge and worse frequency

def test_jitter_takes_the_worse_edge_in_either_order():
    source = source_edges(100)
    small, large = tap_edges(source, 0.5e-12), tap_edges(source, 2.0e-12)
    for rise, fall, worse in ((small, large, "fall"), (large, small, "rise")):
        found, edge = supply.jitter_pp({"rise": source, "fall": source}, {"rise": rise, "fall": fall}, PERIOD, *window())
        assert edge == worse
        assert found[edge] == pytest.approx(4.0e-12, rel=0.02)


def test_jitter_needs_both_edges():
    source = source_edges(100)
    with pytest.raises(MeasureError, match="no fall edges"):
        supply.jitter_pp({"rise": source}, {"rise": tap_edges(source, 1e-12)}, PERIOD, *window())


def test_worst_case_picks_the_larger_in_either_order():
    assert supply.worst_case({"3g2": 1.2, "4g8": 2.5}) == ("4g8", 2.5)
    assert supply.worst_case({"3g2": 2.5, "4g8": 1.2}) == ("3g2", 2.5)


@pytest.mark.parametrize("figures", [{}, {"3g2": float("nan"), "4g8": 1.0}, {"3g2": "x"}])
def test_worst_case_fails_on_missing_or_garbled(figures):
    with pytest.raises(MeasureError):
        supply.worst_case(figures)


# tone

def test_tone_reads_mean_and_peak_to_peak():
    t = np.sort(np.concatenate([np.linspace(0, 12e-9, 3001), np.linspace(2e-9, 3e-9, 400)[1:-1]]))
    v = 0.6 + 0.004 * np.sin(2 * math.pi * RIPPLE_HZ * t + 0.7) + 0.002 * np.sin(2 * math.pi * 4.8e9 * t)
    mean, pp = supply.tone(t, v, RIPPLE_HZ, 1e-9, 11e-9)
    assert mean == pytest.approx(0.6, abs=1e-5)
    assert pp == pytest.approx(0.008, rel=0.01)


def test_tone_needs_whole_periods_and_covered_window():
    t = np.linspace(0, 12e-9, 3001)
    v = 0.6 + 0.004 * np.sin(2 * math.pi * RIPPLE_HZ * t)
    with pytest.raises(MeasureError, match="whole number"):
        supply.tone(t, v, RIPPLE_HZ, 1e-9, 6e-9)
    with pytest.raises(MeasureError, match="cover"):
        supply.tone(t[t < 8e-9], v[t < 8e-9], RIPPLE_HZ, 1e-9, 11e-9)
    with pytest.raises(MeasureError):
        supply.tone(t, v[:-1], RIPPLE_HZ, 1e-9, 11e-9)
