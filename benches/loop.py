#!/usr/bin/env python3
"""The model and loop benches, one script: `loop.py model` and `loop.py loop [--stage8]`.

As `model` it measures the blocks at one corner (the lock bands' ends at 3.2, 4.0 and 4.8 GHz, the
bit weights of the 4.8 GHz search band, the vreg slope, the regulator's step and the BBPD's offset
and window), fits the model and runs the RTL's cold starts on it: model.lock_time_us.

As `loop` it measures only what the loop reads (the 4.8 GHz lock band's ends and bit weights with
the same band run, the vreg slope, the line current, and the BBPD's offset by bisection), builds the
settling run's behavioural line from them, and runs the whole IP on transistors, the settling run and
the model on the same kind of step: loop.*. No block is measured twice in one run."""

import math
import os
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import logic_bench  # noqa: E402
from dllbench import bbpd, line, measure, modelfit, ngspice, regulator, settling, wholeip  # noqa: E402
from dllbench.behaviour import LineFit, line_netlist  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402
from model import Line  # noqa: E402
from model.compare import CompareError, code_record, model_error_pct, model_pair, run_warm_start, step_response  # noqa: E402
from model.fit import fit_params, params_from_lock_band  # noqa: E402

FREQUENCY = 4.8e9
WARM_OFFSET = settling.WARM_OFFSET

# ---------------------------------------------------------------- model part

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

# vreg slope, with vreg from a source (both parts)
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


def bbpd_bisection(corner, coarse, fine, start, folder, span_ps=BBPD_SWEEP_PS, probes=bbpd.BISECTION_PROBES):
    """The BBPD's offset and window from the BBPD bench's deck with its taps on the lock band's stages
    at this fine code, found by bisection from either side over span_ps (the sweep's range) in one transient."""
    bench = _bbpd_bench()
    bench.COARSE, bench.FINE = coarse, fine
    period = 1 / FREQUENCY
    low, high = span_ps
    text, saved, warm, pauses = bench.bisection_deck(corner, period, start, low, high, probes)
    log = ngspice.run_deck(text, "bbpd", folder, pauses=pauses)
    probed = bbpd.read_bisection(log)
    cycles = [cycle for cycle, _ in bbpd.bisection_cycles(warm, probes)]
    if sorted(probed) != cycles:
        raise measure.MeasureError(f"the script probed cycles {sorted(probed)}, not {cycles}")
    data = bbpd.read(folder, saved)
    skews, _ = bbpd.votes(data["time"], data["v(t0p)"], data["v(t0n)"], data["v(t8p)"], data["v(t8n)"],
                          data["v(bbclk)"], data["v(early)"], corner.vdd, period,
                          [bbpd.START + cycle * period for cycle in cycles])
    decisions = bbpd.latched(data["time"], data["v(early)"], [bbpd.read_time(cycle, period) for cycle in cycles],
                             corner.vdd)
    up, down, offset, window = bbpd.bisection_threshold(probed, skews * 1e12, decisions, low, high)
    print(f"# bbpd by bisection at band {coarse} fine {fine}: {up:+.3f} ps going up, {down:+.3f} ps going down",
          file=sys.stderr)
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


def model_main():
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

    # bit weights of the 4.8 GHz search band; the other bands take their shape
    weighed = searched["4g8"]
    run = band_run(corner, weighed, bands.table[weighed], bands.current(weighed, FREQUENCY), folder / "weights",
                   guess=bands.last_op)
    parts.close("weights")

    measured = modelfit.measurements(bands.table, vreg, corner.vdd, {searched["4g0"]: slope}, offset, window, tau,
                                     weights={weighed: run["weights_ps"]})
    try:
        params = fit_params(measured)
    except ValueError as error:
        raise measure.MeasureError(f"the fit failed: {error}") from None

    for coarse in sorted(bands.table):
        ngspice.print_figure(f"band{coarse}_fine0_ps", bands.table[coarse][0])
        ngspice.print_figure(f"band{coarse}_fine63_ps", bands.table[coarse][1])
    for label, code in searched.items():
        ngspice.print_figure(f"search_band_{label}", code)
    for bit, weight in enumerate(run["weights_ps"]):
        ngspice.print_figure(f"band{weighed}_bit{bit}_ps", weight)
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



# ---------------------------------------------------------------- loop part

def lock_band(ends, period_ps):
    """The band whose fine-32 delay, between its ends {coarse: (fine 0, fine 63)} in ps, lies nearest one period."""
    return min(ends, key=lambda code: abs(modelfit.middle_ps(ends[code]) - period_ps))


def band_run(corner, coarse, ends, current, folder, guess=None):
    """Fine 0, each single bit and fine 63 of one band in one regulated transient, started from the
    regulator's loaded operating point, each setting clocked near its own delay as in lock (between
    the band's ends (fine 0, fine 63) in ps, measured or guessed). Returns the last delay of fine 0
    and fine 63, the bit weights, the mean vreg and line current over the last settings, where vreg
    has settled, and the operating point."""
    short, long = (float(end) for end in ends)
    codes = modelfit.BAND_RUN_CODES
    longest = long * 1.1 + MARGIN_PS
    settings = [(coarse, fine, 1e12 / (short + fine / modelfit.TOP * (long - short)), longest) for fine in codes]
    folder = Path(folder)
    start = regulator.operating_point(corner, coarse, current, folder / "op", guess=guess)
    result = line.chained_run(settings, folder, start, name="band")
    spread = max(result["spreads_ps"][1:])
    if spread > line.SPREAD_LIMIT_PS:
        raise SimulationError(f"band {coarse}: the edges of a setting spread {spread:.2f} ps")
    last = dict(zip(codes, result["delays_ps"]))
    weights = modelfit.bit_weights(codes, result["delays_ps"])
    print(f"# band {coarse} run: fine 0 {last[0]:.2f} ps, fine 63 {last[modelfit.TOP]:.2f} ps, bits "
          f"{' '.join(f'{weight:.3f}' for weight in weights)} ps (sum {sum(weights):.2f}), transient "
          f"{result['stop'] * 1e9:.2f} ns, {result['cpu_s']:.0f} CPU s", file=sys.stderr)
    return {"fine0_ps": last[0], "fine63_ps": last[modelfit.TOP], "weights_ps": weights,
            "vreg_v": float(np.mean(result["vreg_v"][-modelfit.BAND_RUN_SETTLED:])),
            "supply_a": float(np.mean(result["supply_a"][-modelfit.BAND_RUN_SETTLED:])),
            "start": start}


# The line's table of old band ends gives the first band only. A band run that does not bracket
# one period moves the coarse code by the measured band step, at most BAND_MOVES times.
BAND_MOVES = 2
COARSE_TOP = 2 ** line.COARSE_BITS - 1


def band_move(fine0_ps, fine63_ps, period_ps, step_ps):
    """Coarse codes from a band run's ends (fine 0, fine 63 in ps) to a band that reaches one period:
    0 where fine 0 lies at or below the period and fine 63 at or above it. A larger coarse code is a
    faster line, so a band too slow moves up and one too fast moves down, by as many band steps as
    close the gap and by one at least."""
    values = {"fine 0": fine0_ps, "fine 63": fine63_ps, "period": period_ps, "band step": step_ps}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise measure.MeasureError(f"{name} of {value!r} ps is not a number")
    if not 0 < fine0_ps < fine63_ps:
        raise measure.MeasureError(f"fine 0 at {fine0_ps:.2f} ps and fine 63 at {fine63_ps:.2f} ps")
    if not step_ps > 0:
        raise measure.MeasureError(f"band step of {step_ps:.3f} ps: a larger coarse code must be a faster line")
    if fine0_ps > period_ps:
        return math.ceil((fine0_ps - period_ps) / step_ps)
    if fine63_ps < period_ps:
        return -math.ceil((period_ps - fine63_ps) / step_ps)
    return 0


def bracketing_band(coarse, ends, run_band, period_ps, moves=BAND_MOVES):
    """The first band, from coarse on, whose run brackets one period. run_band(coarse, ends) runs a
    band clocked near its expected ends (fine 0, fine 63 in ps) and returns fine0_ps, fine63_ps and
    band_step_ps as measured. Returns the band, its run and the number of moves."""
    tried = []
    while True:
        run = run_band(coarse, ends)
        fine0, fine63, step = run["fine0_ps"], run["fine63_ps"], run["band_step_ps"]
        tried.append(f"band {coarse} from {fine0:.2f} to {fine63:.2f} ps")
        shift = band_move(fine0, fine63, period_ps, step)
        if shift == 0:
            return coarse, run, len(tried) - 1
        target = min(max(coarse + shift, 0), COARSE_TOP)
        if len(tried) > moves or target == coarse:
            raise measure.MeasureError(f"no band run brackets one period of {period_ps:.2f} ps after "
                                       f"{len(tried) - 1} moves: {', '.join(tried)}")
        moved = (target - coarse) * step
        ends = (fine0 - moved, fine63 - moved)
        coarse = target


def source_runs(coarse, folder):
    """Band step, line current and slope against vreg at fine 32, with vreg from a source."""
    neighbour = coarse + 1 if coarse < COARSE_TOP else coarse - 1
    source = line.line_delays([(coarse, 32), (neighbour, 32)], FREQUENCY, folder / "fit_source", with_ldo=False,
                              longest_ps=450)
    middle, other = source["delays_ps"]
    lowered = line.line_delays([(coarse, 32)], FREQUENCY, folder / "fit_slope", with_ldo=False, longest_ps=450,
                               vreg_v=SOURCE_VREG - SLOPE_STEP)["delays_ps"][0]
    return {"band_step_ps": middle - other if neighbour > coarse else other - middle,
            "source_a": source["runs"][coarse]["supply_a"],
            "kv_per_v": modelfit.vreg_slope_per_v(middle, lowered, SLOPE_STEP)}


def fit_line(corner, folder):
    """Lock band, fine bit weights, slope against vreg and supply current of the transistor line at 4.8 GHz.

    The first band comes from the line's guesses for the corner (the line bench's band ends in CI).
    Runs with vreg from a source give its band step, slope and a first current. Fine 0, each bit and
    fine 63 are then measured with the regulator in, started from its loaded operating point
    (band_run, the model part's measurement), so the behavioural line sits where the transistors
    lock, at the vreg the regulator gives, with the bank's own bit weights. Where that run does not
    bracket one period the coarse code moves and both runs repeat at the new band."""
    period_ps = 1e12 / FREQUENCY
    guesses = line.first_guesses(corner.name)
    first = lock_band(guesses, period_ps)

    def run_band(coarse, ends):
        place = Path(folder) if coarse == first else Path(folder) / f"band_{coarse}"
        source = source_runs(coarse, place)
        return source | band_run(corner, coarse, ends, source["source_a"], place / "fit_band")

    coarse, run, moves = bracketing_band(first, guesses[first], run_band, period_ps)
    fit = LineFit(coarse0=coarse, d0_ps=run["fine0_ps"], weights_ps=run["weights_ps"], band_step_ps=run["band_step_ps"],
                  vreg0=run["vreg_v"], kv_per_v=run["kv_per_v"], current_a=run["supply_a"])
    print(f"fit_band_moves = {moves}")
    print(f"fit_fine63_ps = {run['fine63_ps']:.5g}")
    print(f"fit_weights_sum_ps = {sum(run['weights_ps']):.4g}")
    for bit, weight in enumerate(run["weights_ps"]):
        print(f"fit_bit{bit}_ps = {weight:.4g}")
    return fit, run["start"]


def lock_fine(fit, period_ps):
    """The fine code whose fitted delay lies nearest one period."""
    return min(range(64), key=lambda fine: abs(fit.delay_ps(fit.coarse0, fine) - period_ps))


def calibrate(fit, corner, folder, fine):
    """Scale of the behavioural line against its own fit, at the lock code, with the settling run's step."""
    vdd, period = corner.vdd, 1 / FREQUENCY
    bits = [f"vc{j} cq{j} 0 {vdd * (fit.coarse0 >> j & 1):.6g}" for j in range(5)]
    bits += [f"vf{j} fq{j} 0 {vdd * (fine >> j & 1):.6g}" for j in range(6)]
    text = ["* behavioural line scale", *ngspice.header_lines(), "vreg vreg 0 {vreg}".replace("{vreg}", f"{fit.vreg0:.6g}"),
            f"vrefp refp 0 pulse(0 {vdd:.6g} 0.1n 15p 15p {period / 2 - 15e-12:.6g} {period:.9g})",
            f"vrefn refn 0 pulse({vdd:.6g} 0 0.1n 15p 15p {period / 2 - 15e-12:.6g} {period:.9g})", *bits,
            line_netlist(fit, vdd, [f"cq{j}" for j in range(5)], [f"fq{j}" for j in range(6)]),
            ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            "tran 0.5p 3n 0 1p", "wrdata scale.txt v(refp) v(refn) v(t8p) v(t8n)", "quit", ".endc", ".end"]
    ngspice.run_deck("\n".join(text), "scale", folder)
    data = ngspice.read_wrdata(Path(folder) / "scale.txt", ["v(refp)", "v(refn)", "v(t8p)", "v(t8n)"])
    t = data["time"]
    tap0 = measure.diff_crossings(t, data["v(refp)"], data["v(refn)"], "rise")
    tap8 = measure.diff_crossings(t, data["v(t8p)"], data["v(t8n)"], "rise")
    delays = measure.edge_delays(tap0, tap8, first=(0, 0))[3:]
    return fit.delay_ps(fit.coarse0, fine) / (float(np.mean(delays)) * 1e12)


def bracket(runs, fines):
    """The outer dither codes must see opposite detector decisions: early below, late above."""
    return runs[fines[0]].early_share > 0.5 and runs[fines[-1]].early_share < 0.5


def threshold_pair(runs):
    """The two adjacent codes between which the transistors' detector turns from early to late:
    None unless every code below the pair votes early and every code above it late."""
    return settling.vote_turn(runs)


def preset_signs(runs):
    """Whether the lowest and highest whole-IP codes run, the extensions and held codes included,
    are preset errors of each sign: the detector votes early at the lowest and late at the highest,
    and tap 8's error grows between them."""
    if not runs:
        raise measure.MeasureError("no whole-IP code was run")
    short, long = runs[min(runs)], runs[max(runs)]
    return short.early_share > 0.5 and long.early_share < 0.5 and short.phase_error_ps < long.phase_error_ps


def further_codes(runs, count=2):
    """Where every code run votes the same way, the next count codes in the direction the loop would move."""
    return settling.codes_beyond(runs, 1, count)


# The whole IP's detector turns above the fit's lock code by its offset (1.4, 2.6 and 1.1 ps at tt,
# ss and ff in the CI run of 0b5c82b), less what the line deck's band run reads short of the whole IP
# (about 0.7 ps at fine 22 at tt): design runs of this fit put the pair 1 to 5 codes above the fit's
# lock code. So the first run holds the codes IP_CODES from the fit's lock code, the first of them
# held while vreg settles and giving the power; its error reads about 0.3 ps high, so it is the
# lowest, away from the pair. Where every code votes the same way, up to FURTHER_RUNS runs of
# FURTHER_COUNT codes more go on in the direction of the votes. The lowest and highest of all the
# codes run are the preset errors of each sign.
IP_CODES = tuple(range(-1, 8))
FURTHER_RUNS = 2
FURTHER_COUNT = 3


def whole_ip_threshold(corner, fit, centre, start, folder):
    """The whole IP on transistors round the fit's lock code until its detector's votes turn.
    Returns the first run (power, divide ratio) and every code's run."""
    codes = [min(max(centre + offset, 0), 63) for offset in IP_CODES]
    codes = list(dict.fromkeys(codes))
    first = wholeip.run(corner, FREQUENCY, fit.coarse0, codes, start, folder, "ip0")
    runs = dict(first.runs)
    for attempt in range(FURTHER_RUNS):
        further = further_codes(runs, FURTHER_COUNT) if threshold_pair(runs) is None else []
        if not further:
            break
        runs |= wholeip.run(corner, FREQUENCY, fit.coarse0, further, start, folder, f"ip{attempt + 1}").runs
    return first, runs


def match_deck(setup, fit, corner, folder, pair):
    """Scale the settling deck's behavioural line so its detector turns at the whole IP's pair, from
    one front-end run every third code round the pair. Returns the new scale, tap 8's error where
    the deck's votes turn and the deck's own pair on that scale (None where its votes do not turn once)."""
    period_ps = 1e12 / FREQUENCY
    segments = settling.run_front_end(setup, fit, corner, Path(folder) / "match", settling.match_codes(pair))
    for attempt in range(settling.MATCH_EXTENSIONS):
        more = settling.match_extension(segments) if settling.deck_turn_ps(segments) is None else []
        if not more:
            break
        segments |= settling.run_front_end(setup, fit, corner, Path(folder) / f"match_{attempt + 1}", more)
    show_front_end(segments)
    scale, turn = settling.scale_to_turn_at(segments, fit.scale, period_ps, pair), settling.deck_turn_ps(segments)

    # Codes three apart place the turn only within a code or so, so one run at every code round the
    # pair, on the new scale, finds the deck's own pair, from which the warm start is set. A second
    # move of the scale from that run's turn was tried and left the deck turning beside the pair all
    # the same at tt, since the turn is known only to within the two codes round it.
    checked = settling.run_front_end(setup, replace(fit, scale=scale), corner, Path(folder) / "match_check",
                                     settling.check_codes(pair))
    show_front_end(checked)
    found = settling.vote_turn(checked)
    print(f"settling_check_pair = {found[0] if found else -1}")
    return scale, turn, found


def show_response(name, response):
    low, high = response.span_ps
    print(f"{name}_walk_codes = {response.walk_codes}")
    print(f"{name}_walk_per_us = {response.walk_per_us:.4g}")
    print(f"{name}_dither_low = {response.dither_codes[0]}")
    print(f"{name}_dither_codes = {len(response.dither_codes)}")
    print(f"{name}_dither_span_ps = {high - low:.4g}")
    print(f"{name}_settling_time_ns = {response.settling_ns:.4g}")


def show_front_end(segments):
    for fine in sorted(segments):
        print(f"# settling deck's front end at fine {fine}: tap 8 {segments[fine].phase_error_ps:+.2f} ps from one "
              f"period, early share {segments[fine].early_share:.2f}", file=sys.stderr)


def compare_with_model(settle, fit, setup, pair, offset_ps, vdd, folder):
    """The response to the step in the settling run and in the model. Each starts WARM_OFFSET codes
    above its own turning pair and is judged on tap 8's error at every reference cycle up to the
    first sign test. The model takes every parameter from block runs, its BBPD offset from the
    bisection, and no metastable window, since the settling run is a transient with no noise. A
    comparison that can't be made leaves model_error_pct out, which fails its row."""
    period_ps = 1e12 / setup.frequency
    try:
        lsb = fit.weights_ps[0]
        measured = step_response(code_record(settle.trace), settle.phase_times * 1e9, settle.phase_errors * 1e12, lsb)
        show_response("settle", measured)
        params = params_from_lock_band(fit.coarse0, fit.d0_ps, fit.weights_ps, fit.band_step_ps, fit.kv_per_v,
                                       fit.vreg0, vdd_v=vdd, bbpd_offset_ps=offset_ps, bbpd_window_ps=0.0)
        own = model_pair(params, period_ps, fit.coarse0)
        modelled = run_warm_start(params, period_ps, fit.coarse0, settling.warm_start(own),
                                  wait_cycles=setup.wait_cycles, band_offset=setup.band_offset,
                                  build_dir=Path(folder) / "model")
        model = step_response(code_record(modelled), modelled["cycle_time"] * 1e9, modelled["cycle_error_ps"], lsb)
        show_response("model", model)
        print(f"model_pair = {own[0]}")
        if pair is not None:
            line_delay = Line(params).delay_ps
            middles = [0.5 * sum(line_delay(fit.coarse0, fine) for fine in codes) for codes in (own, pair)]
            print(f"model_static_codes = {own[0] - pair[0]}")
            print(f"model_static_ps = {middles[0] - middles[1]:.4g}")
        print(f"model_error_pct = {model_error_pct(model.settling_ns, measured.settling_ns):.4g}")
    except (ValueError, CompareError) as error:
        print(f"# no model comparison: {error}", file=sys.stderr)


def loop_main(stage8=False):
    corner = ngspice.corner()
    folder = corner.folder
    period_ps = 1e12 / FREQUENCY

    # line fit at this corner
    fit, fit_start = fit_line(corner, folder)
    centre = lock_fine(fit, period_ps)
    # one operating point, at the fit's current, starts both the settling deck and the whole IP
    start = regulator.operating_point(corner, fit.coarse0, fit.current_a, Path(folder) / "settling_op",
                                      guess=fit_start)
    transistors = {"clkin", "drivers", "dac", "ldo", "bbpd", "fld"} | ({"stage8"} if stage8 else set())
    setup = settling.Setup(frequency=FREQUENCY, preset_coarse=fit.coarse0, preset_fine=centre,
                           transistors=transistors, presets=dict(start))
    fit.scale = settling.calibrate(setup, fit, corner, folder, centre) if stage8 else calibrate(fit, corner, folder, centre)

    # the BBPD's offset for the model, from the detector as the BBPD bench drives it
    block_offset, block_window = bbpd_bisection(corner, fit.coarse0, centre, start, Path(folder) / "bbpd")
    print(f"bbpd_offset_ps = {block_offset:.4g}")
    print(f"bbpd_window_ps = {block_window:.4g}")

    # The whole IP first, where its detector turns: its pair is where the loop must dither.
    ip_presets = wholeip.presets(start)
    whole, runs = whole_ip_threshold(corner, fit, centre, ip_presets, folder)
    divide = wholeip.divide_ratio(whole)  # from the first run's nine codes, before the long settling run
    ip_pair = threshold_pair(runs)

    # The settling deck's detector. With stage 8 on transistors it turns where the whole IP's does,
    # and the deck's own front end finds the pair; with the behavioural tap 8 the line is scaled
    # until its votes turn at the whole IP's pair, within a code. The warm start lies WARM_OFFSET
    # codes above the pair where the deck's own front end turns.
    if stage8:
        pair, segments = settling.front_end_threshold(setup, fit, corner, folder)
        preset_fine = settling.warm_start(pair)
        print(f"settling_threshold_pair = {pair[0]}")
        print(f"settling_threshold_ps = {settling.threshold_ps(segments, pair):.4g}")
    else:
        # Without a pair, or where the deck's votes never turn, the warm start lies above the fit's lock code.
        preset_fine = min(centre + WARM_OFFSET, 63)
        if ip_pair is not None:
            before = fit.scale
            try:
                fit.scale, turn, own = match_deck(setup, fit, corner, folder, ip_pair)
                preset_fine = settling.warm_start(own or ip_pair)
                print(f"settling_turn_ps = {turn:.4g}")
                print(f"settling_scale_moved_pct = {100 * (fit.scale / before - 1):.4g}")
            except (ngspice.SimulationError, measure.MeasureError) as error:
                print(f"# settling deck not matched to the whole IP's pair: {error}", file=sys.stderr)
    setup.preset_fine = preset_fine
    print(f"settling_stage8 = {int(stage8)}")
    print(f"lock_coarse = {fit.coarse0}")
    print(f"fit_lock_fine = {centre}")
    print(f"fit_lsb_ps = {fit.weights_ps[0]:.4g}")
    print(f"fit_vreg_v = {fit.vreg0:.4g}")
    print(f"fit_kv_per_v = {fit.kv_per_v:.4g}")
    print(f"fit_line_current_ma = {fit.current_a * 1e3:.4g}")
    print(f"fit_scale = {fit.scale:.6f}")
    if ip_pair is not None:
        print(f"ip_threshold_pair = {ip_pair[0]}")
    print(f"preset_fine = {preset_fine}")
    settle = settling.run(setup, fit, corner, folder)
    print(f"settling_locked = {int(settle.locked)}")
    print(f"settling_locked_ns = {settle.locked_at * 1e9 if settle.locked else 0:.4g}")
    print(f"settling_vreg_v = {settle.final['vreg']:.4g}")
    print(f"dither_span = {settle.dither_span}")

    # whole IP at each code the settling run held after LOCKED, any not run yet
    held = {fine: duration for (coarse, fine), duration in settle.codes.items() if coarse == fit.coarse0}
    fines = sorted(held) if held else [centre]
    missing = [fine for fine in fines if fine not in runs]
    if missing:
        runs |= wholeip.run(corner, FREQUENCY, fit.coarse0, missing, ip_presets, folder, "ip_held").runs
    for fine in sorted(runs):
        print(f"# whole IP at fine {fine}: tap 8 {runs[fine].phase_error_ps:+.2f} ps from one period, "
              f"early share {runs[fine].early_share:.2f}", file=sys.stderr)

    signs = preset_signs(runs)
    pair = threshold_pair(runs)
    static = None
    print(f"bracketed = {int(bracket(runs, fines))}")
    print(f"threshold_found = {int(pair is not None)}")
    print(f"divide_ratio = {divide:.4g}")
    if pair is not None:
        shift = 0.5 * sum(pair) - 0.5 * (fines[0] + fines[-1])
        print(f"bracket_shift_codes = {shift:.3g}")
        # each code weighted by the time the settling run held it, where the pair is its dither
        weights = {fine: held.get(fine, 1.0) if set(pair) <= set(held) else 1.0 for fine in pair}
        static = measure.weighted_mean({fine: runs[fine].phase_error_ps for fine in pair}, weights)
        print(f"static_phase_error_ps = {abs(static):.4g}")
        print(f"static_phase_error_signed_ps = {static:.4g}")

    if settle.locked:
        compare_with_model(settle, fit, setup, pair, block_offset, corner.vdd, folder)

    print(f"power_mw = {whole.power_mw:.4g}")
    print(f"vreg_v = {whole.vreg:.4g}")
    print(f"locked = {int(settle.locked and pair is not None and signs and abs(divide - 8) < 1e-9)}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")



USAGE = "usage: loop.py model | loop [--stage8]"

if __name__ == "__main__":
    # Line buffering, so a run stopped by its time limit still shows the figures it had printed.
    sys.stdout.reconfigure(line_buffering=True)
    arguments = sys.argv[1:]
    if arguments == ["model"]:
        ngspice.run_bench(model_main, "model", (SimulationError, measure.MeasureError, logic_bench.BenchError))
    elif arguments in (["loop"], ["loop", "--stage8"]):
        ngspice.run_bench(lambda: loop_main(stage8="--stage8" in arguments), "loop",
                          (SimulationError, measure.MeasureError))
    else:
        sys.exit(USAGE)
