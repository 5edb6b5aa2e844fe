"""The BBPD's threshold: tap 8 against tap 0, through dll_refbuf and dll_bbpd, with both taps from line stages."""

from pathlib import Path

import numpy as np

from . import measure, ngspice

STEP_PS = 0.25
LOW_PS, HIGH_PS = -4.0, 6.0
START = 0.2e-9
SETTLE = 2.0e-9
EDGE = 15e-12


def sweep(low_ps=LOW_PS, high_ps=HIGH_PS, step_ps=STEP_PS):
    """Skews of tap 8's clock against tap 0's, one a cycle, up and then down again, in seconds."""
    up = np.arange(low_ps, high_ps + step_ps / 2, step_ps)
    return np.concatenate([up, up[::-1]]) * 1e-12


def votes(t, t0p, t0n, t8p, t8n, clock, early, vdd, period, starts):
    """Per cycle from each start: tap 8's crossing after tap 0's (s) and the BBPD's decision (True = early).

    The decision is read half a period after the BBPD's clock rises, where the SR latch holds it."""
    tap0 = measure.diff_crossings(t, t0p, t0n, "rise")
    tap8 = measure.diff_crossings(t, t8p, t8n, "rise")
    rises = measure.crossings(t, clock, vdd / 2, "rise")
    skews, decisions = [], []
    for start in starts:
        a = tap0[(tap0 > start) & (tap0 < start + period / 2)]
        b = tap8[(tap8 > start - period / 4) & (tap8 < start + 3 * period / 4)]
        c = rises[(rises > start) & (rises < start + period / 2)]
        if not (a.size and b.size and c.size):
            raise measure.MeasureError(f"cycle from {start * 1e9:.3f} ns: no tap 0, tap 8 or clock edge")
        if c[0] + period / 2 > t[-1]:
            raise measure.MeasureError(f"cycle from {start * 1e9:.3f} ns: the run ends before the decision")
        skews.append(b[0] - a[0])
        decisions.append(bool(np.interp(c[0] + period / 2, t, early) > vdd / 2))
    return np.asarray(skews), np.asarray(decisions)


def threshold(skews, decisions):
    """Skew where the decision turns from early to late, with the sweep up and the sweep down.

    The first half of skews must rise and the second fall (as sweep() gives). In each half the
    votes must be early below one point and late above it; the threshold of a half is the midpoint
    of the two skews either side. Returns (mean of the halves, up half less down half) in the
    units of skews."""
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if skews.size != decisions.size or skews.size < 4 or skews.size % 2:
        raise measure.MeasureError(f"{skews.size} skews and {decisions.size} decisions")
    if not np.all(np.isfinite(skews)):
        raise measure.MeasureError("a skew is not finite")
    half = skews.size // 2
    halves = [(skews[:half], decisions[:half]), (skews[half:][::-1], decisions[half:][::-1])]
    found = []
    for values, votes_ in halves:
        if np.any(np.diff(values) <= 0):
            raise measure.MeasureError("the skews do not rise and then fall")
        flips = np.flatnonzero(votes_[:-1] != votes_[1:])
        if flips.size != 1 or not votes_[flips[0]]:
            raise measure.MeasureError(f"the votes do not turn once from early to late ({flips.size} changes)")
        k = flips[0]
        found.append(0.5 * (values[k] + values[k + 1]))
    return 0.5 * (found[0] + found[1]), found[0] - found[1]


def clock_source(name, nodes, vdd, period, skews, start=START, edge=EDGE):
    """A differential clock as two PWL sources, each rising edge moved by the cycle's skew."""
    rise, fall = [], []
    for k, skew in enumerate(skews):
        rise.append(start + k * period + skew)
        fall.append(start + (k + 0.5) * period + skew)
    points_p, points_n = [f"0 0"], [f"0 {vdd:.6g}"]
    for r, f in zip(rise, fall):
        points_p += [f"{r:.6e} 0", f"{r + edge:.6e} {vdd:.6g}", f"{f:.6e} {vdd:.6g}", f"{f + edge:.6e} 0"]
        points_n += [f"{r:.6e} {vdd:.6g}", f"{r + edge:.6e} 0", f"{f:.6e} 0", f"{f + edge:.6e} {vdd:.6g}"]
    return [f"v{name}p {nodes[0]} 0 pwl({' '.join(points_p)})", f"v{name}n {nodes[1]} 0 pwl({' '.join(points_n)})"]


def warm_cycles(period, settle=SETTLE):
    """Cycles at zero skew ahead of the sweep, so the regulator settles under the running stages."""
    return int(np.ceil(settle / period))


def cycle_starts(period, count, first, start=START):
    """Start of each swept cycle, the first swept cycle being cycle number first."""
    return [start + (first + k) * period for k in range(count)]


def read(folder, names):
    return ngspice.read_wrdata(Path(folder) / "bbpd.txt", names)


def buffer_dummies(p, n, name, count=2, vss="0"):
    """count tap buffers on a tap with their outputs left open, so the tap carries the IP's buffer inputs."""
    return [f"xdummy_{name}_{j} {p} {n} dummy_{name}_{j}p dummy_{name}_{j}n vdd {vss} dll_tapbuf" for j in range(count)]
