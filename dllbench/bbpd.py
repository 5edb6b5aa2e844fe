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


# threshold by bisection

BISECTION_PROBES = 6
# The script sets the next cycle's skew this far into a cycle, in the clocks' low phase, before the
# next rising edge (a skew of up to 0.1 period leaves it alone). It reads a probe's decision early in
# the cycle after it, before that cycle's own decision reaches the latch: a decision near the
# threshold resolves slowly, and at tt one still sat at 0.35 V at 0.9 period and was back at the
# rail by 0.1 period into the next cycle.
SET_AT = 0.9
READ_AT = 0.1
SIDES = ("up", "down")


def skewed_clock(name, nodes, vdd, period, skew_node, start=START, edge=EDGE):
    """A differential clock like clock_source, from B sources whose edges all move by v(skew_node) ps,
    so a control script can set the next cycle's skew with the run paused."""
    shifted = f"(time-{start:.6g}-v({skew_node})*1e-12)"
    phase = f"({shifted}-{period:.9g}*floor({shifted}/{period:.9g}))"
    level = (f"u({shifted})*(min(1,max(0,{phase}/{edge:.3g}))"
             f"-min(1,max(0,({phase}-{period / 2:.9g})/{edge:.3g})))")
    return [f"b{name}p {nodes[0]} 0 V={vdd:.6g}*{level}", f"b{name}n {nodes[1]} 0 V={vdd:.6g}*(1-{level})"]


def bisection_cycles(warm, probes=BISECTION_PROBES):
    """(cycle, side) of every probe: the two sides take turns, each probe cycle after a cycle at its
    side's own end of the range, so the latch comes to it holding an early decision going up and a
    late one going down, as in the two halves of the sweep."""
    return [(warm + 2 * j + 1, SIDES[j % 2]) for j in range(2 * probes)]


def read_time(cycle, period, start=START, read_at=READ_AT):
    """When the script reads the decision of a probe cycle."""
    return start + (cycle + 1 + read_at) * period


def bisection_script(period, warm, probes, low_ps, high_ps, vdd, start=START):
    """Control lines that run the transient with pauses. A pause late in each cycle from the last warm
    one on sets the next cycle's skew: a side's end before its probe, the side's midpoint for the
    probe itself. A pause early in the cycle after a probe reads its decision and moves its side's
    bounds; with the sides taking turns, that comes before the side's next probe. Every probe's
    skew is echoed as 'bisect CYCLE SIDE SKEW'. Returns the lines, the stop time and the number of pauses."""
    if not high_ps > low_ps:
        raise measure.MeasureError(f"bisection range {low_ps} to {high_ps} ps is empty")
    probed = dict(bisection_cycles(warm, probes))
    ends = {"up": low_ps, "down": high_ps}
    last = max(probed) + 1
    stop = start + (last + 1) * period

    # pauses in time order, each with what it does
    events = []
    for cycle in range(warm - 1, last):
        following = cycle + 1
        if following in probed:
            side = probed[following]
            actions = [f"alter vskewb dc = $&s_{side}", f"echo bisect {following} {side} $&s_{side}"]
        elif following + 1 in probed:
            actions = [f"alter vskewb dc = {ends[probed[following + 1]]:.6g}"]
        else:
            actions = ["alter vskewb dc = 0"]
        events.append((start + (cycle + SET_AT) * period, actions))
    for cycle, side in probed.items():
        events.append((read_time(cycle, period, start),
                       ["let n = length(time)", f"if v(early)[n-1] > {vdd / 2:.6g}", f"let lo_{side} = s_{side}",
                        "else", f"let hi_{side} = s_{side}", "end", f"let s_{side} = (lo_{side} + hi_{side}) / 2"]))
    events.sort(key=lambda event: event[0])

    lines = []
    for side in SIDES:
        lines += [f"let lo_{side} = {low_ps:.6g}", f"let hi_{side} = {high_ps:.6g}",
                  f"let s_{side} = (lo_{side} + hi_{side}) / 2"]
    lines += [f"stop when time > {events[0][0]:.6e}", f"tran 0.5p {stop:.6e} 0 1p uic"]
    for k, (_, actions) in enumerate(events):
        lines += ["delete all", *actions]
        if k + 1 < len(events):
            lines.append(f"stop when time > {events[k + 1][0]:.6e}")
        lines.append("resume")
    return lines, stop, len(events)


def read_bisection(log):
    """{cycle: (side, source skew in ps)} from the 'bisect' lines of a run's log."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0] != "bisect":
            continue
        try:
            cycle, side, skew = int(words[1]), words[2], float(words[3])
        except (IndexError, ValueError):
            raise measure.MeasureError(f"garbled bisection line: {line!r}") from None
        if side not in SIDES or len(words) != 4 or cycle in found:
            raise measure.MeasureError(f"garbled bisection line: {line!r}")
        found[cycle] = (side, skew)
    return found


def latched(t, early, times, vdd):
    """The latch's decision (True = early) as the script read it: the first point after each time."""
    t = np.asarray(t, dtype=float)
    index = np.searchsorted(t, np.asarray(times, dtype=float), side="right")
    if index.size and index.max() >= t.size:
        raise measure.MeasureError("the run ends before a decision was read")
    return np.asarray(early)[index] > vdd / 2


def bisection_threshold(probed, skews, decisions, low_ps, high_ps):
    """Threshold going up and going down, their mean and their difference, from the probes.

    probed holds each probe's side and the source skew the script set; skews are tap 8's crossing
    after tap 0's at each probe (ps) and decisions the latch's (True = early), both read from the
    waveform. Replaying the bisection on those decisions must give the skews the script set, or it
    read another decision than the waveform shows. A side's threshold is midway between its
    latest early and earliest late probe, on the measured skews."""
    cycles = sorted(probed)
    if len(skews) != len(cycles) or len(decisions) != len(cycles) or not cycles:
        raise measure.MeasureError(f"{len(cycles)} probes, {len(skews)} skews and {len(decisions)} decisions")
    bounds = {side: [low_ps, high_ps] for side in SIDES}
    found = {}
    for side in SIDES:
        early, late = [], []
        for cycle, skew, decision in zip(cycles, skews, decisions):
            if probed[cycle][0] != side:
                continue
            expected = 0.5 * sum(bounds[side])
            if abs(probed[cycle][1] - expected) > 1e-6:
                raise measure.MeasureError(f"cycle {cycle}: the script set {probed[cycle][1]:.4f} ps where the "
                                           f"waveform's decisions give {expected:.4f} ps")
            bounds[side][0 if decision else 1] = expected
            (early if decision else late).append(float(skew))
        if not early or not late:
            raise measure.MeasureError(f"going {side}, every probe read {'early' if early else 'late'}: the "
                                       f"threshold lies outside {low_ps} to {high_ps} ps")
        if max(early) >= min(late):
            raise measure.MeasureError(f"going {side}, an early probe at {max(early):.3f} ps lies above a late one "
                                       f"at {min(late):.3f} ps")
        found[side] = 0.5 * (max(early) + min(late))
    return found["up"], found["down"], 0.5 * (found["up"] + found["down"]), found["up"] - found["down"]
