"""Settling time of a warm start, in the settling run and in the model around the same RTL."""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .clock import Reference
from .loop import Loop
from .params import FINE_CODES, params_to_dict

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "logic"

# loop_harness sets its own timescale, so it goes last to leave the runner's 1 fs precision on the rest
HARNESS = [ROOT / "rtl" / "dll_sync.sv", ROOT / "rtl" / "dll_ctrl.sv", ROOT / "benches" / "cosim" / "loop_harness.sv"]
TRACK = 3
TRACE_KEYS = ("time", "fine", "coarse", "state", "locked", "testing")
CYCLE_KEYS = ("cycle_time", "cycle_error_ps")

# The dither's span is read on the cycles from its first code on, less the first few, which can still
# carry the code before it, and it must hold at least a vote's worth of cycles. The span is widened by
# a quarter of an LSB each side: a cycle that close to it still holds one of the dither's codes, a
# neighbouring code lying a whole LSB out, while on the transistors a code's error moves by a few
# hundredths of a ps over a run as vreg settles and from cycle to cycle.
DITHER_SKIP_CYCLES = 2
DITHER_MIN_CYCLES = 8
SPAN_TOLERANCE_LSB = 0.25


class CompareError(RuntimeError):
    """The simulator did not run, or left no trace."""


def _finite(name, value):
    if value is None or not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not a finite number")
    return float(value)


@dataclass
class CodeRecord:
    """The fine code at TRACK and after each change, up to the end of the step's response."""

    times_ns: np.ndarray
    codes: np.ndarray
    track_ns: float
    end_ns: float
    tested: bool


@dataclass
class Response:
    """The response to the warm start's step, judged on tap 8's error at every reference cycle."""

    settling_ns: float
    walk_codes: int
    walk_ns: float
    dither_codes: tuple
    span_ps: tuple

    @property
    def walk_per_us(self):
        return 1e3 * self.walk_codes / self.walk_ns if self.walk_ns > 0 else 0.0


def code_record(trace):
    """The fine codes from TRACK to the first sign test (the first sample with testing set), or to the
    record's end where no test comes. trace holds arrays time (s), fine, coarse, state, locked and
    testing, one entry a sample; the coarse code must stay in one band over that part."""
    missing = [key for key in TRACE_KEYS if key not in trace]
    if missing:
        raise ValueError(f"trace: no {', '.join(missing)}")
    time, fine, coarse, state, _, testing = (np.asarray(trace[key]) for key in TRACE_KEYS)
    if time.ndim != 1 or time.size < 2 or any(np.asarray(trace[key]).shape != time.shape for key in TRACE_KEYS):
        raise ValueError("trace: the arrays must be one sample each, 2 or more samples long")
    time = time.astype(float) * 1e9
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("trace: times must be finite and never decrease")
    if np.any(fine != np.round(fine)) or fine.min() < 0 or fine.max() >= FINE_CODES:
        raise ValueError(f"trace: fine codes must be whole numbers 0 to {FINE_CODES - 1}")

    tracking = np.flatnonzero(state == TRACK)
    if tracking.size == 0:
        raise ValueError("trace: the controller never entered TRACK")
    start = int(tracking[0])
    tests = np.flatnonzero(testing.astype(bool))
    tests = tests[tests > start]
    stop = int(tests[0]) if tests.size else time.size - 1
    if time[stop] <= time[start]:
        raise ValueError(f"trace: nothing recorded between TRACK at {time[start]:.3f} ns and the sign test")
    bands = np.unique(coarse[start:stop + 1])
    if bands.size != 1:
        raise ValueError(f"trace: coarse took {bands.tolist()} before the sign test, so the fine codes are not in one band")

    # Samples at one time keep the last, so the changes stay in order.
    times, codes = [time[start]], [int(fine[start])]
    for k in start + 1 + np.flatnonzero(np.diff(fine[start:stop]) != 0):
        if time[k] == times[-1]:
            codes[-1] = int(fine[k])
        else:
            times.append(time[k])
            codes.append(int(fine[k]))
    return CodeRecord(np.array(times), np.array(codes), float(time[start]), float(time[stop]), bool(tests.size))


def step_response(record, cycle_ns, errors_ps, lsb_ps):
    """Settling of the warm start's step: the time from TRACK to the reference cycle after which tap 8's
    error stays within the span of the dither that follows, up to the record's end.

    The walk runs from the preset code one way until the code first turns back, or until it stops; the
    dither is every code held from that turning code on, and its span the least and greatest error
    over its cycles, widened by SPAN_TOLERANCE_LSB of the line's LSB (lsb_ps) each side. A dither over
    three codes so counts from the cycle the error first enters it, wherever the walk passes its outer
    code."""
    lsb = _finite("lsb_ps", lsb_ps)
    if lsb <= 0:
        raise ValueError(f"lsb_ps {lsb} must be positive")
    cycles = np.asarray(cycle_ns, dtype=float)
    errors = np.asarray(errors_ps, dtype=float)
    if cycles.ndim != 1 or errors.shape != cycles.shape:
        raise ValueError(f"cycles: {cycles.size} times and {errors.size} errors")
    if not np.all(np.isfinite(cycles)) or not np.all(np.isfinite(errors)) or np.any(np.diff(cycles) <= 0):
        raise ValueError("cycles: times and errors must be finite, the times increasing")
    times, codes = np.asarray(record.times_ns, dtype=float), np.asarray(record.codes)
    if times.size == 0 or times.size != codes.size or times[0] != record.track_ns or np.any(np.diff(times) <= 0) \
            or times[-1] >= record.end_ns:
        raise ValueError("code record: changes must rise from TRACK and end before the record's end")
    if np.any(np.abs(np.diff(codes)) != 1):
        raise ValueError(f"code record: the fine code moved by more than one code ({codes.tolist()})")

    kept = (cycles >= record.track_ns) & (cycles < record.end_ns)
    cycles, errors = cycles[kept], errors[kept]

    # walk and turn
    turn = codes.size - 1
    if codes.size > 1:
        way = np.sign(codes[1] - codes[0])
        reversed_at = np.flatnonzero(np.sign(np.diff(codes)) != way)
        if reversed_at.size:
            turn = int(reversed_at[0])
    dither = cycles >= times[turn]
    dither[np.flatnonzero(dither)[:DITHER_SKIP_CYCLES]] = False
    if np.count_nonzero(dither) < DITHER_MIN_CYCLES:
        raise ValueError(f"the dither from {times[turn]:.3f} ns holds {np.count_nonzero(dither)} cycles before the "
                         f"record ends at {record.end_ns:.3f} ns, fewer than {DITHER_MIN_CYCLES}")
    low, high = float(errors[dither].min()), float(errors[dither].max())

    tolerance = SPAN_TOLERANCE_LSB * lsb
    outside = np.flatnonzero((errors < low - tolerance) | (errors > high + tolerance))
    settled = cycles[outside[-1] + 1] if outside.size else record.track_ns
    return Response(float(settled - record.track_ns), int(abs(codes[turn] - codes[0])), float(times[turn] - times[0]),
                    tuple(sorted(set(codes[turn:].tolist()))), (low, high))


def fixed_code_votes(params, period_ps, coarse, fines, edges=48, counted=16):
    """The model's BBPD at each fine code held, the line alive and vreg at its target: the share of
    the last counted of edges decisions that read early."""
    if not 0 < counted <= edges:
        raise ValueError(f"{counted} decisions counted of {edges} edges")
    shares = {}
    for fine in fines:
        loop = Loop(params, Reference(period_ps), code=(coarse, fine), vreg_v=params.vreg0_v)
        loop.set_enables(1, 1)
        decisions = [loop.step().bbpd for _ in range(edges)][-counted:]
        shares[int(fine)] = sum(decisions) / counted
    return shares


def turning_pair(shares):
    """The two neighbouring codes between which the votes turn from early to late, every code below
    voting early and every code above late; None otherwise."""
    codes = sorted(shares)
    votes = [shares[code] > 0.5 for code in codes]
    flips = [k for k in range(len(codes) - 1) if votes[k] != votes[k + 1]]
    if len(flips) != 1 or not votes[flips[0]] or codes[flips[0] + 1] - codes[flips[0]] != 1:
        return None
    return codes[flips[0]], codes[flips[0] + 1]


def model_pair(params, period_ps, coarse):
    """The model's own turning pair in the band, found at fixed codes as the settling deck's front end finds its own."""
    shares = fixed_code_votes(params, period_ps, coarse, range(FINE_CODES))
    pair = turning_pair(shares)
    if pair is None:
        raise ValueError(f"the model's votes in band {coarse} do not turn once from early to late")
    return pair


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
    with one sample at every change and one at stop_ns, and tap 8's arrival (cycle_time, s) and error
    from one period (cycle_error_ps) at every edge through the line.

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
    if not isinstance(values, dict) or any(key not in values for key in TRACE_KEYS + CYCLE_KEYS):
        raise CompareError(f"the warm start's trace in {trace_path} lacks one of {', '.join(TRACE_KEYS + CYCLE_KEYS)}")
    trace = {key: np.asarray(values[key], dtype=bool if key in ("locked", "testing") else float if key == "time" else int)
             for key in TRACE_KEYS}
    if trace["time"].size < 2 or any(trace[key].shape != trace["time"].shape for key in TRACE_KEYS):
        raise CompareError("the warm start's trace has fewer than 2 samples or arrays of unequal length")
    trace |= {key: np.asarray(values[key], dtype=float) for key in CYCLE_KEYS}
    if trace["cycle_time"].shape != trace["cycle_error_ps"].shape:
        raise CompareError("the warm start's cycle times and errors differ in length")
    return trace
