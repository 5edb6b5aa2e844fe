"""Jitter of tap 8 against the clean clock source, and the ripple read on a node."""

import math

import numpy as np

from .measure import MeasureError, _finite, _increasing, _positive, _vector

EDGES = ("rise", "fall")


def edge_errors(source_edges, tap_edges, period, start, stop):
    """Time of each tap edge less the source edge that launched it, with the mean removed, for the
    source edges in [start, stop). Tap edges are paired with consecutive source edges from the
    latest source edge before the first tap edge, so a latency of whole periods drops out with the
    mean. Returns (source edge times, errors, mean latency)."""
    source = _vector("source_edges", source_edges, least=2)
    taps = _vector("tap_edges", tap_edges, least=2)
    _increasing("source_edges", source)
    _increasing("tap_edges", taps)
    period = _positive("period", period)
    start = _finite("start", start)
    stop = _finite("stop", stop)
    if stop <= start:
        raise MeasureError(f"stop {stop} must come after start {start}")

    # The source is ideal, so its edges must be exactly periodic.
    if np.ptp(np.diff(source)) > 1e-3 * period or abs(np.mean(np.diff(source)) - period) > 1e-3 * period:
        raise MeasureError(f"source edges are not spaced by the period {period:.4g} s")

    # One tap edge a period, or an edge is missing or doubled.
    gaps = np.diff(taps)
    bad = np.flatnonzero((gaps < 0.5 * period) | (gaps > 1.5 * period))
    if bad.size:
        raise MeasureError(f"tap edges {bad[0]} and {bad[0] + 1} are {gaps[bad[0]]:.4g} s apart, not about a period")

    first = int(np.searchsorted(source, taps[0], side="right")) - 1
    if first < 0:
        raise MeasureError("the first tap edge comes before every source edge")
    count = min(taps.size, source.size - first)
    delays = taps[:count] - source[first:first + count]
    launched = source[first:first + count]
    inside = (launched >= start) & (launched < stop)
    wanted = int(np.count_nonzero((source >= start) & (source < stop)))
    if wanted < 2 or np.count_nonzero(inside) != wanted:
        raise MeasureError(f"{np.count_nonzero(inside)} of the {wanted} source edges in the window reached the tap")
    latency = float(np.mean(delays[inside]))
    return launched[inside], delays[inside] - latency, latency


def jitter_pp(source, taps, period, start, stop):
    """Peak-to-peak error of each tap edge polarity over [start, stop) and the worse of the two.

    source and taps map "rise" and "fall" to edge times. Returns ({edge: pp}, worse edge)."""
    found = {}
    for edge in EDGES:
        if edge not in source or edge not in taps:
            raise MeasureError(f"no {edge} edges")
        _, errors, _ = edge_errors(source[edge], taps[edge], period, start, stop)
        found[edge] = float(np.ptp(errors))
    return found, max(EDGES, key=lambda edge: found[edge])


def worst_case(figures):
    """The label with the largest figure and that figure, from {label: figure}."""
    if not figures:
        raise MeasureError("no figures to compare")
    for label, value in figures.items():
        _finite(f"figure of {label}", value)
    label = max(figures, key=lambda name: figures[name])
    return label, float(figures[label])


def tone(t, v, frequency, start, stop):
    """Mean and peak-to-peak amplitude of the sine at frequency in v over [start, stop), a whole
    number of its periods, by a least-squares fit of a constant and a sine and cosine."""
    t = _vector("t", t, least=4)
    v = _vector("v", v, least=4)
    if t.shape != v.shape:
        raise MeasureError(f"t has {t.size} samples and v has {v.size}")
    _increasing("t", t)
    frequency = _positive("frequency", frequency)
    start = _finite("start", start)
    stop = _finite("stop", stop)
    cycles = (stop - start) * frequency
    if cycles < 0.99 or abs(cycles - round(cycles)) > 0.01:
        raise MeasureError(f"the window holds {cycles:.3f} periods of the tone, not a whole number")
    inside = (t >= start) & (t < stop)
    if np.count_nonzero(inside) < 4 or t[inside][0] - start > 0.01 / frequency or stop - t[inside][-1] > 0.01 / frequency:
        raise MeasureError("the samples do not cover the window")

    # Samples come at uneven steps, so each is weighted by the time it stands for.
    span, values = t[inside], v[inside]
    weights = np.gradient(span)
    phase = 2 * math.pi * frequency * span
    basis = np.column_stack([np.ones_like(span), np.sin(phase), np.cos(phase)])
    root = np.sqrt(weights)
    fit, *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    return float(fit[0]), float(2 * math.hypot(fit[1], fit[2]))
