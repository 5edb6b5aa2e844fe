#!/usr/bin/env python3
"""Noise bench: random jitter of tap 8 at 3.2 and 4.8 GHz, an estimate from sensitivities and .noise."""

import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dllbench import fixed, lockfind, measure, ngspice, noise, regulator  # noqa: E402
from dllbench.measure import MeasureError  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402
from dllbench.session import Session  # noqa: E402

DECK = Path(__file__).resolve().with_name("noise.sp")
FREQUENCIES = (("3g2", 3.2e9), ("4g8", 4.8e9))
BAND = (1e4, 1e8)
LINE_CURRENT_4G8 = 0.75e-3
STAGES = 9
EDGES = ("rise", "fall")

# clock source and the lock finder's first settle
SETTLE = 3e-9
SOURCE_START = 0.1e-9
SOURCE_EDGE = 15e-12

# kick trains
KICK_Q = 0.5e-15
KICK_COUNT = 20
CLEAN_CYCLES = 3
CHECK_GAP = 2

# bias steps
VBN_STEP = 1e-6
VREG_STEP = 30e-6
STEP_SPAN = 1.6e-9

# The doubled kicks land this far into the cycle from the source edge, a little before stage 4's
# rising edge in lock. The bench says when they meet too small a sensitivity to check much.
CHECK_PHASES = (0.55, 0.6)

# stage .noise: points of the cycle, sense resistance, and the two frequencies that split
# white from flicker noise
POINTS = 20
SENSE_OHM = 0.1
SPLIT = (1e5, 1e9)
HELD = ("inp", "inn", "outp", "outn", "tail")
SENSED = ("outp", "outn", "tail")
RESISTOR_OHM = 1e3


def schedule(period, settled=SETTLE):
    """Start times of the kick trains, the doubled kicks and the steps, and the run's end, once the
    line has settled at its codes."""
    stretch = period * (1 + 1 / KICK_COUNT)
    settled = SOURCE_START + math.ceil((settled - SOURCE_START) / period) * period
    first = settled + CLEAN_CYCLES * period
    outp_at = first
    tail_at = SOURCE_START + math.ceil((outp_at + KICK_COUNT * stretch - SOURCE_START) / period + 2) * period
    check_base = SOURCE_START + math.ceil((tail_at + KICK_COUNT // 2 * stretch - SOURCE_START) / period + 2) * period
    check_at = check_base + CHECK_PHASES[0] * period
    check_second = check_base + CHECK_GAP * period + CHECK_PHASES[1] * period
    step_at = check_second + 3 * period
    return {"settled": settled, "outp_at": outp_at, "tail_at": tail_at, "check_at": check_at,
            "check_second": check_second, "step_at": step_at, "stop": step_at + STEP_SPAN}


def session_deck(coarse, fine, period, state, saved):
    """The bench's deck for a session, its kicks and steps idle until kick_alters places them."""
    idle = 1.0
    params = {"coarse": coarse, "fine": fine, "per": f"{period:.9g}", "edge": f"{SOURCE_EDGE:.3g}",
              "kick_q": f"{KICK_Q:.3g}", "kick_count": KICK_COUNT, "outp_at": idle, "tail_at": idle,
              "check_at": idle, "check_gap": 2, "step_at": idle, "vbn_step": f"{VBN_STEP:.3g}",
              "vreg_step": f"{VREG_STEP:.3g}"}
    params |= {name: f"{value:.6g}" for name, value in state.items()}
    lines = ["* noise bench run", *ngspice.header_lines(), f".include '{DECK}'"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f".save {' '.join(saved)}"]
    return "\n".join(lines)


def units_check(folder, temperature):
    """A resistor's noise density against sqrt(4kTR), so that the units read below are V/sqrt(Hz)."""
    text = "\n".join(["* noise units", f".temp {temperature:g}", f"rcheck a 0 {RESISTOR_OHM:g}",
                      "vcheck b 0 dc 0 ac 1", "rload b 0 1k noisy=0", ".control", "set filetype=ascii",
                      "noise v(a) vcheck lin 2 1e5 1e6 1", "setplot noise1", "write units.raw", ".endc", ".end"])
    ngspice.run_deck(text, "units", folder)
    density = noise.read_ascii_raw(Path(folder) / "units.raw")["onoise_spectrum"]
    expected = math.sqrt(4 * noise.BOLTZMANN * (temperature + 273.15) * RESISTOR_OHM)
    if not np.allclose(density, expected, rtol=0.01):
        raise SimulationError(f"resistor noise reads {density[0]:.4g} where sqrt(4kTR) is {expected:.4g} V/sqrt(Hz)")


class Frequency:
    def __init__(self, bench, label, frequency):
        self.bench = bench
        self.label = label
        self.frequency = frequency
        self.period = 1 / frequency
        self.coarse, self.fine, self.lsb = fixed.first_guess(bench.corner.name, frequency)
        self.folder = bench.folder / label

    # transient with kicks and steps

    def bound(self):
        """An upper bound on the run's end: the finder's longest search, and the kicks."""
        return lockfind.most_time(self.period, SETTLE) + schedule(self.period, 0)["stop"] + self.period

    def transient(self):
        """One run: the lock finder from the regulator's operating point at the first guess, the
        found codes held until vbn and vreg settle, then the kicks and steps."""
        corner = self.bench.corner
        line_current = LINE_CURRENT_4G8 * self.frequency / 4.8e9
        guess = self.coarse, self.fine
        before = ngspice.cpu_seconds()
        self.op = regulator.operating_point(corner, self.coarse, line_current, self.folder)
        main = regulator.line_current_vectors(self.bench.netlist)
        self.saved = ["v(t8p)", "v(t8n)", "v(t4p)", "v(t4n)", "v(xline.xs4.tail)", "v(t3p)", "v(t3n)", "v(vbn)",
                      "v(vreg)", "v(xldo.vrep)", *main, "@n.xldo.nrep[ideff]", "v(t0p)", "v(t0n)"]
        self.main_vectors = main
        text = session_deck(self.coarse, self.fine, self.period, fixed.state_params(self.op), self.saved)
        with Session(text, "kicks", self.folder, self.bound()) as session:
            log = lambda message: print(f"{message}, {session.cpu():.0f} CPU s", file=sys.stderr)
            reader = lockfind.LineReader(session, self.period, self.coarse, self.fine, SETTLE, log)
            lock = lockfind.find_lock(reader, self.coarse, self.fine, self.lsb)
            self.finder_cpu = session.cpu()
            print(f"# {self.label}: first guess {guess[0]}/{guess[1]}, {lock.describe()}; settle holds "
                  f"{', '.join(f'{hold * 1e9:.2f}' for hold in reader.settle_times)} ns, finder done at "
                  f"{session.time * 1e9:.3f} ns after {self.finder_cpu:.0f} CPU s", file=sys.stderr)
            self.coarse, self.fine = lock.coarse, lock.fine
            drift = reader.hold(self.coarse, self.fine)
            self.times = schedule(self.period, session.time)
            for line in noise.kick_alters(self.times, self.period, KICK_Q, KICK_COUNT, VBN_STEP, VREG_STEP):
                session.alter(line)
            session.run_to(self.times["stop"])
            self.data = session.read(self.saved)
        cpu = ngspice.cpu_seconds() - before
        points = self.data["time"].size
        simulated = self.times["stop"] * 1e9
        print(f"# {self.label}: coarse {self.coarse} fine {self.fine} held from {self.times['settled'] * 1e9:.3f} ns "
              f"(vbn and vreg moving {drift * 1e3:.3f} mV over {lockfind.SETTLE_CYCLES} cycles), transient "
              f"{simulated:.2f} ns, {points} points ({points / simulated:.0f} a ns), {cpu:.0f} CPU s with the "
              f"operating point ({cpu / simulated:.1f} s a ns)", file=sys.stderr)

    def sensitivities(self):
        data, period = self.data, self.period
        time = data["time"]
        edges = {}
        for name, (plus, minus) in (("tap", ("v(t8p)", "v(t8n)")), ("stage", ("v(t4p)", "v(t4n)"))):
            for edge in EDGES:
                found = measure.diff_crossings(time, data[plus], data[minus], edge)
                edges[name, edge] = found[found > self.times["settled"]]
        for key, found in edges.items():
            if found.size < 10:
                raise MeasureError(f"{self.label}: only {found.size} {key[1]} edges at {key[0]}")

        # Kicks move stage 4's own edge, so their phase is taken against its unkicked edge, the
        # source's edge plus stage 4's delay over the cycles before the first kick.
        grid = SOURCE_START + SOURCE_EDGE / 2 + np.arange(int(time[-1] / period) + 2) * period
        unkicked = {}
        for edge in EDGES:
            found = edges["stage", edge]
            before = found[found < self.times["outp_at"]]
            unkicked[edge] = grid + np.median(noise.unwrapped_delays(before, grid[0], period))

        # every kick and the tap edge it moves
        trains = {"outp": noise.train_times(self.times["outp_at"], period, KICK_COUNT, KICK_COUNT),
                  "tail": noise.train_times(self.times["tail_at"], period, KICK_COUNT // 2, KICK_COUNT),
                  "check": np.array([self.times["check_at"], self.times["check_second"]]) + 1e-12}
        targets = {}
        for train, kicks in trains.items():
            for edge in EDGES:
                targets[train, edge] = noise.kick_targets(kicks, unkicked[edge], edges["tap", edge], period)

        # bias fit on the edges that no kick reaches, the last cycle of the run held back
        delays, means, groups, kicked = {}, {}, {}, {}
        for edge in EDGES:
            found = edges["tap", edge]
            found = found[found < time[-1] - 0.1 * period]
            edges["tap", edge] = found
            delays[edge] = noise.unwrapped_delays(found, SOURCE_START + SOURCE_EDGE / 2, period)
            means[edge] = {node: measure.cycle_means(time, data[f"v({node})"], found, period) for node in ("vbn", "vreg")}
            kicked[edge] = set()
            for train in trains:
                phases, indices = targets[train, edge]
                kicked[edge] |= {int(index) for index in indices} | {int(index) + 1 for index in indices}
        clean = {edge: np.array([index not in kicked[edge] for index in range(delays[edge].size)]) for edge in delays}
        fit_delays = np.concatenate([delays[edge][clean[edge]] for edge in EDGES])
        fit_groups = [edge for edge in EDGES for _ in range(int(clean[edge].sum()))]
        fit_vbn = np.concatenate([means[edge]["vbn"][clean[edge]] for edge in EDGES])
        fit_vreg = np.concatenate([means[edge]["vreg"][clean[edge]] for edge in EDGES])
        self.kb, self.kr, offsets, residual = noise.fit_bias(fit_delays, fit_groups, fit_vbn, fit_vreg)
        print(f"# {self.label}: tap 8 moves {self.kb * 1e12 / 1e3:.4f} ps/mV with vbn and {self.kr * 1e12 / 1e3:.4f} "
              f"ps/mV with vreg (fit on {fit_delays.size} unkicked edges, rms residual {residual * 1e12:.4f} ps)",
              file=sys.stderr)
        self.fit_residual = residual

        # shifts against the fit, as sensitivities in s/C
        shifts = {edge: delays[edge] - (np.array([offsets[edge]] * delays[edge].size) + self.kb * means[edge]["vbn"]
                                        + self.kr * means[edge]["vreg"]) for edge in EDGES}
        samples = {}
        for train in trains:
            charge = 2 * KICK_Q if train == "check" else KICK_Q
            for edge in EDGES:
                phases, indices = targets[train, edge]
                samples[train, edge] = (phases, shifts[edge][indices] / charge)

        # outn's sensitivity on rising edges is outp's on falling edges, and the tail's is the same on both
        self.grid = -period / 2 + (np.arange(POINTS) + 0.5) * period / POINTS
        tail_phases = np.concatenate([samples["tail", edge][0] for edge in EDGES])
        tail_values = np.concatenate([samples["tail", edge][1] for edge in EDGES])
        self.isf = {"outp": noise.periodic_resample(*samples["outp", "rise"], self.grid, period),
                    "outn": noise.periodic_resample(*samples["outp", "fall"], self.grid, period),
                    "tail": noise.periodic_resample(tail_phases, tail_values, self.grid, period)}
        peak = max(np.abs(values).max() for values in self.isf.values())
        print(f"# {self.label}: largest sensitivity {peak * 1e-15 * 1e12:.3f} ps/fC; samples outp {samples['outp', 'rise'][0].size}"
              f"+{samples['outp', 'fall'][0].size}, tail {tail_phases.size}", file=sys.stderr)

        # the doubled kicks against the single ones at the same phase
        phases, values = samples["check", "rise"]
        single = noise.periodic_resample(*samples["outp", "rise"], phases, period)
        best = int(np.argmax(np.abs(single)))
        if abs(single[best]) < 0.2 * np.abs(self.isf["outp"]).max():
            print(f"# {self.label}: the doubled kicks met only {abs(single[best]) * 1e-3:.3f} ps/fC, a weak check",
                  file=sys.stderr)
        self.linearity = values[best] / single[best]
        print(f"# {self.label}: a doubled kick at {phases[best] * 1e12:.1f} ps from stage 4's edge gives "
              f"{self.linearity:.3f} of the single kick's sensitivity", file=sys.stderr)

        # stage 4's nodes over one unkicked cycle, for the device noise
        rising = edges["stage", "rise"]
        quiet = rising[(rising + period / 2 < self.times["outp_at"]) & (rising - period / 2 > self.times["settled"])]
        if quiet.size == 0:
            raise MeasureError(f"{self.label}: no unkicked cycle of stage 4 before the kicks")
        instants = quiet[-1] + self.grid
        self.bias_points = {"inp": "v(t3p)", "inn": "v(t3n)", "outp": "v(t4p)", "outn": "v(t4n)",
                            "tail": "v(xline.xs4.tail)", "vbn": "v(vbn)", "vreg": "v(vreg)"}
        self.bias_points = {node: np.interp(instants, time, data[name]) for node, name in self.bias_points.items()}

        # line and replica loads for the bias network's .noise, before the steps
        window = (time > self.times["step_at"] - 2 * period * KICK_COUNT / 4) & (time < self.times["step_at"])
        self.line_current = -sum(np.mean(data[name][window]) for name in self.main_vectors)
        self.replica_current = -np.mean(data["@n.xldo.nrep[ideff]"][window])
        self.vreg = float(np.mean(data["v(vreg)"][window]))
        self.vrep = float(np.mean(data["v(xldo.vrep)"][window]))
        if not (0 < self.line_current < 0.1 and 0 < self.replica_current < 0.1):
            raise MeasureError(f"{self.label}: line {self.line_current:.3g} A and replica {self.replica_current:.3g} A")

    # device noise

    def stage_noise(self):
        """Short-circuit noise current of every stage device at each point of the cycle."""
        # The tail is inside the stage, so it is reached by its hierarchical name.
        nets = {node: "xstage.tail" if node == "tail" else node for node in HELD}
        sources = [f"vhold_{node} hold_{node} 0 0" for node in HELD]
        sources += [f"rsense_{node} hold_{node} {nets[node]} {SENSE_OHM:g} noisy=0" for node in HELD]
        lines = ["* stage 4 held at points of its cycle", *ngspice.header_lines(), *sources,
                 "vbias_vbn vbn 0 dc 0 ac 1", "vbias_vreg vreg 0 0", "xstage inp inn outp outn vbn vreg 0 dll_stage",
                 ".control", "set filetype=ascii"]
        analysis = 0
        for point in range(POINTS):
            for node in HELD:
                lines.append(f"alter vhold_{node} dc={self.bias_points[node][point]:.6g}")
            lines += [f"alter vbias_vbn dc={self.bias_points['vbn'][point]:.6g}",
                      f"alter vbias_vreg dc={self.bias_points['vreg'][point]:.6g}"]
            for node in SENSED:
                lines += [f"noise v({nets[node]}) vbias_vbn lin 2 {SPLIT[0]:g} {SPLIT[1]:g} 1",
                          f"setplot noise{2 * analysis + 1}", f"write stage_{point}_{node}.raw"]
                analysis += 1
        lines += [".endc", ".end"]
        before = ngspice.cpu_seconds()
        ngspice.run_deck("\n".join(lines), "stage_noise", self.folder)

        terminals = self.bench.terminals
        self.white = {device: np.zeros(POINTS) for device in terminals}
        self.flicker = {device: np.zeros(POINTS) for device in terminals}
        for point in range(POINTS):
            for node in SENSED:
                vectors = noise.read_ascii_raw(self.folder / f"stage_{point}_{node}.raw")
                if list(vectors["frequency"]) != list(SPLIT):
                    raise MeasureError(f"stage noise at point {point} ran at {vectors['frequency']}")
                densities = noise.device_densities(vectors)
                for device, (drain, _) in terminals.items():
                    if drain != node:
                        continue
                    name = f"n.xstage.{device}"
                    if name not in densities:
                        raise MeasureError(f"no noise of {name} at point {point}")
                    current = (densities[name] / SENSE_OHM) ** 2
                    white, flicker = noise.white_and_flicker(current[0], current[1], *SPLIT)
                    self.white[device][point], self.flicker[device][point] = white, flicker
        print(f"# {self.label}: stage .noise at {POINTS} points of the cycle, {ngspice.cpu_seconds() - before:.0f} CPU s",
              file=sys.stderr)

    def bias_deck(self, option, guess=None, quick=False):
        corner = self.bench.corner
        guess = guess or {node: value for node, value in self.op.items() if node != "vdd"}
        # The found coarse code, and fine at regulator.OP_FINE: the replica's bank carries no DC
        # current, and at ff the solve at the found fine 39 (3.2 GHz) failed where fine 32 converges.
        text = regulator.op_deck(corner.vdd, self.coarse, regulator.OP_FINE, self.line_current, self.replica_current,
                                 guess=guess, option=option, quick=quick)
        lines = []
        for line in text.splitlines():
            words = line.split()
            if words and words[0] == "iline":
                line = f"rline vreg 0 {self.vreg / self.line_current:.6g} noisy=0"
            elif words and words[0] == "ireplica":
                line = f"rreplica xldo.vrep 0 {self.vrep / self.replica_current:.6g} noisy=0"
            elif line == ".control":
                break
            lines.append(line)
        lines += [f"ejitter jitter 0 poly(2) vbn 0 vreg 0 0 {self.kb:.6g} {self.kr:.6g}",
                  "vprobe probe 0 dc 0 ac 1", "rprobe probe 0 1k noisy=0",
                  ".control", "set filetype=ascii", *([regulator.QUICK_OP] if quick else []), "op",
                  "print v(vreg) v(vbn)",
                  f"noise v(jitter) vprobe dec 10 {BAND[0]:g} {BAND[1]:g} 1", "setplot noise1", "write bias.raw",
                  ".endc", ".end"]
        return "\n".join(lines)

    def full_guess(self):
        """Every node of the regulator's last operating point in this folder, less those a source holds."""
        for name in ("regulator_op_settled", "regulator_op_quick"):
            log = self.folder / f"{name}.log"
            if log.is_file():
                try:
                    nodes = regulator.read_op(log)
                except SimulationError:
                    continue
                deck = (self.folder / f"{name}.sp").read_text()
                held = regulator.held_levels(deck, self.bench.corner.vdd)
                return {node: value for node, value in nodes.items() if node not in held}
        raise SimulationError(f"{self.folder}: no operating point of the regulator to start the bias noise from")

    def bias_noise(self):
        """Noise of the DAC and regulator at their operating point, seen as tap 8's delay."""
        # At ff and 4.8 GHz the plain Newton solve of this deck failed, and skipping its first
        # iteration (noopiter) converged, so that is the second try. KLU is never tried, because it breaks .noise.
        for attempt in range(3):
            try:
                if attempt < 2:
                    text = self.bias_deck((None, "noopiter")[attempt])
                else:
                    # At ff and 3.2 GHz both failed, and the regulator's own operating point, every
                    # node of it as the first guess with no transient fallback, converged.
                    text = self.bias_deck(None, self.full_guess(), quick=True)
                ngspice.run_deck(text, "bias_noise", self.folder)
                break
            except SimulationError:
                if attempt == 2:
                    raise
        vectors = noise.read_ascii_raw(self.folder / "bias.raw")
        frequencies = vectors["frequency"]
        return {f"bias {device.removeprefix('n.')}": noise.band_variance(frequencies, density, BAND)
                for device, density in noise.device_densities(vectors).items()}

    def contributions(self):
        """Jitter variance (s^2) in the band by contributor."""
        found = {}
        step = self.period / POINTS
        for device, (drain, source) in self.bench.terminals.items():
            sensitivity = self.isf.get(source, 0.0) - self.isf.get(drain, 0.0)
            sensitivity = np.broadcast_to(sensitivity, self.grid.shape)
            variance = noise.stage_jitter(sensitivity, self.white[device], self.flicker[device], step, BAND,
                                          self.frequency)
            found[f"line {device} x{STAGES}"] = STAGES * variance
        found |= self.bias_noise()
        return found


class Bench:
    def __init__(self):
        self.corner = ngspice.corner()
        self.folder = self.corner.folder / "noise"
        self.netlist = ngspice.netlist_text()
        self.terminals = noise.channel_terminals(self.netlist, "dll_stage")
        for device, (drain, source) in self.terminals.items():
            if drain not in SENSED:
                raise MeasureError(f"dll_stage device {device} drains into {drain}, which the bench does not sense")

    def run(self):
        print("# random jitter is an estimate: ngspice has no periodic noise analysis, so each device's .noise "
              "at the cycle's bias points is weighted by tap 8's sensitivity from charge kicks", file=sys.stderr)
        units_check(self.folder, self.corner.temp)
        results, rows = {}, []
        for label, frequency in FREQUENCIES:
            run = Frequency(self, label, frequency)
            run.transient()
            run.sensitivities()
            run.stage_noise()
            found = run.contributions()
            total = sum(found.values())
            results[label] = (math.sqrt(total), found)
            for name, variance in sorted(found.items(), key=lambda item: -item[1]):
                rows.append({"frequency_ghz": frequency / 1e9, "contributor": name,
                             "jitter_rms_ps": math.sqrt(variance) * 1e12, "share": variance / total})
            ngspice.print_figure(f"rj_rms_{label}_ps", math.sqrt(total) * 1e12)
            ngspice.print_figure(f"kick_linearity_{label}", run.linearity)
            ngspice.print_figure(f"coarse_{label}", run.coarse)
            ngspice.print_figure(f"fine_{label}", run.fine)
            ngspice.print_figure(f"finder_cpu_{label}_s", run.finder_cpu)
            print(f"# {label}: estimate {math.sqrt(total) * 1e12:.4f} ps rms from {BAND[0]:g} to {BAND[1]:g} Hz",
                  file=sys.stderr)

        with open(self.folder / "contributors.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=["frequency_ghz", "contributor", "jitter_rms_ps", "share"])
            writer.writeheader()
            writer.writerows(rows)

        worst = max(results, key=lambda label: results[label][0])
        ngspice.print_figure("rj_rms_ps", results[worst][0] * 1e12)
        print(f"# estimate: worst at {worst}; its largest contributors:", file=sys.stderr)
        for name, variance, share in noise.largest(results[worst][1]):
            print(f"#   {name}: {math.sqrt(variance) * 1e12:.4f} ps rms, {share * 100:.1f}% of the variance",
                  file=sys.stderr)
        ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    ngspice.run_bench(lambda: Bench().run(), "noise", errors=(SimulationError, MeasureError))
