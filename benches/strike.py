#!/usr/bin/env python3
"""Strike bench: tap recovery after a charge pulse on the line's nodes, in lock at fixed codes."""

import argparse
import csv
import math
import os
import shlex
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dllbench import measure, ngspice, regulator, strike  # noqa: E402
from dllbench.measure import MeasureError  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402

# lock codes (coarse, fine) by corner and clock
CODES = {
    4.8e9: {"tt": (9, 24), "ss": (11, 36), "ff": (8, 31)},
    3.2e9: {"tt": (2, 32), "ss": (3, 32), "ff": (1, 32)},
}
LINE_CURRENT_A = 0.75e-3  # at 4.8 GHz, scaled with the clock

# settling run
CLOCK_DELAY = 0.1e-9
SETTLE = 12e-9
CHECK_CYCLES = 4
SETTLED_MV = 1.0

# strike timing
LEAD = 30e-12
TAIL = 5e-12
CI_PHASES = (0.25, 0.75)
SWEEP_PHASES = 20
SAVED = ["v(refp)", "v(refn)", *strike.TAP_VECTORS, "v(vreg)", "v(vbn)"]


def codes(corner, frequency):
    table = CODES[frequency]
    return table.get(corner.name, table["tt"])


def cycle_means(time, values, begin, period, count):
    means = []
    for index in range(count):
        inside = (time >= begin + index * period) & (time < begin + (index + 1) * period)
        if inside.sum() < 3:
            raise MeasureError(f"cycle {index} after {begin:.4g} s holds {inside.sum()} points")
        means.append(float(np.mean(values[inside])))
    return means


class Clock:
    """One clock: settled state, reference run and the strikes at it."""

    def __init__(self, corner, frequency, folder):
        self.corner = corner
        self.frequency = frequency
        self.period = 1.0 / frequency
        self.coarse, self.fine = codes(corner, frequency)
        self.label = f"{frequency / 1e9:.1f}".replace(".", "g")
        self.folder = folder / self.label
        self.params = {"coarse": self.coarse, "fine": self.fine, "per": self.period}
        self.runs = []

    def run(self, name, params, stop, start=None, keep_from=0.0, state_file=None):
        before = ngspice.cpu_seconds()
        text = strike.deck(self.params | params, SAVED, stop, start, keep_from, state_file)
        ngspice.run_deck(text, name, self.folder)
        data = ngspice.read_wrdata(self.folder / "strike.dat", SAVED)
        (self.folder / "strike.dat").rename(self.folder / f"{name}.dat")
        cpu = ngspice.cpu_seconds() - before
        self.runs.append((name, stop, cpu, int(data["time"].size) / ((stop - keep_from) * 1e9)))
        return data

    def settle(self):
        """Run from the regulator's loaded operating point to a whole number of clock periods past
        SETTLE, check the last cycles, and write the state there as .ic."""
        current = LINE_CURRENT_A * self.frequency / 4.8e9
        op = regulator.operating_point(self.corner, self.coarse, current, self.folder)
        self.start_params = strike.start_params(op)
        cycles = math.ceil((SETTLE - CLOCK_DELAY) / self.period)
        stop = CLOCK_DELAY + cycles * self.period
        begin = stop - CHECK_CYCLES * self.period
        data = self.run("settle", self.start_params | {"clock_delay": CLOCK_DELAY}, stop, keep_from=begin,
                        state_file="state.raw")

        vreg = cycle_means(data["time"], data["v(vreg)"], begin, self.period, CHECK_CYCLES)
        vbn = cycle_means(data["time"], data["v(vbn)"], begin, self.period, CHECK_CYCLES)
        drift = max(np.ptp(vreg), np.ptp(vbn)) * 1e3
        print(f"# {self.label}: coarse {self.coarse} fine {self.fine}, settled {stop * 1e9:.3f} ns from the "
              f"regulator's loaded operating point ({current * 1e3:.3f} mA); vreg {vreg[-1]:.4f} V, vbn "
              f"{vbn[-1]:.4f} V, moving {drift:.3f} mV over the last {CHECK_CYCLES} cycles", file=sys.stderr)
        if drift > SETTLED_MV:
            raise SimulationError(f"{self.label}: vreg or vbn still moves {drift:.2f} mV a cycle at {stop * 1e9:.2f} ns")

        state = regulator.read_raw_end(self.folder / "state.raw", stop)
        (self.folder / "state.raw").unlink()
        self.state = self.folder / "state.ic"
        self.state.write_text(strike.state_ic(state))
        self.state_params = {name: state[node] for name, node in self.ic_nodes().items() if node in state}

    def ic_nodes(self):
        """The deck's ic_* parameters and their nodes, so the deck's own .ic lines agree with the state."""
        nodes = {}
        for name in self.start_params:
            rest = name[3:]
            for prefix, instance in (("ldo_", "xldo."), ("dac_", "xdac.")):
                if rest.startswith(prefix):
                    nodes[name] = instance + rest[len(prefix):]
                    break
            else:
                nodes[name] = rest
        return nodes

    def reference(self):
        """The unstruck run from the state, long enough for every strike's cycles."""
        self.stop = LEAD + 2 * self.period + strike.CYCLES * self.period + TAIL
        data = self.run("reference", self.start_params | self.state_params | {"clock_delay": 0}, self.stop,
                        start=self.state)
        self.edges = strike.tap_edges(data)
        tap0 = self.edges[(0, "rise")]
        tap8 = self.edges[(8, "rise")]
        errors = measure.phase_errors(tap0, tap8, self.period) * 1e12
        print(f"# {self.label}: reference run {self.stop * 1e9:.3f} ns, tap 8 against tap 0 a period earlier "
              f"{errors.min():+.2f} to {errors.max():+.2f} ps", file=sys.stderr)

    def strike_time(self, label, phase):
        """Phase periods after the struck stage's first rising output past LEAD."""
        stage = strike.stage_of(label)
        rises = self.edges[(stage, "rise")]
        rises = rises[rises > LEAD]
        if rises.size == 0:
            raise MeasureError(f"tap {stage} has no rising edge in the reference run")
        return float(rises[0] + phase * self.period)

    def hit(self, family, label, node, sign, phase):
        at = self.strike_time(label, phase)
        charge = sign * self.corner.params["strike_charge"]
        amplitude = strike.amplitude(charge, self.corner.params["strike_rise"], self.corner.params["strike_fall"])
        polarity = "+" if sign > 0 else "-"
        name = f"strike_{label}_{'p' if sign > 0 else 'n'}{round(phase * 100):02d}"
        end = at + strike.CYCLES * self.period
        data = self.run(name, self.start_params | self.state_params | {"clock_delay": 0, "strike_at": at,
                                                                        f"a_{label}": amplitude},
                        end + TAIL, start=self.state)
        found = strike.deviations(self.edges, strike.tap_edges(data), self.period, at, end)
        cycles, excursion = strike.recovery(found, at, self.period, strike.CYCLES)
        lost = sum(math.isinf(deviation) for _, deviation in found)
        vreg = data["v(vreg)"][data["time"] >= at]
        vbn = data["v(vbn)"][data["time"] >= at]
        note = f"did not recover within {strike.CYCLES} cycles" if cycles > strike.CYCLES else f"{cycles} cycles"
        print(f"# {self.label} {family} {node} {polarity}{abs(charge) * 1e15:g} fC at phase {phase:.2f} "
              f"({at * 1e12:.1f} ps): {note}, largest excursion {excursion * 1e12:.2f} ps, "
              f"{lost} edges lost or added, vreg {vreg.min():.4f} to {vreg.max():.4f} V, vbn {vbn.min():.4f} to "
              f"{vbn.max():.4f} V", file=sys.stderr)
        return cycles, excursion, lost, at


def select(table, families):
    if not families:
        return table
    unknown = set(families) - set(table)
    if unknown:
        raise SimulationError(f"no node family {', '.join(sorted(unknown))}; there are {', '.join(table)}")
    return {family: table[family] for family in families}


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="every node of line, regulator and DAC")
    parser.add_argument("--families", default="", help="comma-separated node families to strike")
    parser.add_argument("--phases", type=int, default=0, help="phases of the cycle, evenly spaced")
    parser.add_argument("--ghz", default="", help="comma-separated clocks in GHz")
    # STRIKE_SWEEP passes a part of the sweep through signoff sim, for example "--families regulator --phases 4".
    extra = shlex.split(os.environ.get("STRIKE_SWEEP", "")) if "--sweep" in sys.argv else []
    return parser.parse_args(sys.argv[1:] + extra)


def main():
    options = arguments()
    corner = ngspice.corner()
    for name in ("strike_charge", "strike_rise", "strike_fall"):
        if name not in corner.params:
            raise SimulationError(f"the corner gives no {name}")
    folder = corner.folder / ("strikesweep" if options.sweep else "strike")

    table = select(strike.SWEEP_NODES if options.sweep else strike.CI_NODES,
                   [word for word in options.families.split(",") if word])
    count = options.phases or (SWEEP_PHASES if options.sweep else 0)
    phases = tuple(index / count for index in range(count)) if count else CI_PHASES
    clocks = (3.2e9, 4.8e9) if options.sweep else (4.8e9,)
    if options.ghz:
        clocks = tuple(float(word) * 1e9 for word in options.ghz.split(","))
        if any(clock not in CODES for clock in clocks):
            raise SimulationError(f"clocks {options.ghz} GHz: only 3.2 and 4.8 have lock codes here")
    print(f"# corner {corner.name}, {corner.params['strike_charge'] * 1e15:g} fC, rise "
          f"{corner.params['strike_rise'] * 1e12:g} ps, fall {corner.params['strike_fall'] * 1e12:g} ps, "
          f"phases {', '.join(f'{phase:.2f}' for phase in phases)}, {strike.CYCLES} cycles followed", file=sys.stderr)

    results, rows = {}, []
    for frequency in clocks:
        clock = Clock(corner, frequency, folder)
        clock.settle()
        clock.reference()
        for family, nodes in table.items():
            for label, node in nodes:
                for sign in (1, -1):
                    for phase in phases:
                        cycles, excursion, lost, at = clock.hit(family, label, node, sign, phase)
                        results[(frequency, family, node, sign, phase)] = (cycles, excursion)
                        rows.append([f"{frequency / 1e9:.1f}", family, node, "+" if sign > 0 else "-",
                                     f"{phase:.2f}", f"{at * 1e12:.1f}", cycles, f"{excursion * 1e12:.3f}", lost])
        for name, simulated, cpu, density in clock.runs:
            print(f"# {clock.label} {name}: {simulated * 1e9:.3f} ns, {cpu:.0f} CPU s, {density:.0f} points a ns, "
                  f"{cpu / (simulated * 1e9):.1f} CPU s a ns", file=sys.stderr)

    if options.sweep:
        with open(folder / "sweep.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["ghz", "family", "node", "polarity", "phase", "strike_ps", "cycles", "excursion_ps",
                             "edges_lost_or_added"])
            writer.writerows(rows)
        print(f"# table of {len(rows)} strikes in {folder / 'sweep.csv'}", file=sys.stderr)

    frequency, family, node, sign, phase = strike.worst(results)
    cycles, _ = results[(frequency, family, node, sign, phase)]
    print(f"# worst: {'did not recover' if cycles > strike.CYCLES else f'{cycles} cycles'} after "
          f"{'+' if sign > 0 else '-'}{corner.params['strike_charge'] * 1e15:g} fC on {node} ({family}) at phase "
          f"{phase:.2f}, {frequency / 1e9:.1f} GHz", file=sys.stderr)
    prefix = "sweep_" if options.sweep else ""
    ngspice.print_figure(f"{prefix}recovery_cycles", cycles)
    ngspice.print_figure(f"{prefix}worst_excursion_ps", max(value[1] for value in results.values()) * 1e12)
    for name in table:
        found = {case: value for case, value in results.items() if case[1] == name}
        ngspice.print_figure(f"{prefix}recovery_{name}_cycles", results[strike.worst(found)][0])
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    ngspice.run_bench(main, "strike", errors=(SimulationError, MeasureError))
