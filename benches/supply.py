#!/usr/bin/env python3
"""Supply bench: jitter of tap 8 for a ripple on the 0.7 V rail, in lock at 3.2 and 4.8 GHz."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dllbench import fixed, measure, ngspice, regulator, supply  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402

DECK = Path(__file__).resolve().with_name("supply.sp")
CLOCKS = (("3g2", 3.2e9), ("4g8", 4.8e9))

# First codes of the search: the shared lock codes, with fine moved at 3.2 GHz from the line bench's
# fine 32 by its delay's distance from one period in fine LSBs.
FINE_FROM_LOCK = {"tt": {"3g2": -4, "4g8": 0}, "ss": {"3g2": 8, "4g8": 0}, "ff": {"3g2": 8, "4g8": 0}}


def start_codes(corner, label, frequency):
    coarse, fine = fixed.lock_codes(corner, frequency)
    return coarse, fine + FINE_FROM_LOCK[corner][label]


SEARCH_STEP = 4

# The regulator bench read 0.98 mA into vreg at 4.8 GHz (tt, coarse 9), and the line's current
# follows the clock.
LINE_CURRENT_A = 0.98e-3
LINE_CURRENT_AT_HZ = 4.8e9

# schedule, seconds
SEARCH_SETTLE = 3.0e-9
SETTLE = 3.5e-9
SWITCH_SETTLE = 0.3e-9
READ = 0.8e-9
CLEAN = 2.0e-9
TAIL = 0.6e-9

# ripple groups of the run by source: clock input, stage 0 and the line through the regulator, DAC, the rest
SOURCES = {"ck": "ripple_ck", "line": "ripple_line", "dac": "ripple_dac", "dig": "ripple_dig"}
SAVED = ["v(ckp_src)", "v(ckn_src)", "v(t0p)", "v(t0n)", "v(t8p)", "v(t8n)", "v(vreg)", "v(vbn)", "v(rail_pkg)"]


def deck(title, coarse, fine, period, start, ripple_start, groups, control, saved=SAVED):
    params = {"coarse": coarse, "fine": fine, "per": period, "ripple_start": ripple_start}
    params |= {name: int(group in groups) for group, name in SOURCES.items()}
    lines = [f"* {title}", *ngspice.header_lines(), f".include '{DECK}'",
             ".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()),
             ".param " + " ".join(f"{name}={value:.6g}" for name, value in fixed.state_params(start).items()),
             *[f".save {vector}" for vector in saved if vector not in SAVED],
             ".control", "set num_threads=1", *control,
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"wrdata supply.dat {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines)


def bits(code, count=6):
    return [(code >> bit) & 1 for bit in range(count)]


def read_run(folder, name, saved=SAVED):
    data = ngspice.read_wrdata(folder / "supply.dat", saved)
    (folder / "supply.dat").rename(folder / f"{name}.dat")
    return data


def edges(data, positive, negative):
    return {edge: measure.diff_crossings(data["time"], data[positive], data[negative], edge)
            for edge in supply.EDGES}


def phase_error_ps(data, period, start, stop):
    """Mean of tap 8 against tap 0 plus one period over both edges launched in [start, stop)."""
    tap0 = edges(data, "v(t0p)", "v(t0n)")
    tap8 = edges(data, "v(t8p)", "v(t8n)")
    found = []
    for edge in supply.EDGES:
        late = tap8[edge][(tap8[edge] - period >= start) & (tap8[edge] - period < stop)]
        if late.size < 2:
            raise SimulationError(f"fewer than two {edge} edges at tap 8 between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        found.append(np.mean(measure.phase_errors(tap0[edge], late, period)))
    return float(np.mean(found)) * 1e12


class Bench:
    def __init__(self):
        self.corner = ngspice.corner()
        self.folder = self.corner.folder / "supply"
        self.starts = {}
        self.guess = None
        self.runs = []

    def start(self, label, coarse, current):
        key = (label, coarse, current)
        if key not in self.starts:
            self.starts[key] = regulator.operating_point(self.corner, coarse, current, self.folder / label,
                                                         name=f"regulator_op_{len(self.starts)}", guess=self.guess)
            self.guess = self.starts[key]
        return self.starts[key]

    def note(self, name, data, before):
        cpu = ngspice.cpu_seconds() - before
        simulated = data["time"][-1]
        self.runs.append((name, cpu, simulated, data["time"].size))
        print(f"# {name}: {simulated * 1e9:.2f} ns, {data['time'].size} points ({data['time'].size / (simulated * 1e9):.0f} "
              f"a ns), {cpu:.0f} CPU s ({cpu / (simulated * 1e9):.1f} s a ns)", file=sys.stderr)

    def search(self, label, frequency):
        """Fine code nearest lock at the corner's coarse code, from one transient that settles at the
        first code and then steps SEARCH_STEP codes down and up."""
        coarse, first = start_codes(self.corner.name, label, frequency)
        period = 1.0 / frequency
        codes = [first, max(first - SEARCH_STEP, 0), min(first + SEARCH_STEP, 63)]
        switches = [SEARCH_SETTLE + READ]
        switches.append(switches[-1] + SWITCH_SETTLE + READ)
        stop = switches[-1] + SWITCH_SETTLE + READ + period
        control = [f"stop when time={switch:.6g}" for switch in switches]
        control.append(f"tran 0.5p {stop:.6g} 0 1p uic")
        for code in codes[1:]:
            control += [f"alter ef{bit} gain={level}" for bit, level in enumerate(bits(code))]
            control.append("resume")

        before = ngspice.cpu_seconds()
        name = f"search_{label}"
        folder = self.folder / label
        currents = regulator.line_current_vectors(ngspice.netlist_text())
        saved = SAVED + currents
        guess = LINE_CURRENT_A * frequency / LINE_CURRENT_AT_HZ
        text = deck(f"supply bench code search at {frequency / 1e9:g} GHz, coarse {coarse}", coarse, first, period,
                    self.start(label, coarse, guess), 1.0, (), control, saved)
        ngspice.run_deck(text, name, folder, pauses=len(switches))
        data = read_run(folder, name, saved)
        self.note(name, data, before)

        # The drain currents read negative, out of the pass devices into vreg.
        t = data["time"]
        late = (t >= SEARCH_SETTLE) & (t < SEARCH_SETTLE + READ)
        current = float(-np.mean(sum(data[vector] for vector in currents)[late]))
        print(f"# {label} line current {current * 1e3:.3f} mA at fine {first} (operating point taken at "
              f"{guess * 1e3:.3f} mA)", file=sys.stderr)

        ends = switches + [stop - period]
        errors = [phase_error_ps(data, period, end - READ, end) for end in ends]
        slope, offset = np.polyfit(codes, errors, 1)
        if slope <= 0:
            raise SimulationError(f"{label}: tap 8 does not move later with the fine code ({errors} ps at {codes})")
        fine = int(np.clip(round(-offset / slope), 0, 63))
        print(f"# {label} search at coarse {coarse}: fine " + ", ".join(f"{code} {error:+.2f} ps" for code, error in zip(codes, errors))
              + f"; {slope:.3f} ps a code, fine {fine} nearest lock", file=sys.stderr)
        if not min(codes) - SEARCH_STEP <= fine <= max(codes) + SEARCH_STEP:
            raise SimulationError(f"{label}: lock lies at fine {fine}, far outside the codes searched ({codes})")
        return coarse, fine, current

    def jitter(self, label, frequency, coarse, fine, current, groups):
        """Settle at the codes, read the clean part, then one ripple period with the ripple on groups."""
        period = 1.0 / frequency
        ripple_period = 1.0 / self.corner.params["ripple_freq"]
        ripple_start = SETTLE + CLEAN
        stop = ripple_start + ripple_period + TAIL
        tag = "all" if len(groups) == len(SOURCES) else "_".join(groups)
        name = f"ripple_{label}_{tag}"
        before = ngspice.cpu_seconds()
        text = deck(f"supply bench at {frequency / 1e9:g} GHz, coarse {coarse} fine {fine}, ripple on {tag}", coarse, fine,
                    period, self.start(label, coarse, current), ripple_start, groups,
                    [f"tran 0.5p {stop:.6g} 0 1p uic"])
        folder = self.folder / label
        ngspice.run_deck(text, name, folder)
        data = read_run(folder, name)
        self.note(name, data, before)

        source = edges(data, "v(ckp_src)", "v(ckn_src)")
        tap8 = {edge: times[times >= SETTLE - period] for edge, times in edges(data, "v(t8p)", "v(t8n)").items()}
        rippled, edge = supply.jitter_pp(source, tap8, period, ripple_start, ripple_start + ripple_period)
        clean, clean_edge = supply.jitter_pp(source, tap8, period, SETTLE, ripple_start)
        vreg_mean, vreg_ripple = supply.tone(data["time"], data["v(vreg)"], 1 / ripple_period, ripple_start,
                                             ripple_start + ripple_period)
        _, rail_ripple = supply.tone(data["time"], data["v(rail_pkg)"], 1 / ripple_period, ripple_start,
                                     ripple_start + ripple_period)
        t = data["time"]
        halves = [np.mean(data["v(vreg)"][(t >= begin) & (t < begin + CLEAN / 2)]) for begin in (SETTLE, SETTLE + CLEAN / 2)]
        error = phase_error_ps(data, period, SETTLE, ripple_start)
        print(f"# {name}: tap 8 pp {rippled['rise'] * 1e12:.3f} ps rising, {rippled['fall'] * 1e12:.3f} ps falling "
              f"(worse {edge}); clean {clean[clean_edge] * 1e12:.3f} ps; phase error before the ripple {error:+.2f} ps; "
              f"vreg {vreg_mean:.4f} V moved {(halves[1] - halves[0]) * 1e3:+.2f} mV over the clean part, "
              f"{vreg_ripple * 1e3:.2f} mV pp at the ripple for {rail_ripple * 1e3:.2f} mV pp on the IP's rail",
              file=sys.stderr)
        return {"pp": rippled[edge], "clean": clean[clean_edge], "vreg": vreg_mean, "vreg_ripple": vreg_ripple,
                "rail_ripple": rail_ripple, "phase_error_ps": error}


def main(by_source=False):
    bench = Bench()
    corner = bench.corner
    print(f"# supply bench at {corner.name}: ripple {corner.params['ripple_pp'] * 1e3:g} mV pp at "
          f"{corner.params['ripple_freq'] / 1e6:g} MHz on the rail, {'each source alone' if by_source else 'every source'}",
          file=sys.stderr)
    found = {}
    for label, frequency in CLOCKS:
        coarse, fine, current = bench.search(label, frequency)
        if by_source:
            for group in SOURCES:
                found[(label, group)] = bench.jitter(label, frequency, coarse, fine, current, (group,))
        else:
            found[label] = bench.jitter(label, frequency, coarse, fine, current, tuple(SOURCES))
        found[label, "codes"] = (coarse, fine)

    for label, _ in CLOCKS:
        coarse, fine = found[label, "codes"]
        ngspice.print_figure(f"coarse_{label}", coarse)
        ngspice.print_figure(f"fine_{label}", fine)
    if by_source:
        for (label, group), result in found.items():
            if group != "codes":
                ngspice.print_figure(f"dj_pp_{label}_{group}_ps", result["pp"] * 1e12)
    else:
        worst, value = supply.worst_case({label: found[label]["pp"] for label, _ in CLOCKS})
        print(f"# worse frequency: {worst}", file=sys.stderr)
        ngspice.print_figure("dj_pp_ps", value * 1e12)
        for label, _ in CLOCKS:
            result = found[label]
            ngspice.print_figure(f"dj_pp_{label}_ps", result["pp"] * 1e12)
            ngspice.print_figure(f"dj_clean_{label}_ps", result["clean"] * 1e12)
            ngspice.print_figure(f"phase_error_{label}_ps", result["phase_error_ps"])
            ngspice.print_figure(f"vreg_{label}_v", result["vreg"])
            ngspice.print_figure(f"vreg_ripple_{label}_mv", result["vreg_ripple"] * 1e3)
            ngspice.print_figure(f"rail_ripple_{label}_mv", result["rail_ripple"] * 1e3)
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--by-source", action="store_true", help="ripple one supply group at a time")
    arguments = parser.parse_args()
    ngspice.run_bench(lambda: main(arguments.by_source), "supply", (SimulationError, measure.MeasureError))
