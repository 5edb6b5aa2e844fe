#!/usr/bin/env python3
"""Regulator steps: vreg after coarse, fine and vref steps at 4.8 GHz, at the lock's coarse code found in the run."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dllbench import fixed, lockfind, measure, ngspice, regulator  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402
from dllbench.session import Session  # noqa: E402

DECK = Path(__file__).resolve().parent / "blocks" / "ldo_steps.sp"
FREQUENCY = 4.8e9
PERIOD = 1 / FREQUENCY

# The regulator bench read 0.98 mA into vreg at 4.8 GHz (tt, coarse 9).
LINE_CURRENT = 0.98e-3

TOLERANCE = 3e-3
VREF = 0.6
VREF_STEP = 0.02
FINE_LOW = 31

# The finder's first prediction only, from the LSB measured at ss.
FIRST_LSB = 0.45e-12

# Each pair of steps (there and back) is a run of its own: the first finds the lock's coarse code
# and the others start there. Every step gets WINDOW_CYCLES periods (6.7 ns) before the next. One
# run of all six steps at tt stopped at 42.5 ns on a time step too small in the clock input, so a
# pair that fails that way costs only its own run. A step on one of the clock source's breakpoints
# stopped the run at tt with a time step of 0, so the steps come a quarter period after the rising
# edge.
FIRST_SETTLE = 3.0e-9
WINDOW_CYCLES = 32
CLOCK_START = 0.1e-9
STEP_PHASE = 0.25

SAVED = ["v(vreg)", "v(xldo.vrep)"]


def steps(coarse):
    """Pairs of steps by name, each step as (name, coarse, fine, vref) after it."""
    return {"coarse": [("coarse_up", coarse + 1, FINE_LOW, VREF), ("coarse_down", coarse, FINE_LOW, VREF)],
            "fine": [("fine_up", coarse, FINE_LOW + 1, VREF), ("fine_down", coarse, FINE_LOW, VREF)],
            "vref": [("vref_up", coarse, FINE_LOW, VREF + VREF_STEP), ("vref_down", coarse, FINE_LOW, VREF)]}


def step_times(begin, count):
    """Times of count steps from begin on, each STEP_PHASE of a period after the clock source's rising
    edge and WINDOW_CYCLES periods apart, and the end of the run."""
    first = CLOCK_START + PERIOD * (math.ceil((begin - CLOCK_START) / PERIOD - STEP_PHASE) + STEP_PHASE)
    times = [first + PERIOD * WINDOW_CYCLES * index for index in range(count + 1)]
    return times[:-1], times[-1]


def run_length(count, search):
    """Upper bound of one pair's session."""
    first = lockfind.most_time(PERIOD, FIRST_SETTLE) if search else FIRST_SETTLE + lockfind.longest_settle(PERIOD)
    return first + lockfind.longest_settle(PERIOD) + PERIOD * (WINDOW_CYCLES * count + 2)


def alters(before, after):
    """alter lines that take the register outputs and vref from one step's state to the next."""
    lines = []
    for prefix, position, bits in (("ec", 1, 5), ("ef", 2, 6)):
        for bit in range(bits):
            level = after[position] >> bit & 1
            if level != before[position] >> bit & 1:
                lines.append(f"alter {prefix}{bit} gain={level}")
    if after[3] != before[3]:
        lines.append(f"alter vvref dc={after[3]:.6g}")
    if not lines:
        raise SimulationError(f"step {after[0]} changes nothing")
    return lines


def deck(coarse, fine, start):
    params = {"coarse": coarse, "fine": fine, "per": PERIOD}
    return fixed.session_deck(f"regulator steps from coarse {coarse}, fine {fine}", DECK, params, start)


def analyse(data, sequence, times, stop):
    """step_response of each step up to the next, by name."""
    found = {}
    ends = times[1:] + [stop]
    for (name, *_), begin, end in zip(sequence, times, ends):
        found[name] = measure.step_response(data["time"], data["v(vreg)"], begin, end, PERIOD, TOLERANCE)
    return found


class Bench:
    def __init__(self):
        self.corner = ngspice.corner()
        self.folder = self.corner.folder / "steps"
        self.starts = {}
        self.lock = None
        self.find_cpu = None

    def start(self, coarse):
        if coarse not in self.starts:
            self.starts[coarse] = regulator.operating_point(self.corner, coarse, LINE_CURRENT, self.folder / "op",
                                                            name=f"regulator_op_{coarse}")
        return self.starts[coarse]

    def run_pair(self, name):
        """One pair of steps in a session: the first pair finds the lock, the others settle at its coarse
        code; then fine goes to FINE_LOW and the steps follow once vbn and vreg have settled."""
        search = self.lock is None
        coarse, fine = fixed.first_guess(self.corner.name, FREQUENCY)[:2] if search else self.lock
        before = ngspice.cpu_seconds()
        with Session(deck(coarse, fine, self.start(coarse)), name, self.folder, run_length(2, search)) as session:
            reader = lockfind.LineReader(session, PERIOD, coarse, fine, FIRST_SETTLE, ngspice.note)
            if search:
                lock, cost = reader.find(coarse, fine, FIRST_LSB)
                self.lock, self.find_cpu = (lock.coarse, lock.fine), cost["cpu"]
                coarse = lock.coarse
            reader.hold(coarse, FINE_LOW)

            sequence = steps(coarse)[name]
            times, stop = step_times(session.time, len(sequence))
            state = ("start", coarse, FINE_LOW, VREF)
            for step, time in zip(sequence, times):
                session.run_to(time)
                for line in alters(state, step):
                    session.command(line)
                state = step
            session.run_to(stop)
            data = session.read(SAVED, name)
        cpu = ngspice.cpu_seconds() - before
        simulated = data["time"][-1] * 1e9
        ngspice.note(f"# {name} steps at {self.corner.name}: {simulated:.2f} ns, {data['time'].size / simulated:.0f} points a ns, "
            f"{cpu:.0f} CPU s ({cpu / simulated:.1f} s a ns)")
        return analyse(data, sequence, times, stop)


def main():
    bench = Bench()

    # A pair that fails leaves the others' figures, and the bench still fails; without a lock none can run.
    found, failures = {}, []
    for name in steps(0):
        try:
            found |= bench.run_pair(name)
        except (SimulationError, measure.MeasureError) as error:
            if bench.lock is None:
                raise
            ngspice.note(f"# {name} steps failed: {error}")
            failures.append(f"{name}: {error}")
    for name, result in found.items():
        means = " ".join(f"{mean * 1e3:.1f}" for mean in result["means"][:12])
        ngspice.note(f"# {name}: period means after the step (mV) {means} ...")

    ngspice.print_figure("coarse", bench.lock[0])
    ngspice.print_figure("fine", bench.lock[1])
    ngspice.print_figure("find_cpu_s", bench.find_cpu)
    ngspice.print_figure("fine_low", FINE_LOW)
    for name, result in found.items():
        ngspice.print_figure(f"{name}_before_v", result["before"])
        ngspice.print_figure(f"{name}_final_v", result["final"])
        ngspice.print_figure(f"{name}_settle_ns", result["settle"] * 1e9)
        ngspice.print_figure(f"{name}_peak_mv", result["peak"] * 1e3)
        ngspice.print_figure(f"{name}_peak_at_ns", result["peak_at"] * 1e9)
        if name.startswith("vref"):
            ngspice.print_figure(f"{name}_overshoot_mv", result["overshoot"] * 1e3)
            moved = abs(result["final"] - result["before"])
            ngspice.print_figure(f"{name}_overshoot_pct", 100 * result["overshoot"] / moved)
    if failures:
        raise SimulationError("; ".join(failures))
    slowest, settle = measure.slowest({name: result["settle"] for name, result in found.items()
                                       if not name.startswith("vref")})
    print(f"# slowest code step: {slowest}", file=sys.stderr)
    ngspice.print_figure("code_settle_ns", settle * 1e9)
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    ngspice.run_bench(main, "ldosteps", (SimulationError, measure.MeasureError))
