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

from dllbench import fixed, lockfind, measure, ngspice, regulator, strike  # noqa: E402
from dllbench.measure import MeasureError  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402
from dllbench.session import Session  # noqa: E402

LINE_CURRENT_A = 0.75e-3  # at 4.8 GHz, scaled with the clock

# settling run and lock finder
CLOCK_DELAY = 0.1e-9
FIRST_SETTLE = 3e-9
CHECK_CYCLES = 4
SETTLED_MV = 1.0

# strike timing: a slot of strike.CYCLES judged cycles and one quiet cycle
SLOT = 10
TAIL = 5e-12
CI_PHASES = (0.25, 0.75)  # of a period after the clock source's rising edge
SWEEP_PHASES = 20
SAVED = ["v(refp)", "v(refn)", *strike.TAP_VECTORS, "v(vreg)", "v(vbn)"]


class Clock:
    """One clock: a run that settles, finds the lock, then strikes one node after another, each in
    its own slot of SLOT cycles, judged against the settled edges repeated at the period."""

    def __init__(self, corner, frequency, folder):
        self.corner = corner
        self.frequency = frequency
        self.period = 1.0 / frequency
        self.coarse, self.fine, self.lsb = fixed.first_guess(corner.name, frequency)
        self.label = f"{frequency / 1e9:.1f}".replace(".", "g")
        self.folder = folder / self.label

    def bound(self, cases):
        """An upper bound on the run's end: the finder's longest search, and the strikes."""
        return lockfind.most_time(self.period, FIRST_SETTLE) + (len(cases) * SLOT + 2) * self.period + TAIL

    def find(self, session):
        """Find the lock in the session and hold it until vbn and vreg settle. Returns the first clock
        edge after the hold, where the strikes' slots begin."""
        log = lambda message: print(f"{message}, {session.cpu():.0f} CPU s", file=sys.stderr)
        self.reader = lockfind.LineReader(session, self.period, self.coarse, self.fine, FIRST_SETTLE, log)
        self.lock = lockfind.find_lock(self.reader, self.coarse, self.fine, self.lsb)
        self.finder_cpu = session.cpu()
        print(f"# {self.label}: first guess {self.coarse}/{self.fine}, {self.lock.describe()}; settle holds "
              f"{', '.join(f'{hold * 1e9:.2f}' for hold in self.reader.settle_times)} ns, finder done at "
              f"{session.time * 1e9:.3f} ns after {self.finder_cpu:.0f} CPU s", file=sys.stderr)
        self.reader.hold(self.lock.coarse, self.lock.fine)
        return CLOCK_DELAY + math.ceil((session.time - CLOCK_DELAY) / self.period) * self.period

    def run(self, cases):
        """Strike every case (family, label, node, sign, phase) in turn; returns {case: (cycles,
        excursion s, edges lost or added, strike time s)}."""
        current = LINE_CURRENT_A * self.frequency / 4.8e9
        self.started = ngspice.cpu_seconds()
        op = regulator.operating_point(self.corner, self.coarse, current, self.folder)
        rise, fall = self.corner.params["strike_rise"], self.corner.params["strike_fall"]
        params = {"coarse": self.coarse, "fine": self.fine, "per": self.period, "clock_delay": CLOCK_DELAY}
        params |= fixed.state_params(op)

        with Session(strike.session_deck(params, SAVED), "strike", self.folder, self.bound(cases)) as session:
            settled = self.find(session)

            # Slot k opens at a clock edge, holds one quiet cycle, and strikes phase periods into the
            # next; its judged cycles end before the next slot's strike.
            strikes, times = [], []
            for index, (family, label, node, sign, phase) in enumerate(cases):
                opening = settled + index * SLOT * self.period
                at = opening + (1 + phase) * self.period
                amp = strike.amplitude(sign * self.corner.params["strike_charge"], rise, fall)
                strikes.append((opening + 0.5 * self.period, label, at, amp))
                times.append(at)
            stop = (times[-1] if times else settled) + strike.CYCLES * self.period + TAIL
            strike.strike_in(session, strikes, stop, rise, fall)
            data = session.read(SAVED)
        self.cpu = ngspice.cpu_seconds() - self.started
        self.stop = stop
        self.points = int(data["time"].size)
        self.coarse, self.fine = self.lock.coarse, self.lock.fine

        # settled state
        begin = settled - CHECK_CYCLES * self.period
        ends = [begin + (index + 1) * self.period for index in range(CHECK_CYCLES)]
        vreg = measure.cycle_means(data["time"], data["v(vreg)"], ends, self.period)
        vbn = measure.cycle_means(data["time"], data["v(vbn)"], ends, self.period)
        drift = max(np.ptp(vreg), np.ptp(vbn)) * 1e3
        edges = strike.tap_edges(data)
        locked = strike.locked_edges(edges, self.period, begin, settled, stop)
        error = float(np.mean(measure.phase_errors(locked[(0, "rise")], locked[(8, "rise")], self.period))) * 1e12
        print(f"# {self.label}: coarse {self.coarse} fine {self.fine} held, settled {settled * 1e9:.3f} ns from the "
              f"regulator's loaded operating point ({current * 1e3:.3f} mA); vreg {vreg[-1]:.4f} V, vbn "
              f"{vbn[-1]:.4f} V, moving {drift:.3f} mV over the last {CHECK_CYCLES} cycles; tap 8 lags tap 0 by "
              f"the period {error:+.2f} ps", file=sys.stderr)
        if drift > SETTLED_MV:
            raise SimulationError(f"{self.label}: vreg or vbn still moves {drift:.2f} mV a cycle at {settled * 1e9:.2f} ns")

        results = {}
        for index, case in enumerate(cases):
            family, label, node, sign, phase = case
            at = times[index]
            found = strike.deviations(locked, edges, self.period, at, at + strike.CYCLES * self.period)
            cycles, excursion = strike.recovery(found, at, self.period, strike.CYCLES)

            # The cycle before the next strike must hold every tap too, or this strike's own
            # cycles were too few to show its recovery and the next strike starts disturbed.
            after = at + strike.CYCLES * self.period
            until = times[index + 1] if index + 1 < len(times) else after
            quiet = strike.deviations(locked, edges, self.period, until - self.period, until)
            if any(not abs(deviation) <= strike.TOLERANCE_PS * 1e-12 for _, deviation in quiet):
                cycles = strike.CYCLES + 1
            lost = sum(math.isinf(deviation) for _, deviation in found)
            window = (data["time"] >= at) & (data["time"] <= after)
            note = f"did not recover within {strike.CYCLES} cycles" if cycles > strike.CYCLES else f"{cycles} cycles"
            print(f"# {self.label} {family} {node} {'+' if sign > 0 else '-'}"
                  f"{self.corner.params['strike_charge'] * 1e15:g} fC at phase {phase:.2f} ({at * 1e9:.4f} ns): "
                  f"{note}, largest excursion {excursion * 1e12:.2f} ps, {lost} edges lost or added, vreg "
                  f"{data['v(vreg)'][window].min():.4f} to {data['v(vreg)'][window].max():.4f} V, vbn "
                  f"{data['v(vbn)'][window].min():.4f} to {data['v(vbn)'][window].max():.4f} V", file=sys.stderr)
            results[case] = (cycles, excursion, lost, at)
        return results


def select(table, families, labels):
    unknown = set(families) - set(table)
    if unknown:
        raise SimulationError(f"no node family {', '.join(sorted(unknown))}; there are {', '.join(table)}")
    chosen = {family: nodes for family, nodes in table.items() if not families or family in families}
    if labels:
        missing = set(labels) - {label for nodes in chosen.values() for label, _ in nodes}
        if missing:
            raise SimulationError(f"no struck node {', '.join(sorted(missing))} in the families chosen")
        chosen = {family: [pair for pair in nodes if pair[0] in labels] for family, nodes in chosen.items()}
        chosen = {family: nodes for family, nodes in chosen.items() if nodes}
    return chosen


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="every node of line, regulator and DAC")
    parser.add_argument("--families", default="", help="comma-separated node families to strike")
    parser.add_argument("--nodes", default="", help="comma-separated node labels of the deck (ldo_gate, t4p)")
    parser.add_argument("--phases", type=int, default=0, help="phases of the cycle, evenly spaced")
    parser.add_argument("--ghz", default="", help="comma-separated clocks in GHz")
    parser.add_argument("--part", default="", help="K/N, every Nth strike from the Kth")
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
                   [word for word in options.families.split(",") if word],
                   [word for word in options.nodes.split(",") if word])
    count = options.phases or (SWEEP_PHASES if options.sweep else 0)
    phases = tuple(index / count for index in range(count)) if count else CI_PHASES
    clocks = (3.2e9, 4.8e9) if options.sweep else (4.8e9,)
    if options.ghz:
        clocks = tuple(float(word) * 1e9 for word in options.ghz.split(","))
    print(f"# corner {corner.name}, {corner.params['strike_charge'] * 1e15:g} fC, rise "
          f"{corner.params['strike_rise'] * 1e12:g} ps, fall {corner.params['strike_fall'] * 1e12:g} ps, "
          f"phases {', '.join(f'{phase:.2f}' for phase in phases)}, {strike.CYCLES} cycles followed", file=sys.stderr)

    cases = [(family, label, node, sign, phase) for family, nodes in table.items() for label, node in nodes
             for sign in (1, -1) for phase in phases]
    cases = strike.share(cases, options.part)
    results, rows = {}, []
    for frequency in clocks:
        clock = Clock(corner, frequency, folder)
        for case, (cycles, excursion, lost, at) in clock.run(cases).items():
            family, label, node, sign, phase = case
            results[(frequency, family, node, sign, phase)] = (cycles, excursion)
            rows.append([f"{frequency / 1e9:.1f}", family, node, "+" if sign > 0 else "-", f"{phase:.2f}",
                         f"{at * 1e12:.1f}", cycles, f"{excursion * 1e12:.3f}", lost])
        ngspice.print_figure(f"coarse_{clock.label}", clock.coarse)
        ngspice.print_figure(f"fine_{clock.label}", clock.fine)
        ngspice.print_figure(f"finder_cpu_{clock.label}_s", clock.finder_cpu)
        print(f"# {clock.label} run: {clock.stop * 1e9:.3f} ns, {clock.cpu:.0f} CPU s, "
              f"{clock.points / (clock.stop * 1e9):.0f} points a ns, {clock.cpu / (clock.stop * 1e9):.1f} CPU s a ns",
              file=sys.stderr)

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
