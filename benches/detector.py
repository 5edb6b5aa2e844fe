#!/usr/bin/env python3
"""The model's cold starts on the BBPD measured at one corner: `detector.py`."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402
import loop  # noqa: E402
from dllbench import line, measure, modelfit, ngspice, regulator, wireload  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402
from model import LoopParams  # noqa: E402
from model.fit import fit_params  # noqa: E402

LIMITS = ROOT / "signoff" / "dll.limits.toml"
ROW = "lock_time"

# A detector that holds its last decision over many ps must still give a threshold on each side,
# so the bisection spans far more than the loop bench's sweep. The span is a power of two, because
# ngspice echoes each probe's skew to five digits and the replay must find the same value.
SPAN_PS = (-24.0, 40.0)
PROBES = 8


def row_limit(row, path=LIMITS):
    """The row's upper bound, from the locked limits."""
    try:
        kind, limit = wireload.read_limits(path)[row]
    except wireload.TableError as error:
        raise measure.MeasureError(str(error)) from None
    except KeyError:
        raise measure.MeasureError(f"{path} has no row {row}") from None
    if kind != "max":
        raise measure.MeasureError(f"row {row} has no max in {path}")
    return limit


def missed(row, shown, limit):
    """The line a missed limit prints, on stdout and stderr, and the exit status."""
    text = f"{row} missed on {shown} against {limit:g}"
    print(text)
    print(text, file=sys.stderr)
    return 1


def guessed_params(corner_name, vdd, offset_ps, window_ps):
    """The fit the model bench makes, on the line's first guesses for the corner with no vreg slope and
    the model's own regulator, and on the detector as measured."""
    table = line.first_guesses(corner_name)
    lock = loop.lock_band(table, 1e12 / loop.FREQUENCY)
    measured = modelfit.measurements(table, loop.SOURCE_VREG, vdd, {lock: 0.0}, offset_ps, window_ps,
                                     LoopParams().ldo_tau_ns)
    try:
        return fit_params(measured)
    except ValueError as error:
        raise measure.MeasureError(f"the fit failed: {error}") from None


def verdict(lock_times, limit_us):
    """The worst cold start's lock time (None where one did not lock) and whether it meets the limit."""
    try:
        worst = logic_bench.worst_lock_time(lock_times)
    except ValueError:
        return None, False
    return worst, worst <= limit_us


def main():
    corner = ngspice.corner()
    folder = Path(corner.folder).resolve()
    limit = row_limit(ROW)

    # detector on the 4.8 GHz lock band at fine 32, from the regulator's loaded operating point
    coarse = loop.lock_band(line.first_guesses(corner.name), 1e12 / loop.FREQUENCY)
    start = regulator.operating_point(corner, coarse, loop.LINE_CURRENT_GUESS_A, folder / "op")
    offset, window = loop.bbpd_bisection(corner, coarse, modelfit.MIDDLE, start, folder / "bbpd",
                                         span_ps=SPAN_PS, probes=PROBES)
    ngspice.print_figure("bbpd_offset_ps", offset)
    ngspice.print_figure("bbpd_window_ps", window)

    # The two sides' thresholds can cross by a few hundredths of a ps (-0.008 ps at tt), which is
    # no hysteresis, so the model takes such a window as zero.
    params = guessed_params(corner.name, corner.vdd, offset, max(window, 0.0))
    results = loop.cold_starts(params, folder)
    times = modelfit.lock_times(results.figures, logic_bench.COLD_STARTS_GHZ)
    for ghz, name in loop.COLD_CASES.items():
        if ghz in times:
            ngspice.print_figure(f"lock_time_{name[5:]}_us", times[ghz])
        else:
            print(f"# {name}: no lock on the fit", file=sys.stderr)
    worst, met = verdict(times, limit)
    if worst is not None:
        ngspice.print_figure("lock_time_us", worst)
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())
    if not met:
        sys.exit(missed(ROW, f"{worst:.3f} us" if worst is not None else "a cold start that did not lock", limit))

if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    ngspice.run_bench(main, "detector", (SimulationError, measure.MeasureError, logic_bench.BenchError))
