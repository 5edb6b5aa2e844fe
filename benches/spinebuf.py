#!/usr/bin/env python3
"""Spine buffer block bench: phase 3 from its line tap to the lanes, as in dll_analog."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import clkin  # noqa: E402
from dllbench import measure, ngspice, regulator  # noqa: E402

PHASE = 3
LANES = 4
MEASURED_LANE = 3
PHASES = 8
SAVED = ["v(t2p)", "v(t2n)", "v(t3p)", "v(t3n)", "v(trunk3p)", "v(trunk3n)", "v(l3p3p)", "v(l3p3n)", "i(vspine)"]
BARE_SAVED = SAVED[:4]


def spine_phase(phase=PHASE):
    """One phase of dll_spine on vspine, with the lanes' loads of the whole-IP bench."""
    lines = ["vspine vspine 0 {vdd}", *clkin.trunk(phase, "vspine")]
    for lane in range(LANES):
        lines.append(f"xlane{lane}p{phase} trunk{phase}p trunk{phase}n l{lane}p{phase}p l{lane}p{phase}n vspine 0 dll_spinebuf")
        for side in "pn":
            net = f"l{lane}p{phase}{side}"
            lines += [f"xload_{net} 0 vdd {net} load_{net} INVx2_ASAP7_75t_L", f"Cload_{net} {net} 0 {{2f*cfac}}"]
    return lines


def deck(corner, period, start, with_spine):
    _, stop = clkin.schedule(period)
    others = [phase for phase in range(1, PHASES + 1) if phase != PHASE]
    text = [f"* phase {PHASE} of the spine {'on' if with_spine else 'left off'} its tap, as in dll_analog",
            *ngspice.header_lines(), *clkin.surroundings(corner.vdd, period, others)]
    if with_spine:
        text += spine_phase()
    text.append(".ic " + " ".join(f"v({node})={value:.5g}" for node, value in clkin.presets(start).items()))
    saved = SAVED if with_spine else BARE_SAVED
    return "\n".join(text + clkin.control(saved, "spine", stop)), saved


# measurement

def stage_delay(data, period, begin, cycles=clkin.CYCLES):
    """Mean delay of stage 3, tap 2 to tap 3, and the tap 2 and tap 3 crossings it came from (s)."""
    t = data["time"]
    tap2 = clkin.first_edges(measure.diff_crossings(t, data["v(t2p)"], data["v(t2n)"], "rise"), begin, cycles, "tap 2")
    tap3 = clkin.following(tap2, measure.diff_crossings(t, data["v(t3p)"], data["v(t3n)"], "rise"), period, "tap 3")
    return float(np.mean(tap3 - tap2)), tap3


def analyse(data, bare, vdd, period, begin, cycles=clkin.CYCLES):
    """Figures of one spine phase (ps, %, mW): data from the run with the spine, bare from the run without."""
    clkin.check_vectors(data, SAVED)
    clkin.check_vectors(bare, BARE_SAVED)
    t = data["time"]
    loaded, tap3 = stage_delay(data, period, begin, cycles)
    unloaded, _ = stage_delay(bare, period, begin, cycles)

    def cross(net, level, edge):
        return measure.crossings(t, data[f"v({net})"], level, edge)

    lane_p, lane_n = f"l{MEASURED_LANE}p{PHASE}p", f"l{MEASURED_LANE}p{PHASE}n"
    trunk = clkin.following(tap3, measure.diff_crossings(t, data["v(trunk3p)"], data["v(trunk3n)"], "rise"), period,
                            "trunk")
    lane = clkin.following(tap3, measure.diff_crossings(t, data[f"v({lane_p})"], data[f"v({lane_n})"], "rise"), period,
                           "lane")
    p_rise = clkin.following(tap3, cross(lane_p, vdd / 2, "rise"), period, "lane p rise")
    n_fall = clkin.following(tap3, cross(lane_n, vdd / 2, "fall"), period, "lane n fall")
    p_fall = clkin.following(p_rise, cross(lane_p, vdd / 2, "fall"), period, "lane p fall")
    n_rise = clkin.following(n_fall, cross(lane_n, vdd / 2, "rise"), period, "lane n rise")
    low = clkin.following(tap3, cross("trunk3p", 0.2 * vdd, "rise"), period, "trunk 20%")
    high = clkin.following(low, cross("trunk3p", 0.8 * vdd, "rise"), period, "trunk 80%")

    # Every phase draws the same, so one phase's current times eight is the spine's.
    power = clkin.supply_power(t, data["i(vspine)"], vdd, tap3[0], tap3[0] + cycles * period) * PHASES
    return {
        "stage_ps": loaded * 1e12,
        "tap_load_ps": (loaded - unloaded) * 1e12,
        "trunk_delay_ps": float(np.mean(trunk - tap3)) * 1e12,
        "lane_delay_ps": float(np.mean(lane - tap3)) * 1e12,
        "lane_pn_skew_ps": clkin.pn_skew(p_rise, n_fall, p_fall, n_rise) * 1e12,
        "lane_duty_pct": float(np.mean(p_fall - p_rise)) / period * 100,
        "trunk_rise_ps": float(np.mean(high - low)) * 1e12,
        "spine_power_mw": power * 1e3,
    }


def main():
    corner = ngspice.corner()
    start = regulator.operating_point(corner, clkin.COARSE, clkin.LINE_CURRENT, Path(corner.folder) / "op")
    for label, frequency in clkin.FREQUENCIES:
        period = 1 / frequency
        # The second run leaves phase 3's spine off, so stage 3's delay there is the unloaded one.
        runs = {}
        for with_spine in (True, False):
            folder = Path(corner.folder) / label / ("spine" if with_spine else "bare")
            text, saved = deck(corner, period, start, with_spine)
            ngspice.run_deck(text, "spine", folder)
            runs[with_spine] = ngspice.read_wrdata(folder / "spine.txt", saved)
        begin, _ = clkin.schedule(period)
        for name, value in analyse(runs[True], runs[False], corner.vdd, period, begin).items():
            stem, unit = name.rsplit("_", 1)
            ngspice.print_figure(f"{stem}_{label}_{unit}", value)
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    ngspice.run_bench(main, "spinebuf", (ngspice.SimulationError, measure.MeasureError))
