"""The FLD's window: its decision against D/T, with tap 0 and the sampled taps from line stages."""

import numpy as np

from . import measure

SHORT, WINDOW, LONG = "short", "window", "long"
TAPS = (2, 3, 5)
EDGES = {"low": 0.8, "high": 4 / 3}
TOLERANCE = 0.1


def decision(q2, q3, q5):
    """The plan's table: q2 or q3 high is too long, else q5 high is the window, else too short."""
    if q2 or q3:
        return LONG
    return WINDOW if q5 else SHORT


def tap_delays(dt, period):
    """Delay of taps 2, 3 and 5 after tap 0 for a line delay of dt periods, folded into one period."""
    return [(k * dt / 8 % 1.0) * period for k in TAPS]


def sweep(points):
    """D/T up through points and down again, one cycle each."""
    up = np.asarray(points, dtype=float)
    if up.size < 2 or not np.all(np.isfinite(up)) or np.any(np.diff(up) <= 0):
        raise measure.MeasureError(f"sweep points must rise: {points}")
    return np.concatenate([up, up[::-1]])


def tap_rises(t, p, n, period, starts):
    """Per cycle: the tap's first rising crossing within half a period of the cycle's start."""
    rises = measure.diff_crossings(t, p, n, "rise")
    found = []
    for start in starts:
        a = rises[(rises > start) & (rises < start + period / 2)]
        if not a.size:
            raise measure.MeasureError(f"cycle from {start * 1e9:.3f} ns: no tap edge")
        found.append(a[0])
    return np.asarray(found)


def samples(t, clock, q, vdd, period, tap0):
    """Per cycle: the three samples (q2, q3, q5) of the cycle's taps.

    clock is the FLD's buffered tap 0, a buffer delay behind tap 0. A cycle's taps are sampled by
    the clock edge of the next cycle, the first one from half a period to one and a half periods
    after the cycle's tap 0 edge. The flip-flops are read half a period after it."""
    rises = measure.crossings(t, clock, vdd / 2, "rise")
    found = []
    for edge in tap0:
        c = rises[(rises > edge + period / 2) & (rises < edge + 1.5 * period)]
        if not c.size:
            raise measure.MeasureError(f"tap 0 edge at {edge * 1e9:.3f} ns: no clock edge in the next cycle")
        when = c[0] + period / 2
        if when > t[-1]:
            raise measure.MeasureError(f"tap 0 edge at {edge * 1e9:.3f} ns: the run ends before the samples")
        found.append(tuple(bool(np.interp(when, t, wave) > vdd / 2) for wave in q))
    return found


def _lags(rises, tap0, window, missing):
    """Per tap-0 edge: the lag of the first rise within window after it (s); missing names what was not found."""
    found = []
    for edge in tap0:
        after = rises[(rises > edge) & (rises < edge + window)]
        if not after.size:
            raise measure.MeasureError(f"tap 0 edge at {edge * 1e9:.3f} ns: {missing}")
        found.append(after[0] - edge)
    return np.asarray(found)


def clock_delays(t, clock, vdd, period, tap0):
    """Per cycle: how far the FLD's buffered clock lags tap 0's crossing (s)."""
    rises = measure.crossings(t, clock, vdd / 2, "rise")
    return _lags(rises, tap0, period / 2, "no clock edge within half a period")


def measured_dts(t, tp, tn, tap, period, tap0):
    """Per cycle: D/T from the rising crossing of tap number tap after tap 0's, as tap k lies k D/8
    after tap 0 (the tap within a period of tap 0)."""
    if tap not in TAPS:
        raise measure.MeasureError(f"tap {tap!r} is not one the FLD samples")
    rises = measure.diff_crossings(t, tp, tn, "rise")
    return 8 * _lags(rises, tap0, period, f"no tap {tap} edge within a period") / (tap * period)


def stage_delays(t, np_, nn, period, tap0):
    """Per cycle: delay of the line stage that tap 0 drives, from tap 0's rising crossing to its output's (s)."""
    rises = measure.diff_crossings(t, np_, nn, "rise")
    return _lags(rises, tap0, period / 2, "the next stage has no edge")


def edge(dts, decisions, below, above):
    """D/T where the decision turns from below to above, on the sweep up and on the sweep down.

    The first half of dts must rise and the second fall. In each half every cycle must read below
    under one point and above over it; the edge of a half is the midpoint of the two D/T either
    side. Returns the turn on the sweep up and the turn on the sweep down."""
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
    return found[0], found[1]


def nearest_code(target, tails, measured):
    """Coarse code whose line delay is nearest target.

    tails maps each coarse code to its tail current (a higher code draws more and runs shorter),
    and measured maps the codes run so far to their line delays. One measured code scales the
    delay inversely with the current; two or more fit a delay of a + b / current, since the
    longest codes run slower than that scaling gives."""
    if not tails:
        raise measure.MeasureError("no tail currents")
    codes = sorted(tails)
    currents = np.array([tails[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise measure.MeasureError(f"a tail current is not positive: {currents}")
    if np.any(np.diff(currents) <= 0):
        raise measure.MeasureError("the tail current does not rise with the coarse code")
    if not measured:
        raise measure.MeasureError("no measured code")
    for code, delay in measured.items():
        if code not in tails:
            raise measure.MeasureError(f"no tail current at the measured code {code}")
        if not np.isfinite(delay) or delay <= 0:
            raise measure.MeasureError(f"measured delay {delay!r} at code {code} is not positive")
    if not np.isfinite(target) or target <= 0:
        raise measure.MeasureError(f"target {target!r} is not a positive delay")
    inverse = np.array([1 / tails[code] for code in measured])
    delays = np.array(list(measured.values()), dtype=float)
    if len(measured) == 1:
        predicted = delays[0] * tails[next(iter(measured))] / currents
    else:
        slope, offset = np.polyfit(inverse, delays, 1)
        predicted = offset + slope / currents
    return codes[int(np.argmin(np.abs(predicted - target)))]


def aperture(turn, tap, period):
    """Where the sampled tap's falling crossing lies after tap 0's rising one at the turn (s).
    The table's edge has it at 0, and a positive figure means the flip-flop samples after tap 0."""
    return (turn * tap / 8 - 0.5) * period


def window_faults(label, lows, highs, edges=EDGES, tolerance=TOLERANCE):
    """What keeps either window edge from lying within tolerance of the table's D/T (empty when both do).

    lows and highs hold each edge's turns on the sweep up and on the sweep down, and both turns count."""
    faults = []
    for name, turns in (("low", lows), ("high", highs)):
        if len(turns) != 2 or not np.all(np.isfinite(turns)):
            faults.append(f"{label}: the {name} edge's turns are not two numbers ({turns})")
            continue
        worst = max(turns, key=lambda turn: abs(turn - edges[name]))
        if abs(worst - edges[name]) >= tolerance:
            faults.append(f"{label}: {name} edge turns at D/T {turns[0]:.3f} up and {turns[1]:.3f} down, "
                          f"more than {tolerance} from {edges[name]:.3f}")
    return faults
