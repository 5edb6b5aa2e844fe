#!/usr/bin/env python3
"""Regulator steps: vreg after coarse, fine and vref steps at 4.8 GHz, at fixed codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dllbench import fixed, measure, ngspice, regulator  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402

DECK = Path(__file__).resolve().parent / "blocks" / "ldo_steps.sp"
FREQUENCY = 4.8e9
PERIOD = 1 / FREQUENCY

# The regulator bench read 0.98 mA into vreg at 4.8 GHz (tt, coarse 9).
LINE_CURRENT = 0.98e-3

TOLERANCE = 3e-3
VREF = 0.6
VREF_STEP = 0.02
FINE_LOW = 31

# Each pair of steps (there and back) runs from the operating point, whose start kicks the pass gate
# for about 4 ns, and every step gets WINDOW_CYCLES periods (6.7 ns) before the next. One run of all
# six steps at tt stopped at 42.5 ns on a time step too small in the clock input, so a pair that
# fails that way costs a third of the run. A step on one of the clock source's breakpoints stopped
# the run at tt with a time step of 0, so the steps come a quarter period after the rising edge.
SETTLE_CYCLES = 26
WINDOW_CYCLES = 32
CLOCK_START = 0.1e-9
STEP_PHASE = 0.25

SAVED = ["v(vreg)", "v(xldo.vrep)"]


def steps(coarse):
    """Pairs of steps by name, each step as (name, coarse, fine, vref) after it."""
    return {"coarse": [("coarse_up", coarse + 1, FINE_LOW, VREF), ("coarse_down", coarse, FINE_LOW, VREF)],
            "fine": [("fine_up", coarse, FINE_LOW + 1, VREF), ("fine_down", coarse, FINE_LOW, VREF)],
            "vref": [("vref_up", coarse, FINE_LOW, VREF + VREF_STEP), ("vref_down", coarse, FINE_LOW, VREF)]}


def step_times(count):
    """Step times on the clock source's period boundaries, and the end of the run."""
    times = [CLOCK_START + PERIOD * (SETTLE_CYCLES + STEP_PHASE + WINDOW_CYCLES * index) for index in range(count + 1)]
    return times[:-1], times[-1]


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


def deck(coarse, start, sequence, times, stop):
    control = [f"stop when time={time:.9g}" for time in times]
    control.append(f"tran 0.5p {stop:.9g} 0 1p uic")
    state = ("start", coarse, FINE_LOW, VREF)
    for step in sequence:
        control += alters(state, step) + ["resume"]
        state = step
    params = {"coarse": coarse, "fine": FINE_LOW, "per": PERIOD}
    return fixed.block_deck(f"regulator steps at coarse {coarse}", DECK, params, start, control, SAVED, "steps.dat")


def analyse(data, sequence, times, stop):
    """step_response of each step up to the next, by name."""
    found = {}
    ends = times[1:] + [stop]
    for (name, *_), begin, end in zip(sequence, times, ends):
        found[name] = measure.step_response(data["time"], data["v(vreg)"], begin, end, PERIOD, TOLERANCE)
    return found


def run_pair(corner, coarse, start, name, sequence):
    folder = corner.folder / "steps"
    times, stop = step_times(len(sequence))
    before = ngspice.cpu_seconds()
    ngspice.run_deck(deck(coarse, start, sequence, times, stop), name, folder, pauses=len(times))
    data = ngspice.read_wrdata(folder / "steps.dat", SAVED)
    (folder / "steps.dat").rename(folder / f"{name}.dat")
    cpu = ngspice.cpu_seconds() - before
    simulated = data["time"][-1] * 1e9
    print(f"# {name} steps at {corner.name}: {simulated:.2f} ns, {data['time'].size / simulated:.0f} points a ns, "
          f"{cpu:.0f} CPU s ({cpu / simulated:.1f} s a ns)", file=sys.stderr)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"the run ends at {simulated:.3f} ns, short of {stop * 1e9:.3f} ns")
    return analyse(data, sequence, times, stop)


def main():
    corner = ngspice.corner()
    coarse, _ = fixed.lock_codes(corner.name, FREQUENCY)
    start = regulator.operating_point(corner, coarse, LINE_CURRENT, corner.folder / "steps" / "op")

    # A pair that fails leaves the others' figures, and the bench still fails.
    found, failures = {}, []
    for name, sequence in steps(coarse).items():
        try:
            found |= run_pair(corner, coarse, start, name, sequence)
        except (SimulationError, measure.MeasureError) as error:
            print(f"# {name} steps failed: {error}", file=sys.stderr)
            failures.append(f"{name}: {error}")
    for name, result in found.items():
        means = " ".join(f"{mean * 1e3:.1f}" for mean in result["means"][:12])
        print(f"# {name}: period means after the step (mV) {means} ...", file=sys.stderr)

    ngspice.print_figure("coarse", coarse)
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
