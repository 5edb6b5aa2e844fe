#!/usr/bin/env python3
"""Line bench: range, band overlap and fine step of the delay line at one corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dllbench import line, measure, ngspice, regulator  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402

LOCK_SHORTEST_PS = 1e12 / 4.8e9
LOCK_LONGEST_PS = 1e12 / 3.2e9
MARGIN_PS = 25.0
RERUN_PCT = 3.0
PASSES = 3
LINE_CURRENT_GUESS_A = 0.75e-3
SUPPLY_FINE = 32
SUPPLY_CLOCKS = (("3g2", 3.2e9), ("4g8", 4.8e9))
# The code below carries 1, 2 and 4 follows a jump of two codes at most, and its first setting read
# within 0.08 ps of its second on either edge at tt, so it is held once.
SETTLE_FROM = 8
# A crossing row reads only the range's two ends, so its run (range_only = 1 in the row's "at") holds
# bands 0 and 31 and nothing else.
RANGE_BANDS = (0, 31)

def near(measured, clocked):
    return abs(measured - clocked) <= RERUN_PCT / 100 * measured


def supply_code(lock, ends, frequency):
    target = 1e12 / frequency
    return min(lock, key=lambda code: abs(0.5 * sum(ends[code]) - target))


class Bench:
    def __init__(self, carries=line.CARRIES):
        """carries: the carries that the weights run reads, 1, 2, 4 and so on from the lowest bit."""
        self.corner = ngspice.corner()
        self.folder = self.corner.folder / "line"
        self.guesses = line.first_guesses(self.corner.name)
        self.ends = {}          # accepted band ends
        self.currents = {}      # line current at each coarse code and the clock it ran at
        self.weights = None
        self.supply = {}
        self.op = None
        self.runs = []
        self.range_only = bool(self.corner.params.get("range_only", 0))
        self.carries = tuple(carries)

    def known(self):
        return self.guesses | self.ends

    def current_estimate(self, coarse, frequency):
        if not self.currents:
            return LINE_CURRENT_GUESS_A * frequency / 4.8e9
        nearest = min(self.currents, key=lambda code: abs(code - coarse))
        current, at = self.currents[nearest]
        return current * frequency / at

    def range_plan(self):
        """Both ends of bands 0 and 31 that are not accepted yet."""
        ends = self.known()
        jobs = []
        for coarse in RANGE_BANDS:
            if coarse not in self.ends:
                short, long = ends[coarse]
                jobs += [("end", coarse, 0, 1e12 / short, long), ("end", coarse, 63, 1e12 / long, long)]
        return jobs

    def end_jobs(self, coarse):
        short, long = self.known()[coarse]
        return [("end", coarse, 0, 1e12 / short, long), ("end", coarse, 63, 1e12 / long, long)]

    def carry_jobs(self, coarse):
        short, long = self.known()[coarse]
        return [("weights", coarse, fine, 1e12 / (short + fine / 63 * (long - short)), long)
                for fine in line.weight_codes(carries=self.carries, settle_from=SETTLE_FROM)]

    def plan(self):
        """Settings of the next run: band ends not yet accepted, the carries of the slowest lock band
        and the supply settings, with the coarse code rising through the run and band 31 last."""
        ends = self.known()
        bands, lock, _ = line.lock_plan(ends, LOCK_SHORTEST_PS, LOCK_LONGEST_PS)
        jobs = {coarse: [] for coarse in bands}
        for coarse in bands:
            if coarse not in self.ends:
                jobs[coarse] += self.end_jobs(coarse)
        slowest = lock[0]
        if self.weights is None or self.weights["coarse"] != slowest:
            jobs[slowest] += self.carry_jobs(slowest)
        for label, frequency in SUPPLY_CLOCKS:
            coarse = supply_code(lock, ends, frequency)
            if self.supply.get(label, {}).get("coarse") != coarse:
                longest = max(ends[coarse][1], 1e12 / frequency)
                jobs[coarse].append(("supply", coarse, SUPPLY_FINE, frequency, longest, label))
        order = sorted(code for code in jobs if code != 31) + ([31] if 31 in jobs else [])
        return [job for code in order for job in jobs[code]], lock

    def run(self, jobs, attempt):
        folder = self.folder / f"pass_{attempt}"
        first = jobs[0][1]
        before = ngspice.cpu_seconds()
        self.op = regulator.operating_point(self.corner, first, self.current_estimate(first, jobs[0][3]), folder,
                                            guess=self.op)
        op_cpu = ngspice.cpu_seconds() - before
        # vreg still moves by several mV for about 2 ns after the first wavefront, so the first
        # setting is held once more before it counts.
        settings = [(coarse, fine, frequency, longest * 1.1 + MARGIN_PS) for _, coarse, fine, frequency, longest, *_
                    in jobs]
        settings.insert(0, settings[0])
        stages = tuple(index + 1 for index, job in enumerate(jobs) if job[0] == "supply")
        result = line.chained_run(settings, folder, self.op, name="line", stage_settings=stages)
        result = {key: value[1:] if isinstance(value, list) and len(value) == len(settings) else value
                  for key, value in result.items()}
        result["stage_delays_ps"] = {index - 1: delays for index, delays in result["stage_delays_ps"].items()}
        result["vbn_ripple_v"] = {index - 1: ripple for index, ripple in result["vbn_ripple_v"].items()}
        simulated = result["stop"]
        self.runs.append((f"pass {attempt}", len(jobs), op_cpu, result["cpu_s"], simulated, result["points"]))
        print(f"# pass {attempt}: {len(jobs)} settings from coarse {first}, operating point {op_cpu:.0f} CPU s, "
              f"transient {simulated * 1e9:.2f} ns, {result['points']} points, {result['cpu_s']:.0f} CPU s "
              f"({result['cpu_s'] / (simulated * 1e9):.1f} s a ns)", file=sys.stderr)
        return result

    def take(self, jobs, result):
        """Accept each band whose ends landed near their clocks with settled edges, take the carries
        if their band's ends hold, and the supply settings."""
        found = {}
        guessed = dict(self.guesses)
        for index, job in enumerate(jobs):
            kind, coarse = job[0], job[1]
            delay, spread = result["delays_ps"][index], result["spreads_ps"][index]
            self.currents[coarse] = (result["supply_a"][index], job[3])
            if kind == "end":
                found.setdefault(coarse, {})[job[2]] = (delay, 1e12 / job[3], spread, result["supply_a"][index],
                                                        result["vreg_v"][index])
        for coarse, pair in found.items():
            (short, short_clock, short_spread, _, _), (long, long_clock, long_spread, current, vreg) = pair[0], pair[63]
            settled = max(short_spread, long_spread) <= line.SPREAD_LIMIT_PS
            if near(short, short_clock) and near(long, long_clock) and settled:
                self.ends[coarse] = (short, long)
                print(f"# band {coarse:2d}: {short:7.2f} to {long:7.2f} ps, line {current * 1e3:.3f} mA and vreg "
                      f"{vreg:.4f} V at fine 63", file=sys.stderr)
            else:
                self.guesses[coarse] = (short, long)
                print(f"# band {coarse:2d}: {short:7.2f} to {long:7.2f} ps at clocks of {short_clock:.2f} and "
                      f"{long_clock:.2f} ps, edges spread {max(short_spread, long_spread):.2f} ps: run again",
                      file=sys.stderr)

        # Bands not run yet take the ratio of measured to guessed ends at the nearest band run.
        measured = {coarse: (pair[0][0], pair[63][0]) for coarse, pair in found.items()}
        if measured:
            for coarse in set(self.guesses) - set(measured) - set(self.ends):
                nearest = min(measured, key=lambda code: abs(code - coarse))
                self.guesses[coarse] = tuple(self.guesses[coarse][end] * measured[nearest][end] / guessed[nearest][end]
                                             for end in (0, 1))

        indices = [index for index, job in enumerate(jobs) if job[0] == "weights"]
        if indices:
            coarse = jobs[indices[0]][1]
            clocks = [1e12 / jobs[index][3] for index in indices]
            codes = [jobs[index][2] for index in indices]
            # The leading settings only absorb the jump from the band's fine-63 end and feed no carry, so
            # their edges are not held to the limit (at ff the first one spread 5.41 ps).
            spread = max(result["spreads_ps"][index] for index in indices[line.WEIGHT_LEAD:])
            if spread > line.SPREAD_LIMIT_PS:
                print(f"# carries of band {coarse}: edges spread {spread:.2f} ps, run again", file=sys.stderr)
            else:
                self.weights = {"coarse": coarse, "carries": self.carries, "codes": codes, "clocks_ps": clocks,
                                "vreg_v": [result["vreg_v"][index] for index in indices]}
                for name, key in (("mean", "delays_ps"), ("rise", "rise_ps"), ("fall", "fall_ps")):
                    self.weights[name] = [result[key][index] for index in indices]

        for index, job in enumerate(jobs):
            if job[0] == "supply":
                self.supply[job[5]] = {"coarse": job[1], "delay_ps": result["delays_ps"][index],
                                       "vreg_v": result["vreg_v"][index], "supply_a": result["supply_a"][index],
                                       "stage_delays_ps": result["stage_delays_ps"][index],
                                       "vbn_ripple_v": result["vbn_ripple_v"][index],
                                       "spread_ps": result["spreads_ps"][index]}

    def weights_hold(self):
        """The carries stand when their clocks lie within RERUN_PCT of the band's measured delays."""
        if self.weights is None or self.weights["coarse"] not in self.ends:
            return False
        short, long = self.ends[self.weights["coarse"]]
        clocks = self.weights["clocks_ps"]
        return all(near(short + fine / 63 * (long - short), clock) for fine, clock in zip(self.weights["codes"], clocks))

    def measure_carries(self, coarse):
        """The ends and carries of one band, run again until the carries' clocks match the ends."""
        for attempt in range(PASSES):
            jobs = ([] if coarse in self.ends else self.end_jobs(coarse)) + self.carry_jobs(coarse)
            self.take(jobs, self.run(jobs, attempt))
            if self.weights_hold():
                return
            self.weights = None
        raise SimulationError(f"the carries of band {coarse} did not settle in {PASSES} passes")

    def measure_range(self):
        for attempt in range(PASSES):
            jobs = self.range_plan()
            self.take(jobs, self.run(jobs, attempt))
            if all(coarse in self.ends for coarse in RANGE_BANDS):
                return
        raise SimulationError(f"the range's ends did not settle in {PASSES} passes: accepted bands {sorted(self.ends)}")

    def measure(self):
        for attempt in range(PASSES):
            jobs, lock = self.plan()
            result = self.run(jobs, attempt)
            self.take(jobs, result)
            bands, lock, _ = line.lock_plan(self.known(), LOCK_SHORTEST_PS, LOCK_LONGEST_PS)

            # Carries whose band is run again are run again with it, at the band's new ends.
            if not self.weights_hold():
                self.weights = None
            # The carries count only on the slowest lock band that the measured ends give, which
            # can differ from the one the guesses gave.
            if all(coarse in self.ends for coarse in bands) and self.weights is not None and \
                    self.weights["coarse"] == lock[0] and all(
                    self.supply.get(label, {}).get("coarse") == supply_code(lock, self.ends, frequency)
                    for label, frequency in SUPPLY_CLOCKS):
                return lock
        raise SimulationError(f"the bands, carries and supply settings did not settle in {PASSES} passes: "
                              f"accepted bands {sorted(self.ends)}, carries {'taken' if self.weights else 'not taken'}")


def range_ends(ends):
    f_low, _ = measure.range_ghz([(0, ends[0][0] * 1e-12, ends[0][1] * 1e-12)])
    _, f_high = measure.range_ghz([(31, ends[31][0] * 1e-12, ends[31][1] * 1e-12)])
    return f_low, f_high


def fine_steps(weights):
    """Largest fine step of each edge of tap 8 and of their mean, and the largest of all, from the
    carries of one band that the weights run held (1, 2, 4 and so on from the lowest bit), so the
    steps read are those among the codes below twice the highest carry."""
    tops = weights["carries"]
    pairs = [(top - 1, top) for top in tops]
    carries = {name: dict(zip(tops, measure.bracketed_steps(weights["codes"], weights[name], pairs)))
               for name in ("rise", "fall", "mean")}
    found, (step, edge, code) = measure.edge_fine_steps(carries)
    for name in ("mean", "rise", "fall"):
        print(f"# band {weights['coarse']} carries ({name}) ps: "
              + " ".join(f"{top - 1}-{top} {carry:.3f}" for top, carry in carries[name].items())
              + ", bit weights ps: " + " ".join(f"{weight:.3f}" for weight in measure.weights_from_carries(carries[name])),
              file=sys.stderr)
    print(f"# largest step {step:.3f} ps ({edge}) after fine {code}; vreg {min(weights['vreg_v']):.4f} to "
          f"{max(weights['vreg_v']):.4f} V over the carries", file=sys.stderr)
    return found, step


def main():
    bench = Bench()
    if bench.range_only:
        bench.measure_range()
        f_low, f_high = range_ends(bench.ends)
        ngspice.print_figure("f_low_ghz", f_low)
        ngspice.print_figure("f_high_ghz", f_high)
        ngspice.print_figure("cpu_s", ngspice.cpu_seconds())
        return

    lock = bench.measure()
    ends = bench.ends
    bands = sorted(ends)

    f_low, f_high = range_ends(ends)
    overlap = measure.band_overlap_pct([(coarse, *ends[coarse]) for coarse in lock], LOCK_SHORTEST_PS, LOCK_LONGEST_PS)
    print(f"# bands run: {' '.join(str(code) for code in bands)}; lock bands {lock[0]} to {lock[-1]}", file=sys.stderr)

    found, step = fine_steps(bench.weights)

    ngspice.print_figure("f_low_ghz", f_low)
    ngspice.print_figure("f_high_ghz", f_high)
    ngspice.print_figure("band_overlap_pct", overlap)
    ngspice.print_figure("fine_step_ps", step)
    for name in ("rise", "fall", "mean"):
        ngspice.print_figure(f"fine_step_{name}_ps", found[name][0])

    # vreg and the stage delays near lock at both ends of the range
    for label, _ in SUPPLY_CLOCKS:
        supply = bench.supply[label]
        print(f"# {label}: coarse {supply['coarse']} fine {SUPPLY_FINE}, {supply['delay_ps']:.2f} ps, line "
              f"{supply['supply_a'] * 1e3:.3f} mA, vreg {supply['vreg_v']:.4f} V", file=sys.stderr)
        ngspice.print_figure(f"vreg_{label}_v", supply["vreg_v"])
        print(f"# {label}: stage delays ps " + " ".join(f"{delay:.2f}" for delay in supply["stage_delays_ps"]),
              file=sys.stderr)
        ngspice.print_figure(f"vbn_ripple_{label}_mv", supply["vbn_ripple_v"] * 1e3)
        if label == "4g8":
            for stage, delay in enumerate(supply["stage_delays_ps"]):
                ngspice.print_figure(f"stage{stage}_ps", delay)

            # Stage 0 turns the clock input's edges into the line's, so only stages 1 to 8 set the tap spacing.
            spread, deviation = measure.stage_spread(supply["stage_delays_ps"][1:])
            ngspice.print_figure("stage_spread_ps", spread)
            ngspice.print_figure("stage_deviation_ps", deviation)

    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
