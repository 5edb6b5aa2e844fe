"""Threshold mismatch of the line's devices and the tap-to-tap spacing it leaves."""

import math
import re
from pathlib import Path

import numpy as np

from dllbench import measure
from dllbench.ngspice import SimulationError

SPICE = Path(__file__).resolve().parents[1] / "spice"
TAPS = 8


# devices of the line

def _subckts(text):
    """{name: body lines} of every .subckt in a netlist, names in lower case."""
    found = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)[^\n]*\n(.*?)^\s*\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found[match[1].lower()] = match[2].splitlines()
    return found


def _logical_lines(lines):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def devices(top, netlist_text, prefix):
    """Every MOS device (an N instance) below subckt top, as (instance path, fins) in netlist
    order. The path starts with prefix, the instance of top in the deck, and is lower case, as
    ngspice names the flattened device after its leading n."""
    cells = _subckts(netlist_text)
    found = []

    def walk(name, path, seen):
        if name not in cells:
            raise SimulationError(f"subckt {name} is not in the netlist")
        if name in seen:
            raise SimulationError(f"subckt {name} instantiates itself")
        for line in _logical_lines(cells[name]):
            words = line.split()
            first = words[0].lower()
            if first.startswith("n"):
                fins = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.IGNORECASE)
                if not fins or int(fins[1]) < 1:
                    raise SimulationError(f"device {words[0]} in {name} has no fin count")
                found.append((f"{path}.{first}", int(fins[1])))
            elif first.startswith("x"):
                names = [word.lower() for word in words[1:] if "=" not in word]
                names = names[:names.index("params:")] if "params:" in names else names
                cell = names[-1] if names else None
                if cell is None:
                    raise SimulationError(f"instance {words[0]} in {name} names no subckt")
                walk(cell, f"{path}.{first}", seen | {name})

    walk(top.lower(), prefix.lower(), frozenset())
    if not found:
        raise SimulationError(f"no MOS device below {top}")
    return found


def line_devices(netlist_text, prefix="xline"):
    """The devices of dll_line, with its leaf cells from the bench's netlist."""
    own = (SPICE / "dll_line.sp").read_text(errors="replace")
    return devices("dll_line", own + "\n" + netlist_text, prefix)


# mismatch draw

def draw(devices, seed, vt_sigma):
    """delvtrand of every device for one seed: normal, sigma vt_sigma/sqrt(nfin). Seed 0 is the
    nominal line, with every device at zero."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise SimulationError(f"seed {seed!r} is not a whole number of at least 0")
    sigma = float(vt_sigma)
    if not math.isfinite(sigma) or sigma <= 0:
        raise SimulationError(f"vt_sigma {vt_sigma!r} is not a positive number")
    if not devices:
        raise SimulationError("no devices to draw for")
    fins = np.array([count for _, count in devices], dtype=float)
    if np.any(fins < 1):
        raise SimulationError("a device has fewer than one fin")
    if seed == 0:
        shifts = np.zeros(fins.size)
    else:
        shifts = np.random.default_rng(int(seed)).standard_normal(fins.size) * sigma / np.sqrt(fins)
    return {path: float(shift) for (path, _), shift in zip(devices, shifts)}


def alter_lines(shifts):
    return [f"alter @n.{path}[delvtrand] = {shift:.6e}" for path, shift in shifts.items()]


# spacings

def follow(edges, period, since, count):
    """The first count wavefronts launched at tap 0 after since, followed down the taps: the time
    of every tap's crossing after the previous tap's, one row a wavefront. edges holds one array of
    crossing times (one polarity) a tap. A stage takes well under half a period, so the next
    crossing of a tap within half a period is the same wavefront, and one that lacks it fails."""
    if len(edges) != TAPS + 1:
        raise measure.MeasureError(f"{len(edges)} taps of edges, {TAPS + 1} needed")
    period = measure._positive("period", period)
    taps = [measure._vector(f"tap {k} edges", times) for k, times in enumerate(edges)]
    for k, times in enumerate(taps):
        measure._increasing(f"tap {k} edges", times)
    launched = taps[0][taps[0] >= since][:count]
    if launched.size < count:
        raise measure.MeasureError(f"{launched.size} tap 0 edges after {since:.4g} s, {count} needed")

    rows = [launched]
    for k in range(1, TAPS + 1):
        index = np.searchsorted(taps[k], rows[-1], side="right")
        if np.any(index >= taps[k].size):
            raise measure.MeasureError(f"tap {k} has no crossing after the wavefront at tap {k - 1}")
        after = taps[k][index]
        if np.any(after - rows[-1] >= period / 2):
            raise measure.MeasureError(f"tap {k} crosses over half a period after tap {k - 1}")
        if np.unique(index).size != index.size:
            raise measure.MeasureError(f"two wavefronts at tap {k - 1} meet one crossing at tap {k}")
        rows.append(after)
    return np.array(rows).T


def wavefront_spacings(wave, period, since, count):
    """Spacings of taps 1 to 8 (s) for each of the first count wavefronts of each polarity after
    since, as {edge: rows}. wave maps tap k to (time, vp, vn)."""
    found = {}
    for edge in ("rise", "fall"):
        crossings = []
        for k in range(TAPS + 1):
            if k not in wave:
                raise measure.MeasureError(f"no waveform of tap {k}")
            time, vp, vn = wave[k]
            crossings.append(measure.diff_crossings(time, vp, vn, edge))
        found[edge] = np.diff(follow(crossings, period, since, count), axis=1)
    return found


def spacings_ps(rows):
    """Mean spacing of each tap from the one before it, ps: the mean over the wavefronts of each
    polarity, then of the two polarities."""
    return [float(value) * 1e12 for value in 0.5 * (np.mean(rows["rise"], axis=0) + np.mean(rows["fall"], axis=0))]


def drift_ps(rows):
    """Largest change of a spacing from the first wavefront of a polarity to its last, ps."""
    if min(len(rows["rise"]), len(rows["fall"])) < 2:
        raise measure.MeasureError("a drift needs two wavefronts of each polarity")
    return float(max(np.max(np.abs(found[-1] - found[0])) for found in rows.values())) * 1e12
def spacing_errors_ps(spacings, period):
    """Each spacing less an eighth of the period, ps."""
    spacings = _eight("spacings", spacings)
    return [float(value) for value in spacings - measure._positive("period", period) * 1e12 / TAPS]


def worst(errors):
    """The error of largest magnitude over {seed: errors}, as (magnitude, seed, tap). Spacing k runs
    from tap k - 1 to tap k, so the first is tap 1. The first seed listed wins a tie."""
    if not errors:
        raise measure.MeasureError("no seeds")
    best = None
    for seed, values in errors.items():
        values = _eight(f"spacing errors of seed {seed}", values)
        index = int(np.argmax(np.abs(values)))
        if best is None or abs(values[index]) > best[0]:
            best = (float(abs(values[index])), seed, index + 1)
    return best


# errors at each seed's own lock

def line_error_ps(spacings, period):
    """Tap 8 less tap 0 less one period, ps, from the eight spacings (ps)."""
    spacings = _eight("spacings", spacings)
    return float(np.sum(spacings) - measure._positive("period", period) * 1e12)


def own_lock_errors_ps(spacings, period):
    """Each spacing's error as the loop would hold the seed, at the code that trims its line to one
    period: the error against an eighth of the period, less an eighth of the line's own error."""
    correction = line_error_ps(spacings, period) / TAPS
    return [error - correction for error in spacing_errors_ps(spacings, period)]


def worst_seeds(errors, seeds, count=2):
    """The count seeds of seeds with the largest error magnitude in {seed: errors}, worst first, each
    as (magnitude, seed, tap) as worst gives it. Every seed must have its errors."""
    missing = [seed for seed in seeds if seed not in errors]
    if missing:
        raise measure.MeasureError(f"no errors for seed {', '.join(str(seed) for seed in missing)}")
    if len(seeds) < count:
        raise measure.MeasureError(f"{len(seeds)} seeds, {count} needed")
    ranked = sorted((worst({seed: errors[seed]}) for seed in seeds), key=lambda found: -found[0])
    return ranked[:count]


def longest_line(line_errors, seeds):
    """The seed of seeds whose line is furthest from one period, the first listed on a tie."""
    missing = [seed for seed in seeds if seed not in line_errors]
    if missing or not seeds:
        raise measure.MeasureError(f"no line error for seed {', '.join(str(seed) for seed in missing) or 'any'}")
    found = {seed: abs(measure._finite(f"line error of seed {seed}", line_errors[seed])) for seed in seeds}
    return max(seeds, key=lambda seed: found[seed])


def own_fine(fine, line_error, lsb, fine_codes=64):
    """The fine code nearest one period for a line that is line_error (s) long at fine, with lsb the
    change of tap 8's error a fine code (s, its sign the bank's direction)."""
    code = next_own_fine({fine: line_error}, lsb, fine_codes)
    return int(fine) if code is None else code


def next_own_fine(runs, lsb, fine_codes=64):
    """The next fine code to run for a seed whose runs {fine: line error (s)} have not yet reached its
    own lock, or None when one of them has. A run is at the lock when its error is within half a step
    of the bank there, the step taken from the two runs nearest one period (lsb, the measured LSB
    with the bank's sign, until there are two). The next code is the secant's through those two runs,
    or the LSB's from the nearest, and a code already run ends the search at the nearest run."""
    if not runs:
        raise measure.MeasureError("no run of the seed")
    lsb = measure._finite("LSB", lsb)
    if lsb == 0:
        raise measure.MeasureError("an LSB of zero")
    errors = {int(fine): measure._finite(f"line error at fine {fine}", error) for fine, error in runs.items()}
    nearest = sorted(errors, key=lambda fine: abs(errors[fine]))
    step = lsb
    if len(nearest) > 1:
        first, second = nearest[:2]
        step = (errors[first] - errors[second]) / (first - second)
        if step * lsb <= 0:
            raise measure.MeasureError(f"fine {first} and {second} move the line against the bank's direction")
    best = nearest[0]
    if abs(errors[best]) <= abs(step) / 2:
        return None
    code = best - round(errors[best] / step)
    if not 0 <= code < fine_codes:
        raise measure.MeasureError(f"the seed's lock at fine {code} is outside the bank")
    return None if code in errors else code


def nearest_run(runs):
    """The fine code of runs {fine: line error} nearest one period."""
    if not runs:
        raise measure.MeasureError("no run of the seed")
    return min(runs, key=lambda fine: abs(runs[fine]))


def _eight(name, values):
    values = measure._vector(name, values)
    if values.size != TAPS:
        raise measure.MeasureError(f"{values.size} {name}, {TAPS} needed")
    return values
