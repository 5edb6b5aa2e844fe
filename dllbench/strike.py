"""Single-event strikes on the analog part at fixed codes: decks, edge records and recovery."""

import math
from pathlib import Path

import numpy as np

from dllbench import measure, ngspice
from dllbench.measure import MeasureError
from dllbench.ngspice import SimulationError

DECK = Path(__file__).resolve().parents[1] / "benches" / "strike.sp"
TAPS = 9
TOLERANCE_PS = 2.0
CYCLES = 9

def _stage_nodes(stage):
    prefix = "xline." if stage == 9 else ""
    return [(f"t{stage}p", f"{prefix}t{stage}p"), (f"t{stage}n", f"{prefix}t{stage}n"),
            (f"tail{stage}", f"xline.xs{stage}.tail")]


def _regulator_nodes(*names):
    return [(f"ldo_{name}", f"xldo.{name}") for name in names]


# struck nodes by family: deck label, node
CI_NODES = {
    "vbn": [("vbn", "vbn")],
    "vreg": [("vreg", "vreg")],
    "signal": [pair for stage in (1, 4, 8) for pair in (_stage_nodes(stage)[0], _stage_nodes(stage)[2])],
    "regulator": _regulator_nodes("dref"),
    "dac": [("iref", "iref")],
}


SWEEP_NODES = {
    "vbn": [("vbn", "vbn")],
    "vreg": [("vreg", "vreg")],
    "signal": [pair for stage in range(10) for pair in _stage_nodes(stage)],
    "regulator": _regulator_nodes("gate", "vrep", "vrep_zero", "dfb", "dref", "nmir", "tail", "tail_en"),
    "dac": [("dac_vddf", "xdac.vddf"), ("iref", "iref"), ("dac_pm", "xdac.pm"), ("dac_t1", "xdac.t1")]
    + [(f"dac_{kind}{bit}", f"xdac.{kind}{bit}") for bit in range(5) for kind in "ms"],
}


def share(cases, part):
    """Part "K/N" of the cases, every Nth from the Kth, so that a long sweep runs as N jobs that each hold
    every node and sign; all of them when part is empty."""
    if not part.strip():
        return list(cases)
    try:
        index, count = (int(word) for word in part.split("/"))
    except ValueError:
        raise SimulationError(f"part {part!r}: give K/N") from None
    if not 1 <= index <= count:
        raise SimulationError(f"part {part!r}: K must be 1 to N")
    chosen = list(cases)[index - 1::count]
    if not chosen:
        raise SimulationError(f"part {part!r} of {len(cases)} strikes holds none")
    return chosen


# the pulse

def amplitude(charge, rise, fall):
    """Peak scale of ngspice's exp source whose double exponential carries charge (C)."""
    for name, value in (("charge", charge), ("rise", rise), ("fall", fall)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number: {value!r}")
    if rise <= 0 or fall <= rise:
        raise MeasureError(f"the pulse needs 0 < rise < fall, has rise {rise} and fall {fall}")
    return charge / (fall - rise)


def exp_source(t, v1, v2, td1, tau1, td2, tau2):
    """ngspice's exp source at the times t."""
    t = np.asarray(t, dtype=float)
    value = np.full(t.shape, float(v1))
    rising = t >= td1
    value[rising] += (v2 - v1) * (1 - np.exp(-(t[rising] - td1) / tau1))
    falling = t >= td2
    value[falling] += (v1 - v2) * (1 - np.exp(-(t[falling] - td2) / tau2))
    return value


# decks

TAP_VECTORS = [f"v(t{k}{side})" for k in range(TAPS) for side in "pn"]


def arming(strikes, rise, fall):
    """The pauses of one run that strikes in turn, (pause, label, time, amplitude) in time order, each
    with the alter lines that arm its source and idle the one before."""
    steps = []
    previous = None
    for index, (pause, label, at, amp) in enumerate(strikes):
        if not pause < at or (previous and not previous[1] < pause):
            raise SimulationError(f"strike {index} on {label}: pause {pause:.4g} s out of order")
        lines = []
        if previous:
            lines.append(f"@is_{previous[0]}[exp] = [ 0 0 {previous[1]:.6e} {rise:.4e} {previous[1]:.6e} {fall:.4e} ]")
        lines.append(f"@is_{label}[exp] = [ 0 {amp:.6e} {at:.6e} {rise:.4e} {at:.6e} {fall:.4e} ]")
        steps.append((pause, lines))
        previous = (label, at)
    return steps


def strike_in(session, strikes, stop, rise, fall):
    """Run a session through the strikes, pausing before each to arm it as arming() does, and on
    to stop."""
    for pause, alters in arming(strikes, rise, fall):
        session.run_to(pause)
        for line in alters:
            session.alter(line)
    session.run_to(stop)


def control(strikes, stop, rise, fall):
    """Control lines of one run that pauses before every strike and arms it as arming() does."""
    lines = []
    for index, (pause, alters) in enumerate(arming(strikes, rise, fall)):
        lines.append(f"stop when time > {pause:.6e}")
        lines.append(f"tran 0.5p {stop:.6e} 0 1p uic" if index == 0 else "resume")
        lines.append("delete all")
        lines += [f"alter {line}" for line in alters]
    lines.append("resume" if strikes else f"tran 0.5p {stop:.6e} 0 1p uic")
    return lines


def session_deck(params, saved):
    """benches/strike.py's deck with params set and no control section, for a Session."""
    lines = ["* strike run", *ngspice.header_lines(), f".include '{DECK}'"]
    lines += [f".param {name}={value:.9g}" for name, value in params.items()]
    lines += [".options method=trap", f".save {' '.join(saved)}"]
    return "\n".join(lines)


def deck(params, saved, strikes, stop, rise, fall):
    """Run deck of benches/strike.sp with params set, from the deck's own starting state, striking
    as control() does and writing saved to strike.dat."""
    lines = [session_deck(params, saved), ".control", *control(strikes, stop, rise, fall), "set wr_singlescale",
             "set wr_vecnames", "option numdgt=9", f"wrdata strike.dat {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines)


def drop_repeats(path):
    """Rewrite a wrdata file without the rows that repeat the time before them, which ngspice
    writes where a run pauses and resumes. A time that goes back fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no wrdata file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    kept, last = lines[:1], -math.inf
    for number, line in enumerate(lines[1:], start=2):
        try:
            time = float(line.split()[0])
        except (IndexError, ValueError):
            raise SimulationError(f"{path}:{number}: not a row of numbers") from None
        if time < last:
            raise SimulationError(f"{path}:{number}: time goes back")
        if time > last:
            kept.append(line)
            last = time
    path.write_text("\n".join(kept) + "\n")


def locked_edges(edges, period, begin, end, stop):
    """Every tap's edges in the settled state, from its edges in [begin, end] repeated at the
    period up to stop."""
    locked = {}
    for key, times in edges.items():
        times = np.asarray(times, dtype=float)
        settled = times[(times >= begin) & (times <= end)]
        if settled.size < 2:
            raise MeasureError(f"tap {key[0]} has {settled.size} {key[1]} edges in the settled cycles")
        spacing = np.diff(settled)
        if np.max(np.abs(spacing - period)) > 0.1 * period:
            raise MeasureError(f"tap {key[0]} {key[1]} edges are not a period apart in the settled cycles")
        first = float(np.mean(settled - period * np.arange(settled.size)))
        locked[key] = first + period * np.arange(math.ceil((stop - first) / period) + 1)
    return locked


# edge records

def tap_edges(data, since=0.0):
    """Rising and falling crossings of every tap's differential pair after since (s)."""
    edges = {}
    for tap in range(TAPS):
        p, n = data[f"v(t{tap}p)"], data[f"v(t{tap}n)"]
        for edge in measure.EDGES[:2]:
            times = measure.diff_crossings(data["time"], p, n, edge)
            edges[(tap, edge)] = times[times > since]
    return edges


def deviations(reference, struck, period, begin, end):
    """Per tap and edge, the struck run's edges against the reference run's same edges in
    [begin, end]. Returns a list of (reference edge time, deviation s) where a reference edge with
    no struck edge, or more than one, within half a period reads as inf (a lost or added edge)."""
    if set(reference) != set(struck) or not reference:
        raise MeasureError("the two runs hold different taps or none")
    period = float(period)
    if not period > 0 or not end > begin:
        raise MeasureError(f"bad window {begin} to {end} or period {period}")
    found = []
    for key in sorted(reference):
        ref = np.asarray(reference[key], dtype=float)
        hit = np.asarray(struck[key], dtype=float)
        ref = ref[(ref >= begin) & (ref <= end)]
        if ref.size == 0:
            raise MeasureError(f"tap {key[0]} has no {key[1]} edge between {begin:.4g} and {end:.4g} s")
        for time in ref:
            near = hit[np.abs(hit - time) < period / 2]
            found.append((float(time), float(near[0] - time) if near.size == 1 else math.inf))
        # A struck edge in the window that is nearest to no reference edge is an added edge.
        every = np.asarray(reference[key], dtype=float)
        for time in hit[(hit >= begin) & (hit <= end)]:
            if np.min(np.abs(every - time)) >= period / 2:
                found.append((float(time), math.inf))
    return found


def recovery(found, strike, period, cycles, tolerance=TOLERANCE_PS * 1e-12):
    """Reference cycles from the strike until every deviation stays within tolerance to the end of
    the cycles followed, and the largest finite excursion (s). A run whose last followed cycle
    still holds an edge outside reads cycles + 1."""
    if not found:
        raise MeasureError("no edges to judge")
    if not period > 0 or cycles < 1:
        raise MeasureError(f"bad period {period} or cycles {cycles}")
    late = [time for time, deviation in found if not abs(deviation) <= tolerance]
    finite = [abs(deviation) for _, deviation in found if math.isfinite(deviation)]
    excursion = max(finite) if finite else math.inf
    if not late:
        return 0, excursion
    count = math.ceil((max(late) - strike) / period)
    if count < 1:
        count = 1
    return (cycles + 1 if count >= cycles else count), excursion


def worst(results):
    """The worst of {case: (cycles, excursion)}: most cycles, then the largest excursion."""
    if not results:
        raise MeasureError("no strikes")
    return max(results, key=lambda case: (results[case][0], results[case][1]))
