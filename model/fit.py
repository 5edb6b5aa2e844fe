"""Loop parameters from block measurements at one corner."""

import dataclasses
import math

from .params import COARSE_CODES, FINE_BITS, BandTable, LoopParams

ONE_TAU = 1.0 - math.exp(-1.0)


def step_time_constant_ns(time_ns, volts, step_at_ns=None):
    """Time constant of a first-order step response: the time from the step to 63% of the change.
    The last sample stands for the final value, so the record must run 7 time constants past the step."""
    if len(time_ns) != len(volts) or len(time_ns) < 3:
        raise ValueError(f"step response: {len(time_ns)} times and {len(volts)} values, need 3 or more of each")
    if any(b <= a for a, b in zip(time_ns, time_ns[1:])):
        raise ValueError("step response: times must increase")
    start = time_ns[0] if step_at_ns is None else step_at_ns
    first, final = volts[0], volts[-1]
    if abs(final - first) < 1e-9:
        raise ValueError("step response: no step")

    # the last sample is past the level, so a crossing always exists
    level = first + ONE_TAU * (final - first)
    sign = 1.0 if final > first else -1.0
    k = next(k for k, v in enumerate(volts) if sign * (v - level) >= 0)
    t0, t1, v0, v1 = time_ns[k - 1], time_ns[k], volts[k - 1], volts[k]
    tau = t0 + (level - v0) / (v1 - v0) * (t1 - t0) - start
    if time_ns[-1] - start < 7 * tau:
        raise ValueError(f"step response: {time_ns[-1] - start:.3g} ns is too short to settle "
                         f"for a time constant of {tau:.3g} ns")
    return tau


def _band(code, entry):
    """fine 0, fine 63 and bit weights of one measured band."""
    if not isinstance(code, int) or not 0 <= code < COARSE_CODES:
        raise ValueError(f"band code {code!r} is not 0 to {COARSE_CODES - 1}")
    if "fine0_ps" not in entry:
        raise ValueError(f"band {code}: no fine0_ps")
    fine0 = float(entry["fine0_ps"])
    if "weights_ps" in entry:
        weights = [float(w) for w in entry["weights_ps"]]
        if len(weights) != FINE_BITS:
            raise ValueError(f"band {code}: {len(weights)} bit weights, expected {FINE_BITS}")
        fine63 = fine0 + sum(weights)
        if "fine63_ps" in entry and abs(float(entry["fine63_ps"]) - fine63) > 0.05 * (fine63 - fine0):
            raise ValueError(f"band {code}: fine63_ps {entry['fine63_ps']} disagrees with fine 0 plus the weights ({fine63:.2f})")
    elif "fine63_ps" in entry:
        fine63 = float(entry["fine63_ps"])
        weights = None
    else:
        raise ValueError(f"band {code}: neither fine63_ps nor weights_ps")
    if not 0 < fine0 < fine63:
        raise ValueError(f"band {code}: fine 0 {fine0} ps and fine 63 {fine63} ps, expected 0 < fine 0 < fine 63")
    return fine0, fine63, weights


def _reciprocal(codes, values, code):
    """Delay at code from the measured codes, linear in 1/delay, extrapolated from the nearest pair."""
    below = [c for c in codes if c <= code]
    above = [c for c in codes if c >= code]
    if below and above:
        a, b = below[-1], above[0]
        if a == b:
            return values[a]
    elif below:
        a, b = below[-2], below[-1]
    else:
        a, b = above[0], above[1]
    inverse = 1 / values[a] + (1 / values[b] - 1 / values[a]) * (code - a) / (b - a)
    if inverse <= 0:
        raise ValueError(f"band {code}: extrapolated delay is not positive")
    return 1 / inverse


def _linear(codes, values, code):
    if code <= codes[0]:
        return values[codes[0]]
    if code >= codes[-1]:
        return values[codes[-1]]
    b = next(c for c in codes if c >= code)
    a = max(c for c in codes if c <= code)
    return values[a] if a == b else values[a] + (values[b] - values[a]) * (code - a) / (b - a)


def fit_bands(measured, vreg_slopes=None):
    """A whole band table from a few measured bands.

    measured maps a coarse code to fine0_ps and fine63_ps or weights_ps (six bits from the LSB).
    Bands in between and beyond follow 1/D linear in the code, which is how a tail current that
    grows with the code sets the delay. An unmeasured band takes the bit shape of the nearest
    measured one that has bit weights (binary where none has), scaled to its own fine range.
    vreg_slopes maps codes to 1/V, linear in between."""
    if len(measured) < 2:
        raise ValueError(f"{len(measured)} measured bands, need 2 or more")
    ends = {code: _band(code, entry) for code, entry in measured.items()}
    codes = sorted(ends)
    bottoms = {c: ends[c][0] for c in codes}
    tops = {c: ends[c][1] for c in codes}

    fine0, weights = [], []
    for code in range(COARSE_CODES):
        bottom = _reciprocal(codes, bottoms, code)
        top = _reciprocal(codes, tops, code)
        if not top > bottom:
            raise ValueError(f"band {code}: fitted fine 63 {top:.2f} ps is not above fine 0 {bottom:.2f} ps")
        shaped = [c for c in codes if ends[c][2] is not None]
        if shaped:
            shape = ends[min(shaped, key=lambda c: (abs(c - code), c))][2]
        else:
            shape = [(1 << j) for j in range(FINE_BITS)]
        scale = (top - bottom) / sum(shape)
        fine0.append(bottom)
        weights.append(tuple(w * scale for w in shape))

    slopes = {int(c): float(v) for c, v in (vreg_slopes or {}).items()}
    kv = tuple(_linear(sorted(slopes), slopes, code) if slopes else 0.0 for code in range(COARSE_CODES))
    return BandTable(tuple(fine0), tuple(weights), kv)


def _supply(vdd_v):
    """The corner's supply, the model's vdd0_v: the regulator's target is vreg0_v there."""
    try:
        vdd = float(vdd_v)
    except (TypeError, ValueError):
        vdd = math.nan
    if not 0.3 < vdd < 1.5:
        raise ValueError(f"supply of {vdd_v!r} V is not a corner's vdd")
    return vdd


def fit_params(measurements, base=None):
    """LoopParams from block measurements.

    measurements holds:
      bands: {coarse: {fine0_ps, fine63_ps or weights_ps}} from the line bench, two bands or more
      vreg_slopes: {coarse: 1/V} (optional)
      vreg_v: the line's vreg during those runs (optional, 0.60 V)
      vdd_v: the corner's supply, at which vreg_v was measured
      bbpd: {offset_ps, window_ps} from the detector bench
      ldo: {tau_ns} or {time_ns, vreg_v} of a step response, and optionally dc_error_v and rejection
    Anything else (taps, delta, code delay) comes from base."""
    base = base or LoopParams()
    for key in ("bands", "bbpd", "ldo", "vdd_v"):
        if key not in measurements:
            raise ValueError(f"measurements: no {key}")

    bands = fit_bands(measurements["bands"], measurements.get("vreg_slopes"))

    bbpd = measurements["bbpd"]
    for key in ("offset_ps", "window_ps"):
        if key not in bbpd:
            raise ValueError(f"bbpd: no {key}")

    ldo = measurements["ldo"]
    if "tau_ns" in ldo:
        tau = float(ldo["tau_ns"])
    elif "time_ns" in ldo and "vreg_v" in ldo:
        tau = step_time_constant_ns(ldo["time_ns"], ldo["vreg_v"], ldo.get("step_at_ns"))
    else:
        raise ValueError("ldo: neither tau_ns nor a step response (time_ns, vreg_v)")

    return dataclasses.replace(
        base,
        bands=bands,
        vreg0_v=float(measurements.get("vreg_v", base.vreg0_v)),
        vdd0_v=_supply(measurements["vdd_v"]),
        bbpd_offset_ps=float(bbpd["offset_ps"]),
        bbpd_window_ps=float(bbpd["window_ps"]),
        ldo_tau_ns=tau,
        ldo_dc_error_v=float(ldo.get("dc_error_v", base.ldo_dc_error_v)),
        ldo_rejection=float(ldo.get("rejection", base.ldo_rejection)),
    )



LINEAR_BANDS = 2


def params_from_lock_band(coarse0, d0_ps, weights_ps, band_step_ps, kv_per_v, vreg0_v, *, vdd_v, bbpd_offset_ps=None,
                          bbpd_window_ps=None, ldo_tau_ns=None, base=None):
    """LoopParams whose line is the settling run's behavioural line, fitted on its lock band at the
    corner's supply vdd_v.

    Band coarse0 + k is band coarse0 shortened by k * band_step_ps, with the same bit weights and
    the same relative slope against vreg, for k up to LINEAR_BANDS either side, and geometric
    beyond. Fields not given come from base."""
    base = base or LoopParams()
    if not isinstance(coarse0, int) or not 0 <= coarse0 < COARSE_CODES:
        raise ValueError(f"lock band {coarse0!r} is not 0 to {COARSE_CODES - 1}")
    weights = tuple(float(w) for w in weights_ps)
    if len(weights) != FINE_BITS:
        raise ValueError(f"{len(weights)} bit weights, expected {FINE_BITS}")
    if not band_step_ps > 0:
        raise ValueError(f"band step {band_step_ps} ps must be positive, a higher code being a shorter line")

    # The behavioural line is linear in the code, which is only a fit near the lock band and would
    # reach zero a few bands up. Past LINEAR_BANDS either side the delay goes on geometrically with
    # the same slope at the join, so the table stays positive and monotone.
    def delay(code):
        offset = code - coarse0
        if abs(offset) <= LINEAR_BANDS:
            return float(d0_ps) + band_step_ps * -offset
        edge = coarse0 + LINEAR_BANDS * (1 if offset > 0 else -1)
        edge_ps = float(d0_ps) + band_step_ps * (coarse0 - edge)
        ratio = 1 + band_step_ps / edge_ps
        return edge_ps * ratio ** (edge - code)

    fine0 = tuple(delay(code) for code in range(COARSE_CODES))
    if min(fine0) <= 0:
        raise ValueError(f"band {fine0.index(min(fine0))} at fine 0 comes to {min(fine0):.1f} ps with a band step "
                         f"of {band_step_ps} ps from band {coarse0}")
    bands = BandTable(fine0, (weights,) * COARSE_CODES, (float(kv_per_v),) * COARSE_CODES)

    changes = {"bands": bands, "vreg0_v": float(vreg0_v), "vdd0_v": _supply(vdd_v)}
    for name, value in (("bbpd_offset_ps", bbpd_offset_ps), ("bbpd_window_ps", bbpd_window_ps),
                        ("ldo_tau_ns", ldo_tau_ns)):
        if value is not None:
            changes[name] = float(value)
    return dataclasses.replace(base, **changes)
