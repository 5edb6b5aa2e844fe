#!/usr/bin/env python3
"""FLD block bench: both edges of the window at 3.2 and 4.8 GHz, driven and loaded as in dll_analog."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dllbench import bbpd, fld, line, measure, ngspice, regulator  # noqa: E402

FINE = 32
FREQUENCIES = (("3g2", 3.2e9), ("4g8", 4.8e9))

# Each edge is swept at the coarse code whose line delay at fine 32 is nearest the edge's D, so
# the taps' edges are shaped as the line's are there. The first code is guessed from the line's
# 214 ps at coarse 8 (line bench, tt), and later ones from the line stages measured so far at the
# corner. The tap delays come from the sources, so D/T does not hang on the code (a run two to five
# codes off moved the edge by under 0.002), and the upper edge at 3.2 GHz (417 ps, past the line's
# longest code) is run from the longest code's edges.
# Each sweep covers the 0.1 either side of its table edge in steps of 0.02 and runs on into the
# window in larger steps, and the two sweeps overlap, so the window is read up and down from 0.66 to 1.44.
LOW_POINTS = np.round(np.r_[0.66, np.arange(0.70, 0.905, 0.02), 0.96, 1.02, 1.08], 3)
HIGH_POINTS = np.round(np.r_[1.02, 1.10, 1.18, np.arange(1.24, 1.445, 0.02)], 3)
SWEEPS = (("low", LOW_POINTS, fld.SHORT, fld.WINDOW, 5),
          ("high", HIGH_POINTS, fld.WINDOW, fld.LONG, 3))
GUESS_CODE, GUESS_DELAY = 8, 214e-12
LINE_CURRENT = 0.9e-3
CURRENT_FREQUENCY = 4.8e9

# The bench holds stage 0, the three tap stages, the stage after each and one more after tap 0's
# next stage (nine stages); the line's tenth is drawn from vreg by a current-controlled source.
MISSING_STAGES = 1 / 9


def deck(corner, coarse, period, dts, start):
    vdd = corner.vdd
    stop = bbpd.START + (len(dts) + 2) * period
    text = ["* FLD window", *ngspice.header_lines(),
            "vdd vdd 0 {vdd}", "vref vref 0 0.6", "iref iref 0 20u", "ven en 0 {vdd}"]

    # clock input copies, the taps' clocks delayed by k D/8
    delays = [fld.tap_delays(dt, period) for dt in [*dts, dts[-1], dts[-1]]]
    sources = {"0": [0.0] * len(delays)} | {str(k): [d[i] for d in delays] for i, k in enumerate(fld.TAPS)}
    for tap, skews in sources.items():
        text += bbpd.clock_source(f"ck{tap}", (f"ck{tap}_src_p", f"ck{tap}_src_n"), vdd, period, skews)
        text += [f"xck{tap}p1 0 vdd ck{tap}_src_p ck{tap}_mid_p INVx2_ASAP7_75t_L",
                 f"xck{tap}p2 0 vdd ck{tap}_mid_p ck{tap}p INVx4_ASAP7_75t_L",
                 f"xck{tap}n1 0 vdd ck{tap}_src_n ck{tap}_mid_n INVx2_ASAP7_75t_L",
                 f"xck{tap}n2 0 vdd ck{tap}_mid_n ck{tap}n INVx4_ASAP7_75t_L",
                 f"xclk{tap} ck{tap}p ck{tap}n ref{tap}p ref{tap}n refc{tap} vdd 0 dll_clkin"]
        if tap != "0":
            text.append(f"Crefc{tap} refc{tap} 0 {{4f*cfac}}")

    text += regulator.bias_lines(vdd, coarse, FINE, "ref0p ref0n", MISSING_STAGES)
    banks = " ".join(f"fd{j}" for j in range(6))

    # Taps 0, 2, 3 and 5, each a line stage loaded as a tap: the next stage, the fine bank, a spine
    # buffer and two buffer inputs (the FLD's and a dummy for the BBPD's or for none).
    for tap in sources:
        text += [f"xs{tap} ref{tap}p ref{tap}n t{tap}p t{tap}n vbn vst 0 dll_stage",
                 f"xf{tap} t{tap}p t{tap}n {banks} 0 dll_fine",
                 f"xn{tap} t{tap}p t{tap}n n{tap}p n{tap}n vbn vst 0 dll_stage",
                 f"xnf{tap} n{tap}p n{tap}n {banks} 0 dll_fine",
                 *bbpd.buffer_dummies(f"n{tap}p", f"n{tap}n", f"n{tap}"),
                 f"xsp{tap} t{tap}p t{tap}n sp{tap}p sp{tap}n vdd 0 dll_spinebuf",
                 *bbpd.buffer_dummies(f"t{tap}p", f"t{tap}n", f"t{tap}", 1),
                 f"Cw_t{tap}p t{tap}p 0 {{cwire}}", f"Cw_t{tap}n t{tap}n 0 {{cwire}}"]

    # Tap 0's next stage is loaded as a tap too, so its delay is a line stage's at this code.
    text += ["xsn0 n0p n0n snp snn vdd 0 dll_spinebuf",
             "xm0 n0p n0n m0p m0n vbn vst 0 dll_stage", f"xmf0 m0p m0n {banks} 0 dll_fine",
             *bbpd.buffer_dummies("m0p", "m0n", "m0"),
             "Cw_n0p n0p 0 {cwire}", "Cw_n0n n0n 0 {cwire}"]

    text += ["xfld t0p t0n t2p t2n t3p t3n t5p t5n q2 q3 q5 vdd 0 dll_fld", "xdiv refc0 lclk vdd 0 dll_div8",
             "Cw_refc refc0 0 {cwire}", "Cq2 q2 0 {1f*cfac}", "Cq3 q3 0 {1f*cfac}", "Cq5 q5 0 {1f*cfac}",
             "Clclk lclk 0 {1f*cfac}"]

    presets = dict(start) | {"vst": start["vreg"]}
    presets |= {f"t{tap}p": 0.0 for tap in sources} | {f"t{tap}n": start["vreg"] for tap in sources}
    presets |= {"n0p": 0.0, "n0n": start["vreg"], "m0p": 0.0, "m0n": start["vreg"]}
    text.append(".ic " + " ".join(f"v({node})={value:.5g}" for node, value in presets.items()))
    saved = ["v(t0p)", "v(t0n)", "v(t3p)", "v(t3n)", "v(t5p)", "v(t5n)", "v(n0p)", "v(n0n)", "v(xfld.clk)",
             "v(q2)", "v(q3)", "v(q5)"]
    text += [".options method=trap abstol=1e-9", f".save {' '.join(saved)}", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"tran 0.5p {stop:.6g} 0 1p uic",
             f"wrdata fld.txt {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(text), saved


def sweep_edge(corner, coarse, period, points, below, above, tap, folder, guess):
    """One run across one edge. Returns its turns up and down (NaN where the edge can't be read,
    with the reason), the mean line stage and clock buffer delay (s) and the regulator's operating point."""
    current = LINE_CURRENT * CURRENT_FREQUENCY * period
    start = regulator.operating_point(corner, coarse, current, folder / "op", guess=guess)
    dts = fld.sweep(points)
    warm = bbpd.warm_cycles(period)
    text, saved = deck(corner, coarse, period, np.concatenate([np.full(warm, dts[0]), dts]), start)
    ngspice.run_deck(text, "fld", folder)
    data = ngspice.read_wrdata(folder / "fld.txt", saved)
    t = data["time"]

    starts = bbpd.cycle_starts(period, dts.size, warm)
    tap0 = fld.tap_rises(t, data["v(t0p)"], data["v(t0n)"], period, starts)
    clock = data["v(xfld.clk)"]
    read = fld.samples(t, clock, [data["v(q2)"], data["v(q3)"], data["v(q5)"]], corner.vdd, period, tap0)
    measured = fld.measured_dts(t, data[f"v(t{tap}p)"], data[f"v(t{tap}n)"], tap, period, tap0)
    stage = float(np.mean(fld.stage_delays(t, data["v(n0p)"], data["v(n0n)"], period, tap0)))
    lag = float(np.mean(fld.clock_delays(t, clock, corner.vdd, period, tap0)))
    # A wrong decision inside the window fails the edge, and the run still gives its stage.
    try:
        turns, error = fld.edge(measured, [fld.decision(*sample) for sample in read], below, above), ""
    except measure.MeasureError as failed:
        turns, error = (np.nan, np.nan), str(failed)
    return turns, error, stage, lag, start


def main():
    corner = ngspice.corner()
    root = Path(corner.folder)
    tails = {code: bias["tail_a"] for code, bias in line.dac_bias(range(32), root / "bias").items()}
    measured = {}

    guess = None
    faults = []
    for label, frequency in FREQUENCIES:
        period = 1 / frequency
        edges = {}
        for name, points, below, above, tap in SWEEPS:
            expected = fld.EDGES[name]
            coarse = fld.nearest_code(expected * period, tails, measured or {GUESS_CODE: GUESS_DELAY})
            folder = root / f"{label}_{name}_c{coarse}"
            try:
                turns, error, stage, lag, guess = sweep_edge(corner, coarse, period, points, below, above, tap, folder,
                                                             guess)
                measured[coarse] = 8 * stage
            except measure.MeasureError as failed:
                error = str(failed)
            if error:
                faults.append(f"{label} {name} edge at coarse {coarse}: {error}")
                edges[name] = (np.nan, np.nan)
                continue
            edges[name] = turns
            found = np.mean(turns)
            ngspice.print_figure(f"window_{name}_{label}", found)
            ngspice.print_figure(f"window_{name}_up_{label}", turns[0])
            ngspice.print_figure(f"window_{name}_down_{label}", turns[1])
            ngspice.print_figure(f"coarse_{name}_{label}", coarse)
            ngspice.print_figure(f"stage_ps_{name}_{label}", stage * 1e12)
            ngspice.print_figure(f"clock_ps_{name}_{label}", lag * 1e12)
            ngspice.print_figure(f"line_over_edge_{name}_{label}", 8 * stage / (found * period))
            ngspice.print_figure(f"aperture_ps_{name}_{label}", fld.aperture(found, tap, period) * 1e12)
        faults += fld.window_faults(label, edges["low"], edges["high"])
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())
    if faults:
        raise measure.MeasureError("; ".join(faults))


if __name__ == "__main__":
    ngspice.run_bench(main, "fld", (ngspice.SimulationError, measure.MeasureError))
