"""The FLD's window: its decision against D/T, with the taps from line stages and refc from the clock input."""

import numpy as np

from . import measure

SHORT, WINDOW, LONG = "short", "window", "long"
TAPS = (1, 2, 4)


def decision(q2, q3, q5):
    """The plan's table: q2 or q3 high is too long, else q5 high is the window, else too short."""
    if q2 or q3:
        return LONG
    return WINDOW if q5 else SHORT


def tap_delays(dt, period):
    """Delay of taps 1, 2 and 4 after tap 0 for a line delay of dt periods, folded into one period."""
    return [(k * dt / 8 % 1.0) * period for k in TAPS]


def sweep(low, high, step):
    """D/T up from low to high and down again, one cycle each."""
    up = np.arange(low, high + step / 2, step)
    return np.concatenate([up, up[::-1]])


def samples(t, refc, q, vdd, period, starts):
    """Per cycle from each start: the three samples (q2, q3, q5) read half a period after refc rises."""
    rises = measure.crossings(t, refc, vdd / 2, "rise")
    found = []
    for start in starts:
        c = rises[(rises > start) & (rises < start + period)]
        if not c.size:
            raise measure.MeasureError(f"cycle from {start * 1e9:.3f} ns: no refc edge")
        when = c[0] + period / 2
        if when > t[-1]:
            raise measure.MeasureError(f"cycle from {start * 1e9:.3f} ns: the run ends before the samples")
        found.append(tuple(bool(np.interp(when, t, wave) > vdd / 2) for wave in q))
    return found


def edge(dts, decisions, below, above):
    """D/T where the decision turns from below to above, on the sweep up and on the sweep down.

    The first half of dts must rise and the second fall. In each half every cycle must read below
    under one point and above over it; the edge of a half is the midpoint of the two D/T either
    side. Returns (mean of the halves, up half less down half)."""
    dts = np.asarray(dts, dtype=float)
    if dts.size != len(decisions) or dts.size < 4 or dts.size % 2:
        raise measure.MeasureError(f"{dts.size} D/T values and {len(decisions)} decisions")
    if not np.all(np.isfinite(dts)):
        raise measure.MeasureError("a D/T value is not finite")
    half = dts.size // 2
    found = []
    for values, read in ((dts[:half], list(decisions[:half])), (dts[half:][::-1], list(decisions[half:])[::-1])):
        if np.any(np.diff(values) <= 0):
            raise measure.MeasureError("D/T does not rise and then fall")
        if any(d not in (below, above) for d in read):
            raise measure.MeasureError(f"a decision other than {below} or {above}: {sorted(set(read))}")
        flips = [k for k in range(len(read) - 1) if read[k] != read[k + 1]]
        if len(flips) != 1 or read[flips[0]] != below:
            raise measure.MeasureError(f"the decision does not turn once from {below} to {above} ({len(flips)} changes)")
        k = flips[0]
        found.append(0.5 * (values[k] + values[k + 1]))
    return 0.5 * (found[0] + found[1]), found[0] - found[1]


def measured_dts(t, t0p, t0n, t4p, t4n, period, starts):
    """Per cycle: D/T from tap 4's rising crossing after tap 0's (tap 4 is D/2 after tap 0, D/T under 2)."""
    tap0 = measure.diff_crossings(t, t0p, t0n, "rise")
    tap4 = measure.diff_crossings(t, t4p, t4n, "rise")
    found = []
    for start in starts:
        a = tap0[(tap0 > start) & (tap0 < start + period / 2)]
        if not a.size:
            raise measure.MeasureError(f"cycle from {start * 1e9:.3f} ns: no tap 0 edge")
        b = tap4[(tap4 > a[0]) & (tap4 < a[0] + period)]
        if not b.size:
            raise measure.MeasureError(f"cycle from {start * 1e9:.3f} ns: no tap 4 edge within a period of tap 0")
        found.append(2 * (b[0] - a[0]) / period)
    return np.asarray(found)
