"""Edge, phase and band measurements on simulated waveforms (seconds in, ps only where a name says so)."""

import math

import numpy as np

EDGES = ("rise", "fall")


class MeasureError(ValueError):
    pass


# input checks

def _vector(name, values, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not {array.shape}")
    if array.size < least:
        raise MeasureError(f"{name} needs at least {least} values, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds nan or inf")
    return array


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, is {value}")
    return value


def _increasing(name, times, strict=True):
    steps = np.diff(times)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        raise MeasureError(f"{name} must increase")


def _key(code):
    return code.item() if isinstance(code, np.generic) else code


# crossings

def crossings(t, v, level, edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = _vector("t", t, least=2)
    v = _vector("v", v, least=2)
    if t.shape != v.shape:
        raise MeasureError(f"t has {t.size} samples and v has {v.size}")
    _increasing("t", t)
    level = _finite("level", level)

    # A sample exactly on the level counts as above it, so a touch gives one rise and one fall.
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def diff_crossings(t, vp, vn, edge):
    vp = _vector("vp", vp, least=2)
    vn = _vector("vn", vn, least=2)
    if vp.shape != vn.shape:
        raise MeasureError(f"vp has {vp.size} samples and vn has {vn.size}")
    return crossings(t, vp - vn, 0.0, edge)


# delays and phase

def edge_delays(ref_edges, edges, *, first, count=None):
    """Delay of edges[j + k] after ref_edges[i + k], with first = (i, j) the known first pair."""
    ref_edges = _vector("ref_edges", ref_edges)
    edges = _vector("edges", edges)
    _increasing("ref_edges", ref_edges)
    _increasing("edges", edges)
    try:
        ref_first, edge_first = (int(index) for index in first)
    except (TypeError, ValueError):
        raise MeasureError(f"first must be a pair of indices (ref, edge), not {first!r}") from None
    if ref_first < 0 or edge_first < 0:
        raise MeasureError("first must hold indices from the start, not negative ones")

    pairs = min(ref_edges.size - ref_first, edges.size - edge_first)
    wanted = 1 if count is None else int(count)
    if wanted < 1:
        raise MeasureError(f"count must be at least 1, is {count}")
    if pairs < wanted or pairs < 1:
        raise MeasureError(f"too few edges: {max(pairs, 0)} pairs from {first}, {wanted} wanted")
    if count is not None:
        pairs = wanted

    delays = edges[edge_first:edge_first + pairs] - ref_edges[ref_first:ref_first + pairs]

    # An edge before its own reference edge means the first pair was wrong.
    if np.any(delays < 0):
        raise MeasureError(f"edge {int(np.argmax(delays < 0))} comes before its reference edge; check first")
    return delays


def phase_errors(tap0_edges, tap8_edges, period):
    """Per tap 8 edge, its time minus the tap 0 edge one period earlier minus the period (positive: line long)."""
    tap0 = _vector("tap0_edges", tap0_edges)
    tap8 = _vector("tap8_edges", tap8_edges)
    _increasing("tap0_edges", tap0)
    _increasing("tap8_edges", tap8)
    period = _positive("period", period)

    # Tap 8 edges whose launch lies outside the tap 0 record are left out. Inside it,
    # every one must find a tap 0 edge within half a period, or an edge is missing.
    launch = tap8 - period
    inside = (launch >= tap0[0] - period / 2) & (launch <= tap0[-1] + period / 2)
    launch = launch[inside]
    if launch.size == 0:
        raise MeasureError("no tap 8 edge falls one period after a tap 0 edge")
    after = np.clip(np.searchsorted(tap0, launch), 0, tap0.size - 1)
    before = np.clip(after - 1, 0, tap0.size - 1)
    nearest = np.where(np.abs(tap0[before] - launch) <= np.abs(tap0[after] - launch), before, after)
    errors = launch - tap0[nearest]
    if np.any(np.abs(errors) >= period / 2):
        raise MeasureError(f"tap 8 edge {int(np.argmax(np.abs(errors) >= period / 2))} has no tap 0 edge within half a period")
    return errors


# codes over time

def held_durations(times, codes, start, stop):
    times = _vector("times", times)
    codes = list(codes)
    if len(codes) != times.size:
        raise MeasureError(f"times has {times.size} entries and codes has {len(codes)}")
    _increasing("times", times, strict=False)
    start = _finite("start", start)
    stop = _finite("stop", stop)
    if stop <= start:
        raise MeasureError(f"stop {stop} must come after start {start}")
    if start < times[0]:
        raise MeasureError(f"the trace starts at {times[0]}, after start {start}")

    ends = np.append(times[1:], np.inf)
    held = {}
    for code, begin, end in zip(codes, times, ends):
        length = min(end, stop) - max(begin, start)
        if length > 0:
            held[_key(code)] = held.get(_key(code), 0.0) + float(length)
    return held


def weighted_mean(values, weights):
    total = 0.0
    weighted = 0.0
    for code, weight in weights.items():
        weight = _finite(f"weight of code {code}", weight)
        if weight < 0:
            raise MeasureError(f"weight of code {code} is negative")
        if weight == 0:
            continue
        if code not in values:
            raise MeasureError(f"code {code} is weighted but has no value")
        total += weight
        weighted += weight * _finite(f"value of code {code}", values[code])
    if total == 0:
        raise MeasureError("every weight is zero")
    return weighted / total


def dither_span(codes):
    codes = _vector("codes", codes)
    return int(np.unique(codes).size)


# bands and fine steps

def _bands(bands):
    rows = []
    for band in bands:
        try:
            coarse, short, long = band
        except (TypeError, ValueError):
            raise MeasureError(f"a band is (coarse, d_fine0, d_fine63), not {band!r}") from None
        if _finite("coarse code", coarse) != int(coarse):
            raise MeasureError(f"coarse code {coarse!r} is not an integer")
        short = _positive(f"d_fine0 of band {coarse}", short)
        long = _positive(f"d_fine63 of band {coarse}", long)
        if long <= short:
            raise MeasureError(f"band {coarse}: d_fine63 {long} is not longer than d_fine0 {short}")
        rows.append((int(coarse), short, long))
    if not rows:
        raise MeasureError("no bands")
    rows.sort()
    codes = [row[0] for row in rows]
    if len(set(codes)) != len(codes):
        raise MeasureError("a coarse code appears twice")
    return rows


def band_overlap_pct(bands, lo, hi):
    rows = _bands(bands)
    lo = _positive("lo", lo)
    hi = _positive("hi", hi)
    if hi <= lo:
        raise MeasureError(f"hi {hi} must exceed lo {lo}")

    meeting = [row for row in rows if row[1] <= hi and row[2] >= lo]
    if len(meeting) < 2:
        raise MeasureError(f"{len(meeting)} band(s) meet [{lo}, {hi}], two at least are needed")

    least = math.inf
    for (code, short, long), (next_code, next_short, next_long) in zip(meeting, meeting[1:]):
        if next_code != code + 1:
            raise MeasureError(f"bands {code} and {next_code} meet the range but band {code + 1} is missing")
        if next_short >= short:
            raise MeasureError(f"band {next_code} is not shorter than band {code}")
        overlap = next_long - short
        width = min(long - short, next_long - next_short)
        least = min(least, 100.0 * overlap / width)
    return least


def range_ghz(bands):
    rows = _bands(bands)
    longest = max(row[2] for row in rows)
    shortest = min(row[1] for row in rows)
    return 1e-9 / longest, 1e-9 / shortest


def fine_step_ps(delays):
    delays = _vector("delays", delays, least=2)
    return float(np.max(np.abs(np.diff(delays)))) * 1e12


def fine_steps_from_weights(d0, weights):
    """Largest |delay(code + 1) - delay(code)| from the bit weights, and that code."""
    d0 = _finite("d0", d0)
    weights = _vector("weights", weights)
    if weights.size > 16:
        raise MeasureError(f"{weights.size} bit weights, at most 16 are expected")
    codes = np.arange(2 ** weights.size)
    bits = (codes[:, None] >> np.arange(weights.size)) & 1
    delays = d0 + bits @ weights
    steps = np.abs(np.diff(delays))
    code = int(np.argmax(steps))
    return float(steps[code]), code


def bracketed_steps(codes, delays, pairs):
    """Step from base to code for each (base, code) pair, measured where a run of settings of code
    lies between two runs of base, the run after as long as the code's own. The step is the last
    setting of code less the mean of the last setting of each base run, which lie equally far
    before and after it, so a drift linear in time cancels. Every pair must be found exactly once."""
    codes = list(codes)
    delays = _vector("delays", delays, least=3)
    if len(codes) != delays.size:
        raise MeasureError(f"{len(codes)} codes and {delays.size} delays")
    for code in codes:
        if isinstance(code, bool) or _finite("code", code) != int(code):
            raise MeasureError(f"code {code!r} is not an integer")
    codes = [int(code) for code in codes]
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no pairs")

    # runs of one code as (code, index of its last setting, length)
    runs = []
    for index, code in enumerate(codes):
        if runs and runs[-1][0] == code:
            runs[-1] = (code, index, runs[-1][2] + 1)
        else:
            runs.append((code, index, 1))

    steps = []
    for base, code in pairs:
        if base == code:
            raise MeasureError(f"pair ({base}, {code}) steps nowhere")
        found = [(before[1], held[1], after[1]) for before, held, after in zip(runs, runs[1:], runs[2:])
                 if held[0] == code and before[0] == after[0] == base and after[2] == held[2]]
        if len(found) != 1:
            raise MeasureError(f"code {code} is held between two runs of {base} {len(found)} times, once is needed")
        before, held, after = found[0]
        steps.append(float(delays[held] - 0.5 * (delays[before] + delays[after])))
    return steps


def weights_from_carries(carries):
    """Bit weights of a binary bank from its carries {2**k: step from 2**k - 1}, each carry being
    bit k's weight less the weights below it."""
    if not carries:
        raise MeasureError("no carries")
    weights = []
    for bit in range(len(carries)):
        if (1 << bit) not in carries:
            raise MeasureError(f"no carry to {1 << bit}")
        weights.append(_finite(f"carry to {1 << bit}", carries[1 << bit]) + sum(weights))
    return weights


def largest_fine_step(weights, carries):
    """The largest step, derived from the bit weights or measured at a carry ({code: step from
    code - 1}), whichever is larger, and the code it starts from."""
    weights = _vector("weights", weights)
    derived, code = fine_steps_from_weights(0.0, weights)
    if not carries:
        raise MeasureError("no measured carry")
    worst, start = derived, code
    for top, step in carries.items():
        if _finite("carry code", top) != int(top) or not 0 < int(top) < 2 ** weights.size:
            raise MeasureError(f"carry to code {top!r} is outside the {weights.size}-bit range")
        step = abs(_finite(f"carry to code {top}", step))
        if step > worst:
            worst, start = step, int(top) - 1
    return worst, start


STEP_EDGES = ("rise", "fall", "mean")


def edge_fine_steps(carries):
    """Largest fine step of each edge of tap 8 and of their mean, from the carries measured on each
    ({"rise": {code: step from code - 1}, "fall": ..., "mean": ...}), with the largest of the three.

    Returns ({edge: (step, code it starts from)}, (step, edge, code) of the largest). Every edge
    must hold the same carries."""
    if not isinstance(carries, dict):
        raise MeasureError(f"carries by edge must be a dict, not {type(carries).__name__}")
    missing = [edge for edge in STEP_EDGES if edge not in carries]
    if missing:
        raise MeasureError(f"no carries for the {', '.join(missing)} edge")
    tops = {edge: sorted(carries[edge]) if isinstance(carries[edge], dict) else None for edge in STEP_EDGES}
    if any(found is None for found in tops.values()):
        raise MeasureError("the carries of every edge must be a dict {code: step}")
    if not tops["mean"] or tops["rise"] != tops["mean"] or tops["fall"] != tops["mean"]:
        raise MeasureError(f"the edges hold different carries: {tops}")

    found = {}
    for edge in STEP_EDGES:
        weights = weights_from_carries(carries[edge])
        found[edge] = largest_fine_step(weights, carries[edge])
    edge = max(STEP_EDGES, key=lambda name: found[name][0])
    return found, (found[edge][0], edge, found[edge][1])


# stage delays and bias ripple

def stage_spread(delays):
    """Spread (largest minus smallest) of the stage delays and the largest distance of one of them
    from their mean, in the delays' unit."""
    delays = _vector("stage delays", delays, least=2)
    return float(np.ptp(delays)), float(np.max(np.abs(delays - np.mean(delays))))


def peak_to_peak(t, v, start, stop):
    """Largest minus smallest sample of v with start <= t <= stop."""
    t = _vector("t", t, least=2)
    v = _vector("v", v, least=2)
    if t.shape != v.shape:
        raise MeasureError(f"t has {t.size} samples and v has {v.size}")
    _increasing("t", t)
    start, stop = _finite("start", start), _finite("stop", stop)
    inside = (t >= start) & (t <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start} to {stop}")
    return float(np.ptp(v[inside]))


def cycle_means(t, v, ends, period):
    """Mean of v over the period before each time in ends."""
    t = _vector("t", t, least=2)
    v = _vector("v", v, least=2)
    if t.shape != v.shape:
        raise MeasureError(f"t has {t.size} samples and v has {v.size}")
    ends = _vector("ends", ends)
    period = _positive("period", period)
    _increasing("t", t)
    if ends.min() - period < t[0] or ends.max() > t[-1]:
        raise MeasureError("a cycle lies outside the waveform")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    return (np.interp(ends, t, area) - np.interp(ends - period, t, area)) / period


# regulator steps

def _whole_periods(t, v, begin, end, period, least):
    """Ends of the whole periods from begin to end, and v's mean over each; fewer than least fails."""
    cycles = int(math.floor((end - begin) / period - 1e-6))
    if cycles < least:
        raise MeasureError(f"{cycles} whole periods from {begin} to {end}, fewer than {least}")
    ends = begin + period * np.arange(1, cycles + 1)
    return ends, cycle_means(t, v, ends, period)


def _settle(ends, away, begin, tolerance):
    """Time from begin to the end of the last period more than tolerance away (0 when none is)."""
    outside = np.flatnonzero(np.abs(away) > tolerance)
    return float(ends[outside[-1]] - begin) if outside.size else 0.0


def step_response(t, v, step_at, stop, period, tolerance, final_cycles=5):
    """vreg's response to a step at step_at, from its means over whole periods after it up to stop.

    The final value is the mean of the last final_cycles periods before stop and the level before
    the mean of as many periods before the step. settle is the time from the step to the end of the
    last period whose mean lies more than tolerance from the final value (0 when none does). peak is
    the period mean farthest from the final value, signed, and overshoot how far a period mean
    went past the final value on the far side from the level before (0 when none did)."""
    step_at, stop = _finite("step_at", step_at), _finite("stop", stop)
    period, tolerance = _positive("period", period), _positive("tolerance", tolerance)
    count = int(final_cycles)
    if count < 1:
        raise MeasureError(f"final_cycles must be at least 1, is {final_cycles}")
    ends, means = _whole_periods(t, v, step_at, stop, period, 2 * count)
    before = float(np.mean(cycle_means(t, v, step_at - period * np.arange(count), period)))
    final = float(np.mean(means[-count:]))

    away = means - final
    worst = int(np.argmax(np.abs(away)))
    beyond = np.sign(final - before) * away
    return {"before": before, "final": final, "settle": _settle(ends, away, step_at, tolerance),
            "peak": float(away[worst]), "peak_at": float(ends[worst] - step_at),
            "overshoot": max(float(np.max(beyond)), 0.0) if final != before else 0.0,
            "means": means, "ends": ends}


def slowest(settles):
    """The step with the longest settling time, as (name, seconds), from {name: seconds}."""
    if not settles:
        raise MeasureError("no settling times")
    values = {name: _finite(f"settling time of {name}", value) for name, value in settles.items()}
    name = max(values, key=values.get)
    return name, values[name]


def excursion(t, v, begin, end, period, target, tolerance):
    """Means of v over whole periods from begin to end, against target: the highest and lowest
    (signed, from target) and the time from begin to the end of the last period whose mean lies
    more than tolerance from target (0 when none does)."""
    begin, end = _finite("begin", begin), _finite("end", end)
    period, tolerance = _positive("period", period), _positive("tolerance", tolerance)
    target = _finite("target", target)
    ends, means = _whole_periods(t, v, begin, end, period, 1)
    away = means - target
    return {"high": float(np.max(away)), "low": float(np.min(away)), "settle": _settle(ends, away, begin, tolerance)}
