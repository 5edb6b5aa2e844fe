"""Settling time of a warm start, in the settling run and in the model around the same RTL."""

import json
import math
import sys
from pathlib import Path

import numpy as np

from .params import FINE_CODES, params_to_dict

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "logic"

# loop_harness sets its own timescale, so it goes last to leave the runner's 1 fs precision on the rest
HARNESS = [ROOT / "rtl" / "dll_sync.sv", ROOT / "rtl" / "dll_ctrl.sv", ROOT / "benches" / "cosim" / "loop_harness.sv"]
TRACK = 3
DITHER_CODES = 1
TRACE_KEYS = ("time", "fine", "coarse", "state", "locked")


class CompareError(RuntimeError):
    """The simulator did not run, or left no trace."""


def _finite(name, value):
    if value is None or not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not a finite number")
    return float(value)


def settling_time_ns(time_ns, fine, start_ns, locked_ns, end_ns=None):
    """Time from start_ns to the update after which the fine code stays within one code of its
    dither mean. fine[k] holds from time_ns[k] to time_ns[k + 1], and the trace ends at its last
    time or at end_ns. The dither mean is the mean code weighted by the time each is held over
    [locked_ns, end]."""
    times = np.asarray(time_ns, dtype=float)
    codes = np.asarray(fine, dtype=float)
    if times.ndim != 1 or codes.shape != times.shape or times.size < 2:
        raise ValueError(f"trace: {times.size} times and {codes.size} fine codes, need 2 or more of each")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("trace: times must be finite and increase")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)) or codes.min() < 0 \
            or codes.max() >= FINE_CODES:
        raise ValueError(f"trace: fine codes must be whole numbers 0 to {FINE_CODES - 1}")
    if locked_ns is None or (isinstance(locked_ns, float) and math.isnan(locked_ns)):
        raise ValueError("trace: never LOCKED, so there is no dither mean")
    start = _finite("start_ns", start_ns)
    locked = _finite("locked_ns", locked_ns)
    if end_ns is not None:
        end = _finite("end_ns", end_ns)
        if not times[0] < end <= times[-1]:
            raise ValueError(f"end {end:.3f} ns lies outside the trace, {times[0]:.3f} to {times[-1]:.3f} ns")
        kept = times < end
        times = np.append(times[kept], end)
        codes = np.append(codes[kept], codes[kept][-1])
    if not times[0] <= start <= locked < times[-1]:
        raise ValueError(f"trace from {times[0]:.3f} to {times[-1]:.3f} ns: TRACK at {start:.3f} ns and LOCKED at "
                         f"{locked:.3f} ns must come in that order within it")

    # dither mean
    held = np.clip(times[1:], locked, None) - np.clip(times[:-1], locked, None)
    mean = float(np.sum(codes[:-1] * held) / np.sum(held))

    # The code held at start_ns counts, so a trace already settled at TRACK gives zero.
    first = int(np.searchsorted(times, start, side="right")) - 1
    outside = first + np.flatnonzero(np.abs(codes[first:] - mean) > DITHER_CODES + 1e-9)
    if outside.size == 0:
        return 0.0
    if outside[-1] == times.size - 1:
        raise ValueError(f"fine code {codes[-1]:.0f} at the end of the trace is outside {mean:.2f} +- {DITHER_CODES}")
    return float(times[outside[-1] + 1] - start)


def trace_from_settling(trace):
    """(time_ns of each fine code change, fine after it, start_ns, locked_ns) from a settling trace: arrays
    time (s), fine, coarse, state and locked, one entry a sample. The first entry is the code at TRACK
    entry (the first sample in state 3) and the last repeats the final code at the end of the record."""
    missing = [key for key in TRACE_KEYS if key not in trace]
    if missing:
        raise ValueError(f"settling trace: no {', '.join(missing)}")
    time, fine, coarse, state, locked = (np.asarray(trace[key]) for key in TRACE_KEYS)
    if time.ndim != 1 or time.size < 2 or any(a.shape != time.shape for a in (fine, coarse, state, locked)):
        raise ValueError("settling trace: the arrays must be one sample each, 2 or more samples long")
    time = time.astype(float) * 1e9
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("settling trace: times must be finite and never decrease")
    locked = locked.astype(bool)

    tracking = np.flatnonzero(state == TRACK)
    if tracking.size == 0:
        raise ValueError("settling trace: the controller never entered TRACK")
    start = int(tracking[0])
    rises = np.flatnonzero(locked)
    if rises.size == 0:
        raise ValueError("settling trace: never LOCKED")
    if not np.all(locked[rises[0]:]):
        raise ValueError(f"settling trace: LOCKED at {time[rises[0]]:.3f} ns but not held to the end")
    bands = np.unique(coarse[start:])
    if bands.size != 1:
        raise ValueError(f"settling trace: coarse took {bands.tolist()} after TRACK, so the fine codes are not in one band")

    # Samples at one time keep the last, so the changes stay in order.
    times, codes = [time[start]], [int(fine[start])]
    for k in start + 1 + np.flatnonzero(np.diff(fine[start:]) != 0):
        if time[k] == times[-1]:
            codes[-1] = int(fine[k])
        else:
            times.append(time[k])
            codes.append(int(fine[k]))
    if time[-1] > times[-1]:
        times.append(time[-1])
        codes.append(codes[-1])
    return np.array(times), np.array(codes), float(time[start]), float(time[rises[0]])


def model_error_pct(model_ns, settling_ns):
    """Difference of the model's settling time from the settling run's, in percent of the latter."""
    model = _finite("model settling time", model_ns)
    settling = _finite("settling run's settling time", settling_ns)
    if settling <= 0:
        raise ValueError(f"settling run's settling time {settling} ns must be positive")
    if model < 0:
        raise ValueError(f"model settling time {model} ns is negative")
    return 100.0 * abs(model - settling) / settling


def run_warm_start(params, period_ps, preset_coarse, preset_fine, wait_cycles=4, band_offset=24, pclk_mhz=400,
                   stop_ns=600.0, build_dir=ROOT / "build" / "model" / "warm", alive_from_reset=True):
    """The settling run's warm start on the model: loop_harness (the same APB writes after the same
    wait) around the model under cocotb in Icarus. Returns the trace as the settling run gives it,
    with one sample at every change and one at stop_ns.

    With alive_from_reset the line passes edges and vreg sits at vreg0_v from reset, as the settling
    run's behavioural line does. Without it both wait for the controller's enables, as in the IP."""
    from cocotb_tools.runner import get_runner

    period_ps = _finite("period_ps", period_ps)
    for name, value, top in (("preset_coarse", preset_coarse, 31), ("preset_fine", preset_fine, FINE_CODES - 1),
                             ("wait_cycles", wait_cycles, 1023), ("band_offset", band_offset, FINE_CODES - 1)):
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ValueError(f"{name} {value!r} is not 0 to {top}")
    if not period_ps > 0 or not _finite("pclk_mhz", pclk_mhz) > 0 or not _finite("stop_ns", stop_ns) > 0:
        raise ValueError(f"period {period_ps} ps, pclk {pclk_mhz} MHz and stop {stop_ns} ns must be positive")

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    params_path = build_dir / "params.json"
    params_path.write_text(json.dumps(params_to_dict(params), indent=1))
    trace_path = build_dir / "trace.json"
    trace_path.unlink(missing_ok=True)

    # the runner hands sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    parameters = {"PRESET_COARSE": int(preset_coarse), "PRESET_FINE": int(preset_fine),
                  "WAIT_CYCLES": int(wait_cycles), "BAND_OFFSET": int(band_offset)}
    try:
        runner.build(sources=HARNESS, hdl_toplevel="loop_harness", parameters=parameters, build_args=["-g2012"],
                     build_dir=build_dir, timescale=("1ps", "1fs"), always=True)
    except (SystemExit, Exception) as error:
        raise CompareError(f"the harness did not build: {error}") from error

    environment = {"MODEL_PARAMS": str(params_path), "MODEL_TRACE": str(trace_path), "WARM_PERIOD_PS": repr(period_ps),
                   "WARM_PCLK_MHZ": repr(float(pclk_mhz)), "WARM_STOP_NS": repr(float(stop_ns)),
                   "WARM_ALIVE_FROM_RESET": "1" if alive_from_reset else "0"}
    status = 0
    try:
        runner.test(test_module="model_warm", hdl_toplevel="loop_harness", build_dir=build_dir, test_dir=build_dir,
                    seed=1, results_xml=str(build_dir / "results.xml"), extra_env=environment)
    except SystemExit as error:
        status = error.code
    except Exception as error:
        raise CompareError(f"the simulator did not run: {error}") from error

    try:
        values = json.loads(trace_path.read_text())
    except (OSError, ValueError) as error:
        raise CompareError(f"no trace from the warm start (simulator exit {status}): {error}") from error
    if not isinstance(values, dict) or any(key not in values for key in TRACE_KEYS):
        raise CompareError(f"the warm start's trace in {trace_path} lacks one of {', '.join(TRACE_KEYS)}")
    trace = {key: np.asarray(values[key], dtype=bool if key == "locked" else float if key == "time" else int)
             for key in TRACE_KEYS}
    if trace["time"].size < 2 or any(trace[key].shape != trace["time"].shape for key in TRACE_KEYS):
        raise CompareError("the warm start's trace has fewer than 2 samples or arrays of unequal length")
    return trace
