"""Random jitter estimate: impulse sensitivity from charge kicks, device noise from .noise."""

import math
import re
from pathlib import Path

import numpy as np

from .measure import MeasureError, _finite, _increasing, _positive, _vector

BOLTZMANN = 1.380649e-23

# edges and bias

def unwrapped_delays(crossings, source_start, period):
    """Crossing times less the source edge grid, kept within half a period of the first one."""
    crossings = _vector("crossings", crossings)
    period = _positive("period", period)
    raw = np.mod(crossings - source_start, period)
    first = raw[0]
    return np.mod(raw - first + period / 2, period) - period / 2 + first


def _pair(names, first, second, least=2):
    first, second = _vector(names[0], first, least), _vector(names[1], second, least)
    if first.size != second.size:
        raise MeasureError(f"{names[0]} has {first.size} values and {names[1]} {second.size}")
    return first, second


def fit_bias(delays, groups, vbn, vreg):
    """Least squares of delay = offset of its group + kb * vbn + kr * vreg.

    Returns kb and kr (s/V), the offsets by group and the rms residual (s)."""
    delays = _vector("delays", delays, least=4)
    vbn = _vector("vbn", vbn, least=4)
    vreg = _vector("vreg", vreg, least=4)
    groups = list(groups)
    if not (len(groups) == delays.size == vbn.size == vreg.size):
        raise MeasureError("delays, groups, vbn and vreg differ in length")
    names = sorted(set(groups))
    columns = [vbn - vbn.mean(), vreg - vreg.mean()]
    columns += [np.array([1.0 if group == name else 0.0 for group in groups]) for name in names]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("vbn and vreg do not move apart enough to fit both sensitivities")
    solution, *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    residual = delays - matrix @ solution
    offsets = {name: solution[2 + index] - solution[0] * vbn.mean() - solution[1] * vreg.mean()
               for index, name in enumerate(names)}
    return solution[0], solution[1], offsets, float(np.sqrt(np.mean(residual ** 2)))


# impulse sensitivity

def train_times(start, period, count, step_count):
    """Kick centres of a pulse train from the deck: one every period*(1+1/step_count), count of them."""
    start, period = _finite("start", start), _positive("period", period)
    return start + 1e-12 + np.arange(int(count)) * period * (1 + 1 / int(step_count))


def kick_targets(kicks, stage_edges, tap_edges, period):
    """For each kick, its phase against the stage's own edge within half a period and the index of
    the tap edge that follows that stage edge. Kicks with no stage edge in reach are left out."""
    kicks = _vector("kicks", kicks)
    stage_edges = _vector("stage_edges", stage_edges, least=2)
    tap_edges = _vector("tap_edges", tap_edges, least=2)
    period = _positive("period", period)
    _increasing("stage_edges", stage_edges)
    _increasing("tap_edges", tap_edges)
    phases, indices = [], []
    for kick in kicks:
        near = np.flatnonzero((stage_edges > kick - period / 2) & (stage_edges <= kick + period / 2))
        if near.size != 1:
            continue
        edge = stage_edges[near[0]]
        following = np.flatnonzero(tap_edges > edge)
        if following.size == 0 or tap_edges[following[0]] - edge > period:
            continue
        phases.append(kick - edge)
        indices.append(int(following[0]))
    if not phases:
        raise MeasureError("no kick reached a tap edge")
    return np.array(phases), np.array(indices)


def kick_alters(times, period, kick_q, kick_count, vbn_step, vreg_step):
    """alter lines that place benches/noise.sp's kick trains and bias steps at times (outp_at,
    tail_at, check_at, check_second, step_at), as the deck's own parameters would place them."""
    for name in ("outp_at", "tail_at", "check_at", "check_second", "step_at"):
        if not math.isfinite(times.get(name, math.nan)):
            raise MeasureError(f"no time {name} for the kicks")
    if not times["outp_at"] < times["tail_at"] < times["check_at"] < times["check_second"] < times["step_at"]:
        raise MeasureError(f"kick times out of order: {times}")
    peak = kick_q / 1.01e-12
    stretch = period * (1 + 1 / kick_count)
    gap = times["check_second"] - times["check_at"]
    vreg_at = times["step_at"] + 0.8e-9
    return [f"@ikick_outp[pulse] = [ 0 {peak:.9g} {times['outp_at']:.12g} 1e-12 1e-12 1e-14 {stretch:.12g} {kick_count} ]",
            f"@ikick_tail[pulse] = [ 0 {peak:.9g} {times['tail_at']:.12g} 1e-12 1e-12 1e-14 {stretch:.12g} "
            f"{kick_count // 2} ]",
            f"@ikick_check[pulse] = [ 0 {2 * peak:.9g} {times['check_at']:.12g} 1e-12 1e-12 1e-14 {gap:.12g} 2 ]",
            f"@istep_vbn[pwl] = [ 0 0 {times['step_at']:.12g} 0 {times['step_at'] + 20e-12:.12g} {vbn_step:.9g} ]",
            f"@istep_vreg[pwl] = [ 0 0 {vreg_at:.12g} 0 {vreg_at + 20e-12:.12g} {vreg_step:.9g} ]"]


def periodic_resample(phases, values, grid, period):
    """Linear interpolation of samples of a periodic function onto grid."""
    phases, values = _pair(("phases", "values"), phases, values)
    grid = _vector("grid", grid)
    period = _positive("period", period)
    order = np.argsort(np.mod(phases, period))
    wrapped = np.mod(phases, period)[order]
    if np.any(np.diff(wrapped) <= 0):
        raise MeasureError("two samples at one phase")
    sorted_values = values[order]
    extended = np.concatenate((wrapped - period, wrapped, wrapped + period))
    return np.interp(np.mod(grid, period), extended, np.tile(sorted_values, 3))


# device noise

def white_and_flicker(low, high, f_low, f_high):
    """Split PSDs S(f) = white + flicker/f from values at two frequencies."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    f_low, f_high = _positive("f_low", f_low), _positive("f_high", f_high)
    if not f_high > f_low:
        raise MeasureError("f_high must be above f_low")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low < 0) or np.any(high < 0):
        raise MeasureError("noise densities must be finite and not negative")
    white = np.maximum((high * f_high - low * f_low) / (f_high - f_low), 0.0)
    flicker = np.maximum((low - high) * f_low * f_high / (f_high - f_low), 0.0)
    return white, flicker


def stage_jitter(sensitivity, white, flicker, step, band, reference_hz):
    """Jitter variance (s^2) in band from one device over its cycle.

    sensitivity is h (s/C) at each point of the cycle, white (A^2/Hz, one-sided) and flicker (A^2, so
    that the density is flicker/f) at the same points, step the spacing of the points (s). White noise
    gives independent edges, spread evenly up to half the reference. Flicker is slow against the cycle,
    so it shifts each edge by the cycle's integral of h times its amplitude."""
    h = _vector("sensitivity", sensitivity, least=2)
    white = _vector("white", white, least=2)
    flicker = _vector("flicker", flicker, least=2)
    if not (h.size == white.size == flicker.size):
        raise MeasureError("sensitivity and noise differ in length")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("noise densities must not be negative")
    step = _positive("step", step)
    low, high = _band(band)
    reference_hz = _positive("reference_hz", reference_hz)
    if high > reference_hz / 2:
        raise MeasureError("band reaches past half the reference")
    edge_white = np.sum(h ** 2 * white / 2) * step
    coherent = np.sum(h * np.sqrt(flicker)) * step
    return edge_white * 2 * (high - low) / reference_hz + coherent ** 2 * math.log(high / low)


def _band(band):
    try:
        low, high = (float(value) for value in band)
    except (TypeError, ValueError):
        raise MeasureError(f"band must be two frequencies, not {band!r}") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise MeasureError(f"band {band!r} is not a rising pair of frequencies")
    return low, high


def band_variance(frequencies, density, band):
    """Integral of density^2 (density per root hertz) over band, trapezoids of S*f against ln f."""
    frequencies, density = _pair(("frequencies", "density"), frequencies, density)
    _increasing("frequencies", frequencies)
    if np.any(frequencies <= 0) or np.any(density < 0):
        raise MeasureError("frequencies must be positive and densities not negative")
    low, high = _band(band)
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the analysis covers {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, not the band")
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    log_f = np.log(frequencies[inside])
    weighted = density[inside] ** 2 * frequencies[inside]
    return float(np.sum(np.diff(log_f) * (weighted[1:] + weighted[:-1]) / 2))


def largest(contributions, count=5):
    """The count largest variances with their shares of the total, largest first."""
    if not contributions:
        raise MeasureError("no contributors")
    for name, value in contributions.items():
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"contributor {name} has variance {value!r}")
    total = sum(contributions.values())
    if total <= 0:
        raise MeasureError("the contributors add up to no noise")
    ranked = sorted(contributions.items(), key=lambda item: item[1], reverse=True)[:count]
    return [(name, value, value / total) for name, value in ranked]


# ngspice files

def read_ascii_raw(path):
    """Every vector of an ASCII raw file with real values, by name."""
    if not Path(path).is_file():
        raise MeasureError(f"no raw file at {path}")
    text = Path(path).read_text(errors="replace")
    head, _, body = text.partition("\nValues:\n")
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        names = [line.split()[1] for line in head.split("\nVariables:\n")[1].splitlines()]
        table = np.array(body.split(), dtype=float)
    except (KeyError, IndexError, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file of numbers") from None
    if len(names) != count or points < 1 or table.size != points * (count + 1):
        raise MeasureError(f"{path}: {table.size} values for {points} points of {count} vectors")
    table = table.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def device_densities(vectors, prefix="onoise_"):
    """Each device's total output noise density, from the vectors ngspice writes with a summary."""
    devices = {name[len(prefix):-len("_1overf")] for name in vectors
               if name.startswith(prefix) and name.endswith("_1overf")}
    if not devices:
        raise MeasureError("no device noise in the analysis (pts_per_summary missing?)")
    missing = [device for device in devices if prefix + device not in vectors]
    if missing:
        raise MeasureError(f"no total noise vector for {', '.join(sorted(missing))}")
    return {device: vectors[prefix + device] for device in devices}


_DEVICE = re.compile(r"^\s*(n\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\w+)", re.IGNORECASE)


def channel_terminals(netlist_text, subckt):
    """Drain and source of every device in a subcircuit, by lower-case device name."""
    match = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError(f"{subckt} is not in the netlist")
    devices = {}
    for line in match[0].splitlines():
        found = _DEVICE.match(line.split(";")[0])
        if found and "mos" in found[6].lower():
            devices[found[1].lower()] = (found[2].lower(), found[4].lower())
    if not devices:
        raise MeasureError(f"{subckt} has no MOS devices")
    return devices
