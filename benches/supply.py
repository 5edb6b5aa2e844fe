#!/usr/bin/env python3
"""Supply bench: jitter of tap 8 for a ripple on the 0.7 V rail, in lock at 3.2 and 4.8 GHz."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dllbench import fixed, lockfind, measure, ngspice, regulator, supply  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402
from dllbench.session import Session  # noqa: E402

DECK = Path(__file__).resolve().with_name("supply.sp")
CLOCKS = (("3g2", 3.2e9), ("4g8", 4.8e9))

# The finder's first prediction only, from LSBs measured at ss.
FIRST_LSB = {"3g2": 0.6e-12, "4g8": 0.45e-12}

# The regulator bench read 0.98 mA into vreg at 4.8 GHz (tt, coarse 9), and the line's current
# follows the clock.
LINE_CURRENT_A = 0.98e-3
LINE_CURRENT_AT_HZ = 4.8e9

# schedule, seconds
FIRST_SETTLE = 3.0e-9
CLEAN = 2.0e-9
TAIL = 0.6e-9

# ripple groups of the run by source: clock input, stage 0 and the line through the regulator, DAC, the rest
SOURCES = {"ck": "ripple_ck", "line": "ripple_line", "dac": "ripple_dac", "dig": "ripple_dig"}
SAVED = ["v(ckp_src)", "v(ckn_src)", "v(t0p)", "v(t0n)", "v(t8p)", "v(t8n)", "v(vreg)", "v(vbn)", "v(rail_pkg)"]


def deck(title, coarse, fine, period, start, groups):
    """The session's deck: the ripple is held off (it starts at 1 s) until the run sets it by alter."""
    params = {"coarse": coarse, "fine": fine, "per": period, "ripple_start": 1.0}
    params |= {name: int(group in groups) for group, name in SOURCES.items()}
    return fixed.session_deck(title, DECK, params, start)


def ripple_line(vdd, ripple_pp, ripple_freq, start):
    """alter line that starts the rail's ripple at start (s), as the deck's vrail would with ripple_start."""
    return f"@vrail[sin] = [ {vdd:.9g} {ripple_pp / 2:.9g} {ripple_freq:.9g} {start:.12g} 0 0 ]"


def run_length(period, ripple_period, search):
    """Upper bound of one session: the finder (or the settle at given codes), a settle at the lock,
    the clean part and one ripple period."""
    first = lockfind.most_time(period, FIRST_SETTLE) if search else FIRST_SETTLE + lockfind.longest_settle(period)
    return first + lockfind.longest_settle(period) + CLEAN + ripple_period + TAIL + 2 * period


def edges(data, positive, negative):
    return {edge: measure.diff_crossings(data["time"], data[positive], data[negative], edge)
            for edge in supply.EDGES}


class Bench:
    def __init__(self):
        self.corner = ngspice.corner()
        self.folder = self.corner.folder / "supply"
        self.starts = {}
        self.guess = None

    def start(self, label, coarse, current):
        key = (label, coarse, current)
        if key not in self.starts:
            self.starts[key] = regulator.operating_point(self.corner, coarse, current, self.folder / label,
                                                         name=f"regulator_op_{len(self.starts)}", guess=self.guess)
            self.guess = self.starts[key]
        return self.starts[key]

    def run(self, label, frequency, groups, codes=None):
        """One session at a clock: find the lock (or, given codes, settle at them), settle there, read
        the clean part, then one ripple period with the ripple on groups."""
        corner = self.corner
        period = 1.0 / frequency
        ripple_period = 1.0 / corner.params["ripple_freq"]
        coarse, fine = codes or fixed.first_guess(corner.name, frequency)[:2]
        tag = "all" if len(groups) == len(SOURCES) else "_".join(groups)
        name = f"ripple_{label}_{tag}"
        start = self.start(label, coarse, LINE_CURRENT_A * frequency / LINE_CURRENT_AT_HZ)
        text = deck(f"supply bench at {frequency / 1e9:g} GHz from coarse {coarse} fine {fine}, ripple on {tag}",
                    coarse, fine, period, start, groups)
        stop = run_length(period, ripple_period, codes is None)
        before = ngspice.cpu_seconds()

        with Session(text, name, self.folder / label, stop) as session:
            reader = lockfind.LineReader(session, period, coarse, fine, FIRST_SETTLE, ngspice.note)
            find_cpu = None
            if codes is None:
                lock, cost = reader.find(coarse, fine, FIRST_LSB[label])
                coarse, fine, find_cpu = lock.coarse, lock.fine, cost["cpu"]

            # A last fine step is held like a coarse one, so that the clean part starts settled.
            reader.hold(coarse, fine)
            clean_start = session.time
            ripple_start = clean_start + CLEAN
            session.alter(ripple_line(corner.vdd, corner.params["ripple_pp"], corner.params["ripple_freq"],
                                      ripple_start))
            session.run_to(ripple_start + ripple_period + TAIL)
            data = session.read(SAVED, name)
            simulated = session.time
        cpu = ngspice.cpu_seconds() - before
        ngspice.note(f"# {name}: {simulated * 1e9:.2f} ns, {data['time'].size} points ({data['time'].size / (simulated * 1e9):.0f} "
            f"a ns), {cpu:.0f} CPU s ({cpu / (simulated * 1e9):.1f} s a ns); clean part from {clean_start * 1e9:.2f} ns")

        source = edges(data, "v(ckp_src)", "v(ckn_src)")
        tap8 = {edge: times[times >= clean_start - period] for edge, times in edges(data, "v(t8p)", "v(t8n)").items()}
        rippled, edge = supply.jitter_pp(source, tap8, period, ripple_start, ripple_start + ripple_period)
        clean, clean_edge = supply.jitter_pp(source, tap8, period, clean_start, ripple_start)
        vreg_mean, vreg_ripple = supply.tone(data["time"], data["v(vreg)"], 1 / ripple_period, ripple_start,
                                             ripple_start + ripple_period)
        _, rail_ripple = supply.tone(data["time"], data["v(rail_pkg)"], 1 / ripple_period, ripple_start,
                                     ripple_start + ripple_period)
        t = data["time"]
        halves = [np.mean(data["v(vreg)"][(t >= begin) & (t < begin + CLEAN / 2)])
                  for begin in (clean_start, clean_start + CLEAN / 2)]
        error = lockfind.tap8_error(data, period, clean_start, ripple_start, least=2) * 1e12
        ngspice.note(f"# {name}: tap 8 pp {rippled['rise'] * 1e12:.3f} ps rising, {rippled['fall'] * 1e12:.3f} ps falling "
            f"(worse {edge}); clean {clean[clean_edge] * 1e12:.3f} ps; phase error before the ripple {error:+.2f} ps; "
            f"vreg {vreg_mean:.4f} V moved {(halves[1] - halves[0]) * 1e3:+.2f} mV over the clean part, "
            f"{vreg_ripple * 1e3:.2f} mV pp at the ripple for {rail_ripple * 1e3:.2f} mV pp on the IP's rail")
        return {"pp": rippled[edge], "clean": clean[clean_edge], "vreg": vreg_mean, "vreg_ripple": vreg_ripple,
                "rail_ripple": rail_ripple, "phase_error_ps": error, "codes": (coarse, fine), "find_cpu": find_cpu}


def main(by_source=False):
    bench = Bench()
    corner = bench.corner
    print(f"# supply bench at {corner.name}: ripple {corner.params['ripple_pp'] * 1e3:g} mV pp at "
          f"{corner.params['ripple_freq'] / 1e6:g} MHz on the rail, {'each source alone' if by_source else 'every source'}",
          file=sys.stderr)
    found, codes, find_cpu = {}, {}, {}
    for label, frequency in CLOCKS:
        if by_source:
            for group in SOURCES:
                found[label, group] = bench.run(label, frequency, (group,), codes.get(label))
                codes[label] = found[label, group]["codes"]
                find_cpu.setdefault(label, found[label, group]["find_cpu"])
        else:
            found[label] = bench.run(label, frequency, tuple(SOURCES))
            codes[label] = found[label]["codes"]
            find_cpu[label] = found[label]["find_cpu"]

    for label, _ in CLOCKS:
        ngspice.print_figure(f"coarse_{label}", codes[label][0])
        ngspice.print_figure(f"fine_{label}", codes[label][1])
        ngspice.print_figure(f"find_cpu_{label}_s", find_cpu[label])
    if by_source:
        for (label, group), result in found.items():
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
