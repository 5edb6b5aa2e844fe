#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model fitted on them, and the RTL's cold starts on that fit."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import logic_bench  # noqa: E402
from dllbench import bbpd, line, measure, modelfit, ngspice, regulator  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402
from model.fit import fit_params  # noqa: E402

FREQUENCIES = (("4g8", 4.8e9), ("4g0", 4.0e9), ("3g2", 3.2e9))
BBPD_FREQUENCIES = (("4g8", 4.8e9),)
# The sources' skew reaches the taps about 2.6 ps lower, and the detector keeps its last decision over
# a window of up to 0.8 ps, so the sweep runs well past the thresholds (+1.6 ps at tt and +2.0 ps at ss
# with two tap buffers on every tap). Up to 5 ps it ended just short of the upper turn at ss.
BBPD_SWEEP_PS = (-2.0, 8.0)
COLD_CASES = {3.2: "cold_3g2", 4.0: "cold_4g0", 4.8: "cold_4g8"}

# band search
PASSES = 3
RERUN_PCT = 3.0
MARGIN_PS = 25.0
LINE_CURRENT_GUESS_A = 0.75e-3

# vreg slope, with vreg from a source
SOURCE_VREG = 0.6
SLOPE_STEP = 0.03

# Regulator step: vref steps by VREF_STEP after the line has run for STEP_SETTLE past the first
# setting's wait. The line's first wavefront kicks vreg, which at ss was still recovering 2 ns in,
# and the time constant at ss came to 0.93 ns, so the record runs 8 ns past the step.
VREF_STEP = 0.02
STEP_SETTLE = 2.5e-9
STEP_RECORD = 8e-9


class Parts:
    """CPU seconds of each part of the bench, ngspice and Icarus included."""

    def __init__(self):
        self.spent = {}
        self._mark = self.total()

    @staticmethod
    def total():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def close(self, name):
        now = self.total()
        self.spent[name] = self.spent.get(name, 0.0) + now - self._mark
        self._mark = now


def _bbpd_bench():
    """The BBPD bench's deck, benches/bbpd.py."""
    import bbpd as bench
    return bench


class Bands:
    """Both ends of each band run, with the clock near each end's delay as in lock. The bands that
    the search needs run in one regulated transient a pass, clocked first at the line's guesses for
    the corner (line.first_guesses); a band whose ends land more than RERUN_PCT from their clocks,
    or whose edges spread, runs again at its measured ends."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        self.table = {}
        self.runs = {}
        self.last_op = None
        self.guesses = line.first_guesses(corner.name)

    def current(self, coarse, frequency):
        if not self.runs:
            return LINE_CURRENT_GUESS_A * frequency / 4.8e9
        nearest = min(self.runs, key=lambda code: abs(code - coarse))
        drawn, at = self.runs[nearest]["supply_a"], self.runs[nearest]["frequency"]
        return drawn * frequency / at

    def operating_point(self, coarse, current, folder):
        start = regulator.operating_point(self.corner, coarse, current, folder, guess=self.last_op)
        self.last_op = start
        return start

    def needed(self):
        """Each frequency's search band and the next shorter one, on the measured ends where there
        are some and the guesses elsewhere, less those measured. Band 0 alone where even band 0
        falls short of a period."""
        known = self.guesses | self.table
        return sorted({code for _, frequency in FREQUENCIES
                       for code in modelfit.bands_to_measure(known, 1e12 / frequency, measured=self.table)})

    def run_pass(self, bands, attempt):
        """Fine 0 and fine 63 of each band, coarse rising, in one regulated transient. Each band's
        fine 0 is held once more first: after a coarse step vbn and the line's delay take a few
        periods to settle (at ff, band 1's fine 0 fell 6 ps over its first three edges after the
        step from band 0), and the first band's extra setting also waits while vreg settles from its
        operating point."""
        settings, ends = [], {}
        for coarse in bands:
            short, long = self.guesses[coarse]
            longest = long * 1.1 + MARGIN_PS
            settings += [(coarse, 0, 1e12 / short, longest)] * 2
            ends[coarse] = (len(settings) - 1, len(settings))
            settings.append((coarse, 63, 1e12 / long, longest))
        folder = self.folder / f"pass_{attempt}"
        first = bands[0]
        start = self.operating_point(first, self.current(first, settings[0][2]), folder)
        result = line.chained_run(settings, folder, start, name="bands")
        print(f"# bands pass {attempt}: bands {' '.join(map(str, bands))}, transient {result['stop'] * 1e9:.2f} ns, "
              f"{result['cpu_s']:.0f} CPU s", file=sys.stderr)
        guessed = dict(self.guesses)
        measured_all = {}
        for coarse in bands:
            short_index, long_index = ends[coarse]
            measured = (result["delays_ps"][short_index], result["delays_ps"][long_index])
            clocks = self.guesses[coarse]
            measured_all[coarse] = measured
            spread = max(result["spreads_ps"][short_index], result["spreads_ps"][long_index])
            near = all(abs(delay - clock) <= RERUN_PCT / 100 * delay for delay, clock in zip(measured, clocks))
            if near and spread <= line.SPREAD_LIMIT_PS:
                self.table[coarse] = measured
                self.runs[coarse] = {"supply_a": result["supply_a"][long_index], "vreg_v": result["vreg_v"][long_index],
                                     "frequency": settings[long_index][2]}
                print(f"# band {coarse:2d}: {measured[0]:.2f} to {measured[1]:.2f} ps, vreg "
                      f"{result['vreg_v'][long_index]:.4f} V, line {result['supply_a'][long_index] * 1e3:.3f} mA",
                      file=sys.stderr)
            else:
                self.guesses[coarse] = measured
                print(f"# band {coarse:2d}: {measured[0]:.2f} to {measured[1]:.2f} ps at clocks of {clocks[0]:.2f} and "
                      f"{clocks[1]:.2f} ps, edges spread {spread:.2f} ps: run again", file=sys.stderr)

        # Bands not run yet take the ratio of measured to guessed ends at the nearest band run, so
        # the guesses stay in order with the measured ends.
        for coarse in set(self.guesses) - set(measured_all) - set(self.table):
            nearest = min(measured_all, key=lambda code: abs(code - coarse))
            self.guesses[coarse] = tuple(guessed[coarse][end] * measured_all[nearest][end] / guessed[nearest][end]
                                         for end in (0, 1))

    def search(self):
        for attempt in range(PASSES):
            bands = self.needed()
            if not bands:
                return
            self.run_pass(bands, attempt)
        bands = self.needed()
        if bands:
            raise SimulationError(f"bands {bands} still not measured after {PASSES} passes")


def vreg_slope(bands, coarse, folder):
    """Relative slope of the band's fine-32 delay against vreg, with vreg from a source."""
    frequency = 1e12 / modelfit.middle_ps(bands.table[coarse])
    longest = modelfit.middle_ps(bands.table[coarse]) * 1.2 + MARGIN_PS
    delays = []
    for name, vreg in (("slope_nominal", SOURCE_VREG), ("slope_lowered", SOURCE_VREG - SLOPE_STEP)):
        run = line.line_delays([(coarse, modelfit.MIDDLE)], frequency, folder / name, with_ldo=False,
                               longest_ps=longest, vreg_v=vreg)
        delays.append(run["delays_ps"][0])
    print(f"# band {coarse} fine {modelfit.MIDDLE} from a source: {delays[0]:.2f} ps at {SOURCE_VREG} V, "
          f"{delays[1]:.2f} ps at {SOURCE_VREG - SLOPE_STEP:.2f} V", file=sys.stderr)
    return modelfit.vreg_slope_per_v(delays[0], delays[1], SLOPE_STEP)


def regulator_step(bands, coarse, folder):
    """vreg's time constant after a step on vref, the line running at the band's fine 32.

    A fine code step moves the line and the replica branch together and barely reaches the OTA,
    so vreg hardly moves. A vref step moves the model's target itself, which is what ldo_tau_ns
    delays, so the bench steps vref instead."""
    period = 1e-12 * modelfit.middle_ps(bands.table[coarse])
    start = bands.operating_point(coarse, bands.current(coarse, 1 / period), folder)
    bias = line.dac_bias([coarse], folder)[coarse]
    longest = STEP_SETTLE + STEP_RECORD - line.SWITCH_SETTLE - 1.6 * period
    text, _, stop = line.line_deck(coarse, [modelfit.MIDDLE], [period], bias, True, longest, start=start)
    step_at = line.START + line.FIRST_SETTLE_REGULATED + STEP_SETTLE
    source = "vref vref vss 0.6"
    if text.count(source) != 1:
        raise SimulationError(f"the line deck has {text.count(source)} lines '{source}'")
    stepped = f"vref vref vss pwl(0 0.6 {step_at:.5e} 0.6 {step_at + line.EDGE:.5e} {0.6 + VREF_STEP:.6g})"
    ngspice.run_deck(text.replace(source, stepped), "vref_step", folder)
    data = ngspice.read_wrdata(folder / "line.dat", ["v(t0p)", "v(t0n)", "v(vreg)"])
    rises = measure.diff_crossings(data["time"], data["v(t0p)"], data["v(t0n)"], "rise")
    rises = rises[rises >= line.START]
    tau, change = modelfit.regulator_tau_ns(data["time"], data["v(vreg)"], rises, step_at, VREF_STEP)
    print(f"# band {coarse} fine {modelfit.MIDDLE}: vreg moved {change * 1e3:+.2f} mV for {VREF_STEP * 1e3:+.0f} mV "
          f"on vref, time constant {tau:.3f} ns, record {(stop - step_at) * 1e9:.2f} ns", file=sys.stderr)
    return tau


def bbpd_threshold(bands, coarse, label, frequency, folder):
    """The BBPD bench's sweep with its taps on this band's stages at fine 32."""
    bench = _bbpd_bench()
    bench.COARSE, bench.FINE = coarse, modelfit.MIDDLE
    period = 1 / frequency
    skews = bbpd.sweep(*BBPD_SWEEP_PS)
    start = bands.operating_point(coarse, bands.current(coarse, frequency), folder / "op")
    text, saved, warm = bench.deck(bands.corner, period, skews, start)
    ngspice.run_deck(text, "bbpd", folder)
    data = bbpd.read(folder, saved)
    skews_found, decisions = bbpd.votes(data["time"], data["v(t0p)"], data["v(t0n)"], data["v(t8p)"], data["v(t8n)"],
                                        data["v(bbclk)"], data["v(early)"], bands.corner.vdd, period,
                                        bbpd.cycle_starts(period, len(skews), warm))
    offset, window = modelfit.bbpd_offset_window(skews_found * 1e12, decisions, bbpd.STEP_PS)
    print(f"# bbpd at {label}, band {coarse}: threshold {offset:+.3f} ps, window {window:.3f} ps", file=sys.stderr)
    return offset, window


def cold_starts(params, folder):
    """The logic bench's cold starts on the fit. The simulator's own output goes to a log, so that
    none of its lines reads as a figure."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "logic.log"
    sys.stdout.flush()
    sys.stderr.flush()
    saved = os.dup(1), os.dup(2)
    with open(log, "w") as sink:
        os.dup2(sink.fileno(), 1)
        os.dup2(sink.fileno(), 2)
        try:
            results = logic_bench.run(folder / "logic", list(COLD_CASES.values()), params)
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])
    return results


def main():
    corner = ngspice.corner()
    folder = Path(corner.folder).resolve() / "model"
    parts = Parts()

    # lock bands on the regulator
    bands = Bands(corner, folder / "bands")
    bands.search()
    searched = {label: modelfit.search_band(bands.table, 1e12 / frequency) for label, frequency in FREQUENCIES}
    if None in searched.values():
        raise SimulationError(f"no band reaches the period at {[label for label, code in searched.items() if code is None]}")
    vreg = float(np.mean([run["vreg_v"] for run in bands.runs.values()]))
    parts.close("bands")

    slope = vreg_slope(bands, searched["4g0"], folder / "slope")
    parts.close("slope")

    tau = regulator_step(bands, searched["4g8"], folder / "vref_step")
    parts.close("regulator")

    found = {label: bbpd_threshold(bands, searched[label], label, frequency, folder / f"bbpd_{label}")
             for label, frequency in BBPD_FREQUENCIES}
    offset, window = found["4g8"]
    parts.close("bbpd")

    measured = modelfit.measurements(bands.table, vreg, {searched["4g0"]: slope}, offset, window, tau)
    try:
        params = fit_params(measured)
    except ValueError as error:
        raise measure.MeasureError(f"the fit failed: {error}") from None

    for coarse in sorted(bands.table):
        ngspice.print_figure(f"band{coarse}_fine0_ps", bands.table[coarse][0])
        ngspice.print_figure(f"band{coarse}_fine63_ps", bands.table[coarse][1])
    for label, code in searched.items():
        ngspice.print_figure(f"search_band_{label}", code)
    ngspice.print_figure("vreg_v", params.vreg0_v)
    ngspice.print_figure("kv_per_v", slope)
    ngspice.print_figure("ldo_tau_ns", params.ldo_tau_ns)
    for label, (threshold, width) in found.items():
        ngspice.print_figure(f"bbpd_threshold_{label}_ps", threshold)
        ngspice.print_figure(f"bbpd_window_{label}_ps", width)
    ngspice.print_figure("bbpd_offset_ps", params.bbpd_offset_ps)
    ngspice.print_figure("bbpd_window_ps", params.bbpd_window_ps)

    # cold starts of the RTL on the fit
    results = cold_starts(params, folder)
    parts.close("logic")
    times = modelfit.lock_times(results.figures, logic_bench.COLD_STARTS_GHZ)
    for ghz, name in COLD_CASES.items():
        if ghz in times:
            ngspice.print_figure(f"lock_time_{name[5:]}_us", times[ghz])
        else:
            print(f"# {name}: no lock on the fit ({'FAIL' if not results.passed[name] else 'no figure'})", file=sys.stderr)
    failed = [name for name in COLD_CASES.values() if not results.passed[name]]
    ngspice.print_figure("cold_failures", len(failed))
    if len(times) == len(COLD_CASES):
        ngspice.print_figure("lock_time_us", logic_bench.worst_lock_time(times))
    else:
        print("lock_time_us left out: a cold start did not lock on the fit", file=sys.stderr)

    for name, seconds in parts.spent.items():
        ngspice.print_figure(f"{name}_cpu_s", seconds)
    ngspice.print_figure("cpu_s", Parts.total())


if __name__ == "__main__":
    ngspice.run_bench(main, "model", (SimulationError, measure.MeasureError, logic_bench.BenchError))
