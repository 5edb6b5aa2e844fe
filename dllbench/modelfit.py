"""Block measurements of the model bench, reduced to the measurements that model.fit.fit_params takes."""

import math

import numpy as np

from model.fit import step_time_constant_ns
from model.params import COARSE_CODES, FINE_BITS, FINE_CODES

from . import bbpd, measure

MIDDLE = FINE_CODES // 2
TOP = FINE_CODES - 1

# 1/ps per coarse code between bands 0 and 8 at tt, for a guess from one measured band only
SLOPE_GUESS = 2.4e-4


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    return value


def _code(value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < COARSE_CODES:
        raise measure.MeasureError(f"coarse code {value!r} is not 0 to {COARSE_CODES - 1}")
    return value


def check_table(table):
    """Measured bands as {coarse: (fine 0, fine 63)} in ps. Each band must rise with the fine code,
    and a higher coarse code must be shorter at fine 32."""
    if not table:
        raise measure.MeasureError("no measured bands")
    checked = {}
    for coarse, ends in table.items():
        _code(coarse)
        if len(ends) != 2:
            raise measure.MeasureError(f"band {coarse}: {len(ends)} ends, expected fine 0 and fine 63")
        short, long = (_number(f"band {coarse} end", end) for end in ends)
        if not 0 < short < long:
            raise measure.MeasureError(f"band {coarse}: fine 0 at {short:.2f} ps and fine 63 at {long:.2f} ps")
        checked[coarse] = (short, long)
    codes = sorted(checked)
    for lower, higher in zip(codes, codes[1:]):
        if middle_ps(checked[higher]) >= middle_ps(checked[lower]):
            raise measure.MeasureError(f"band {higher} is not shorter than band {lower} at fine {MIDDLE}")
    return checked


def middle_ps(ends):
    """Delay at fine 32 from the band's ends, the bits being binary."""
    short, long = ends
    return short + MIDDLE / TOP * (long - short)


def _inverse(table, coarse, which):
    """1/delay at coarse, linear in the code between or beyond the nearest measured pair."""
    values = {code: 1.0 / which(ends) for code, ends in table.items()}
    if coarse in values:
        return values[coarse]
    codes = sorted(values)
    if len(codes) == 1:
        return values[codes[0]] + SLOPE_GUESS * (coarse - codes[0])
    below = [code for code in codes if code < coarse]
    above = [code for code in codes if code > coarse]
    if below and above:
        a, b = below[-1], above[0]
    elif below:
        a, b = below[-2], below[-1]
    else:
        a, b = above[0], above[1]
    return values[a] + (values[b] - values[a]) * (coarse - a) / (b - a)


def search_band(table, period_ps):
    """The band the controller's search ends on: the highest code whose delay at fine 32 is still
    one period or longer, from the measured bands and, between and beyond them, 1/D linear in the
    code. None when no band reaches the period."""
    table = check_table(table)
    period_ps = _number("period", period_ps)
    if period_ps <= 0:
        raise measure.MeasureError(f"period {period_ps} ps is not positive")
    reaching = [code for code in range(COARSE_CODES) if _inverse(table, code, middle_ps) <= 1.0 / period_ps]
    return max(reaching) if reaching else None


def bands_to_measure(table, period_ps, measured=None):
    """Bands still to run for this period: the search's band and the next shorter one, or band 0
    when even band 0 is predicted short of the period, less those measured (by default the table's
    own codes; a table of guesses names the measured ones apart)."""
    measured = table if measured is None else measured
    found = search_band(table, period_ps)
    if found is None:
        return [] if 0 in measured else [0]
    return [code for code in (found, found + 1) if code < COARSE_CODES and code not in measured]


def vreg_slope_per_v(nominal_ps, lowered_ps, step_v):
    """Relative slope of the line delay against vreg (1/V), from a run at the nominal vreg and one
    step_v lower.

    Note that the slope is positive on this line: the tail current sets a stage's current and vreg
    its swing, so a lower vreg gives a shorter line (-2.5% for -30 mV at tt, band 4)."""
    nominal = _number("delay at the nominal vreg", nominal_ps)
    lowered = _number("delay at the lowered vreg", lowered_ps)
    step = _number("vreg step", step_v)
    if nominal <= 0 or lowered <= 0 or step <= 0:
        raise measure.MeasureError(f"delays {nominal}, {lowered} ps and step {step} V must be positive")
    if lowered == nominal:
        raise measure.MeasureError(f"the same delay ({nominal} ps) at both vreg levels")
    return (lowered / nominal - 1.0) / -step


def bbpd_offset_window(skews_ps, decisions, step_ps):
    """The model's bbpd_offset_ps and bbpd_window_ps from a sweep up and down (bbpd.sweep).

    The skew is tap 8's crossing after tap 0's, so a positive offset is a threshold with tap 8
    late. The window is the hysteresis plus one sweep step, since each flip point is known only
    to within a step."""
    step = _number("sweep step", step_ps)
    if step <= 0:
        raise measure.MeasureError(f"sweep step {step} ps is not positive")
    found, hysteresis = bbpd.threshold(skews_ps, decisions)
    return float(found), abs(float(hysteresis)) + step


def period_means(t, values, rises):
    """Mean of values over each interval between consecutive rises, at the interval's middle."""
    t = measure._vector("time", t, 2)
    values = measure._vector("values", values, 2)
    rises = measure._vector("rises", rises, 2)
    if t.size != values.size:
        raise measure.MeasureError(f"{t.size} times and {values.size} values")
    if np.any(np.diff(t) <= 0) or np.any(np.diff(rises) <= 0):
        raise measure.MeasureError("times or rises do not increase")
    if rises[0] < t[0] or rises[-1] > t[-1]:
        raise measure.MeasureError("rises outside the record")
    grid = np.union1d(t, rises)
    level = np.interp(grid, t, values)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))])
    at = np.interp(rises, grid, area)
    return 0.5 * (rises[1:] + rises[:-1]), np.diff(at) / np.diff(rises)


# vreg must hold within this share of the step over the last SETTLED_S before it
SETTLED_SHARE = 0.1
SETTLED_S = 1e-9


def regulator_tau_ns(t, vreg, rises, step_at, step_v):
    """Time constant of vreg after a step of step_v on vref at step_at (s), from period means.

    The first sample is the last full period before the step, the rest the periods after it. vreg
    must have settled before the step, and must move the same way as vref and by at least half
    as much."""
    step_at = _number("step time", step_at)
    step_v = _number("vref step", step_v)
    if step_v == 0:
        raise measure.MeasureError("no vref step")
    middles, means = period_means(t, vreg, rises)
    half = 0.5 * np.diff(rises)
    before = np.flatnonzero(middles + half <= step_at)
    after = np.flatnonzero(middles - half >= step_at)
    if before.size < 1 or after.size < 3:
        raise measure.MeasureError(f"{before.size} periods before the step and {after.size} after it")
    if middles[before[0]] - half[before[0]] > step_at - SETTLED_S:
        raise measure.MeasureError(f"less than {SETTLED_S * 1e9:g} ns of record before the step")
    late = before[middles[before] - half[before] >= step_at - SETTLED_S]
    drift = float(np.ptp(means[late])) if late.size else 0.0
    if late.size < 2 or drift > SETTLED_SHARE * abs(step_v):
        raise measure.MeasureError(f"vreg moved {drift * 1e3:.2f} mV in the {SETTLED_S * 1e9:g} ns before the step, "
                                   f"so it had not settled")
    keep = np.concatenate([[before[-1]], after])
    change = float(means[keep[-1]] - means[keep[0]])
    if change * step_v <= 0 or abs(change) < 0.5 * abs(step_v):
        raise measure.MeasureError(f"vreg moved {change * 1e3:+.2f} mV for a vref step of {step_v * 1e3:+.1f} mV")
    try:
        tau = step_time_constant_ns(list(middles[keep] * 1e9), list(means[keep]), step_at * 1e9)
    except ValueError as error:
        raise measure.MeasureError(str(error)) from None
    return tau, change


# Fine codes of a band run. vreg drifts for some nanoseconds after the regulator's operating point
# (at ss it fell from 0.6078 to 0.6020 V over the first five settings, 2.5 to 5 ns in, which put the
# bit weights 0.2 to 3 ps high when fine 0 came first), so the run waits once at fine 0, goes to
# fine 63 and down through the single bits, the large ones first, and ends on fine 0, against which
# every bit is read once vreg has settled.
BAND_RUN_CODES = (0, TOP) + tuple(1 << bit for bit in reversed(range(FINE_BITS))) + (0,)
# settings at the end of a band run over which vreg and the line current are averaged
BAND_RUN_SETTLED = 4


def bit_weights(codes, delays_ps):
    """Bit weights (ps, from the LSB) of one band from a run through codes with a delay each: the
    last setting of each single-bit code less the last setting of fine 0."""
    codes = list(codes)
    if len(codes) != len(delays_ps):
        raise measure.MeasureError(f"{len(codes)} codes and {len(delays_ps)} delays")
    last = {}
    for code, delay in zip(codes, delays_ps):
        last[code] = _number(f"delay at fine {code}", delay)
    for code in (0,) + tuple(1 << bit for bit in range(FINE_BITS)):
        if code not in last:
            raise measure.MeasureError(f"no setting at fine {code}")
    weights = [last[1 << bit] - last[0] for bit in range(FINE_BITS)]
    for bit, weight in enumerate(weights):
        if weight <= 0:
            raise measure.MeasureError(f"bit {bit} adds {weight:+.3f} ps: the line does not lengthen with the code")
    return weights


def measurements(table, vreg_v, vdd_v, slopes, offset_ps, window_ps, tau_ns, weights=None):
    """The dict fit_params takes, vdd_v being the corner's supply. weights ({coarse: six bit weights
    in ps}) gives the bit shape of the bands measured with a band run, scaled to each band's fine
    range in the table, so the ends come from one run of every band."""
    table = check_table(table)
    if len(table) < 2:
        raise measure.MeasureError(f"{len(table)} measured bands, the fit needs 2 or more")
    vreg = _number("vreg", vreg_v)
    if not 0.3 < vreg < 1.0:
        raise measure.MeasureError(f"vreg {vreg} V is not a regulated supply")
    vdd = _number("vdd", vdd_v)
    if not vreg < vdd < 1.5:
        raise measure.MeasureError(f"supply {vdd} V is not above vreg {vreg} V")
    if not slopes:
        raise measure.MeasureError("no vreg slope")
    kv = {_code(code): _number(f"vreg slope of band {code}", value) for code, value in slopes.items()}
    window = _number("bbpd window", window_ps)
    tau = _number("regulator time constant", tau_ns)
    if window < 0 or tau <= 0:
        raise measure.MeasureError(f"bbpd window {window} ps and time constant {tau} ns")
    bands = {code: {"fine0_ps": ends[0], "fine63_ps": ends[1]} for code, ends in table.items()}
    for code, shape in (weights or {}).items():
        if _code(code) not in table:
            raise measure.MeasureError(f"bit weights of band {code}, which the table lacks")
        shape = [_number(f"band {code} bit weight", weight) for weight in shape]
        if len(shape) != FINE_BITS or min(shape) <= 0:
            raise measure.MeasureError(f"band {code}: bit weights {shape} are not {FINE_BITS} positive weights")
        short, long = table[code]
        bands[code]["weights_ps"] = [weight * (long - short) / sum(shape) for weight in shape]
    return {"bands": bands,
            "vreg_slopes": kv, "vreg_v": vreg, "vdd_v": vdd,
            "bbpd": {"offset_ps": _number("bbpd offset", offset_ps), "window_ps": window},
            "ldo": {"tau_ns": tau}}


def lock_times(figures, frequencies_ghz):
    """Lock time (us) of each cold start that locked, by GHz, from the logic bench's figures."""
    found = {}
    for name, record in figures.items():
        if "lock_time_us" not in record:
            continue
        if "ghz" not in record:
            raise measure.MeasureError(f"case {name}: a lock time without its frequency")
        ghz = _number(f"case {name} frequency", record["ghz"])
        value = _number(f"case {name} lock time", record["lock_time_us"])
        if value <= 0:
            raise measure.MeasureError(f"case {name}: lock time {value} us")
        if ghz in found:
            raise measure.MeasureError(f"two lock times at {ghz} GHz")
        found[ghz] = value
    unknown = sorted(set(found) - set(frequencies_ghz))
    if unknown:
        raise measure.MeasureError(f"lock times at {unknown} GHz, which are not cold starts")
    return found
