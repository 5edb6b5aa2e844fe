#!/usr/bin/env python3
"""Regulator through a 300 ns clock gap at 4.8 GHz, at the lock found on the bench's deck, and the line after the restart."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dllbench import fixed, lockfind, measure, ngspice, regulator  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402
from dllbench.session import Session  # noqa: E402
from ldo_steps import CLOCK_START, FREQUENCY, LINE_CURRENT, PERIOD, TOLERANCE  # noqa: E402

DECK = Path(__file__).resolve().parent / "blocks" / "ldo_gap.sp"

# schedule in periods: 10 ns locked (the start's kick settles in about 4 ns), the gap, 20 ns after
LOCK_CYCLES = 48
GAP_CYCLES = 1440
AFTER_CYCLES = 96
READ_CYCLES = 10

# A maximum step of 1 ps costs as much a ns in the gap as with the clock running (1,003 and 1,061
# points a ns at ff), and a larger one stopped every run at ff with a time step too small in the
# clock input within 232 ps of the start (doc/notes/ldo-dead-line.md). So the maximum step is
# TMAX_GAP, and while the clock runs a source on a node of its own sets a breakpoint every PACE,
# which keeps the steps there near 1 ps. The pacing runs on QUIET_AFTER past the clock's stop.
TMAX_GAP = 20e-12
PACE = 2e-12
QUIET_AFTER = 2e-9

SAVED = ["v(vreg)", "v(xldo.vrep)", "v(t0p)", "v(t0n)", "v(t8p)", "v(t8n)"]

# The lock is found in a run of its own on this deck with the clock running throughout and a 1 ps
# maximum step. A source's breakpoints follow on from the start of the run, so an alter that moves
# the restart later in the same run leaves the restart's edges without breakpoints.
FIRST_LSB = 0.45e-12
FIRST_SETTLE = 3.0e-9


def schedule():
    stop_at = CLOCK_START + LOCK_CYCLES * PERIOD
    restart = stop_at + GAP_CYCLES * PERIOD
    return stop_at, restart, restart + AFTER_CYCLES * PERIOD


def pace_times():
    """Breakpoints of the pacing source: every PACE while the clock runs, none in the gap."""
    stop_at, restart, end = schedule()
    return np.concatenate((np.arange(0, stop_at + QUIET_AFTER, PACE), np.arange(restart - PACE, end + PACE, PACE)))


def deck(coarse, fine, start, tmax):
    _, _, end = schedule()
    params = {"coarse": coarse, "fine": fine, "per": PERIOD, "cycles": LOCK_CYCLES, "gap": GAP_CYCLES * PERIOD}
    points = " ".join(f"{time:.6g} {0.001 * (index % 2):g}" for index, time in enumerate(pace_times()))
    control = [f"tran 1p {end:.9g} 0 {tmax:.3g} uic"]
    return fixed.block_deck(f"regulator through a clock gap at coarse {coarse}, fine {fine}", DECK, params, start,
                            control, SAVED, "gap.dat", elements=[f"vpace pace 0 pwl({points})"])


def phase_error_ps(data, begin, end):
    """Mean of tap 8's rising edges in [begin, end) against tap 0 one period earlier, and their count."""
    t = data["time"]
    tap0 = measure.diff_crossings(t, data["v(t0p)"], data["v(t0n)"], "rise")
    tap8 = measure.diff_crossings(t, data["v(t8p)"], data["v(t8n)"], "rise")
    late = tap8[(tap8 >= begin) & (tap8 < end)]
    if late.size < 2:
        raise SimulationError(f"fewer than two tap 8 edges from {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    return float(np.mean(measure.phase_errors(tap0, late, PERIOD))) * 1e12, late.size


def analyse(data):
    t, vreg = data["time"], data["v(vreg)"]
    stop_at, restart, end = schedule()
    locked = float(np.mean(measure.cycle_means(t, vreg, stop_at - PERIOD * np.arange(READ_CYCLES), PERIOD)))
    gap = measure.excursion(t, vreg, stop_at, restart, PERIOD, locked, TOLERANCE)
    after = measure.excursion(t, vreg, restart, end, PERIOD, locked, TOLERANCE)
    final = float(np.mean(measure.cycle_means(t, vreg, end - PERIOD * np.arange(READ_CYCLES), PERIOD)))
    before, _ = phase_error_ps(data, stop_at - READ_CYCLES * PERIOD, stop_at)
    window = READ_CYCLES * PERIOD
    again, edges = phase_error_ps(data, end - window, end)
    return {"vreg_locked_v": locked, "vreg_gap_high_mv": gap["high"] * 1e3, "vreg_gap_low_mv": gap["low"] * 1e3,
            "vreg_after_high_mv": after["high"] * 1e3, "vreg_after_low_mv": after["low"] * 1e3,
            "vreg_back_ns": after["settle"] * 1e9, "vreg_end_error_mv": (final - locked) * 1e3,
            "phase_error_before_ps": before, "phase_error_after_ps": again, "tap8_edges_after": edges}


def find_codes(corner, folder):
    """The lock at the corner from the first guess, in a session on the gap deck that never stops the
    clock; returns the lock and the finder's CPU."""
    coarse, fine = fixed.first_guess(corner.name, FREQUENCY)[:2]
    start = regulator.operating_point(corner, coarse, LINE_CURRENT, folder / "op", name="regulator_op_find")
    stop = lockfind.most_time(PERIOD, FIRST_SETTLE) + 2 * PERIOD
    params = {"coarse": coarse, "fine": fine, "per": PERIOD, "cycles": math.ceil(stop / PERIOD) + 1, "gap": 1.0}
    text = fixed.session_deck(f"gap bench lock finder from coarse {coarse}, fine {fine}", DECK, params, start)
    with Session(text, "find", folder, stop) as session:
        reader = lockfind.LineReader(session, PERIOD, coarse, fine, FIRST_SETTLE, ngspice.note)
        return reader.find(coarse, fine, FIRST_LSB)


def main(tmax=TMAX_GAP):
    corner = ngspice.corner()
    folder = corner.folder / "gap"
    lock, cost = find_codes(corner, folder)
    coarse, fine = lock.coarse, lock.fine
    start = regulator.operating_point(corner, coarse, LINE_CURRENT, folder / "op")
    before = ngspice.cpu_seconds()
    ngspice.run_deck(deck(coarse, fine, start, tmax), "gap", folder)
    data = ngspice.read_wrdata(folder / "gap.dat", SAVED)
    cpu = ngspice.cpu_seconds() - before

    stop_at, restart, end = schedule()
    if data["time"][-1] < end * (1 - 1e-6):
        raise SimulationError(f"the run ends at {data['time'][-1] * 1e9:.3f} ns, short of {end * 1e9:.3f} ns")
    t = data["time"]
    for label, begin, finish in (("locked", 0, stop_at), ("gap", stop_at, restart), ("after", restart, end)):
        points = np.count_nonzero((t >= begin) & (t < finish))
        print(f"# {label}: {points / ((finish - begin) * 1e9):.0f} points a ns", file=sys.stderr)
    print(f"# gap run at {corner.name}: {t[-1] * 1e9:.2f} ns, {cpu:.0f} CPU s ({cpu / (t[-1] * 1e9):.1f} s a ns)",
          file=sys.stderr)

    ngspice.print_figure("coarse", coarse)
    ngspice.print_figure("fine", fine)
    ngspice.print_figure("find_cpu_s", cost["cpu"])
    for name, value in analyse(data).items():
        ngspice.print_figure(name, value)
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    ngspice.run_bench(main, "ldogap", (SimulationError, measure.MeasureError))
