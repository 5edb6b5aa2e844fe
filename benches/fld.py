#!/usr/bin/env python3
"""FLD block bench: both edges of the window, D/T 0.8 and 4/3, at 3.2 and 4.8 GHz, driven as in dll_analog.

refc comes from the clock input, which also drives the stage that gives tap 0, and clocks the FLD
and the divider as in the IP. Taps 1, 2 and 4 each come from a line stage driven by a copy of the
clock input whose source edges are delayed by k D/8 (folded into one period) for the cycle's D/T,
so each tap has a line stage's edge and a tap's load: a next stage with its bank, a spine buffer
input, the FLD's D pin on p and a D-pin dummy on n. vbn comes from dll_dac and vreg from dll_ldo,
started from its loaded operating point, and a current-controlled source draws the two line stages
the bench doesn't hold. D/T is swept up and down across each edge, one cycle each, after 2 ns at
D/T = 1; the edge is read against D/T measured from tap 4."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dllbench import bbpd, fld, measure, ngspice, regulator  # noqa: E402

COARSE = 8
FINE = 32
FREQUENCIES = (("3g2", 3.2e9), ("4g8", 4.8e9))
LOWER = (0.75, 1.00, 0.01)
UPPER = (1.30, 1.90, 0.02)
MISSING_STAGES = 2 / 8
LINE_CURRENT = 0.9e-3


SETTLE_CYCLES = 3


def schedule(period):
    """D/T of every cycle: a warm start at 1, then the sweeps across the lower and the upper edge,
    each after SETTLE_CYCLES at its first D/T, because the first cycle after a jump of the taps'
    delays reads out of order. Returns the D/T of every cycle and the first cycle and length of
    each sweep."""
    warm = bbpd.warm_cycles(period)
    lower, upper = fld.sweep(*LOWER), fld.sweep(*UPPER)
    cycles = np.concatenate([np.ones(warm), np.full(SETTLE_CYCLES, lower[0]), lower,
                             np.full(SETTLE_CYCLES, upper[0]), upper])
    first_lower = warm + SETTLE_CYCLES
    first_upper = first_lower + lower.size + SETTLE_CYCLES
    return cycles, (first_lower, lower.size), (first_upper, upper.size)


def deck(corner, period, dts, start):
    vdd = corner.vdd
    stop = bbpd.START + (len(dts) + 1) * period
    text = ["* FLD window", *ngspice.header_lines(),
            "vdd vdd 0 {vdd}", "vref vref 0 0.6", "iref iref 0 20u", "ven en 0 {vdd}"]
    delays = [fld.tap_delays(dt, period) for dt in dts]
    sources = {"0": [0.0] * len(dts)} | {str(k): [d[i] for d in delays] for i, k in enumerate(fld.TAPS)}
    for tap, skews in sources.items():
        text += bbpd.clock_source(f"ck{tap}", (f"ck{tap}_src_p", f"ck{tap}_src_n"), vdd, period, skews)
        text += [f"xck{tap}p1 0 vdd ck{tap}_src_p ck{tap}_mid_p INVx2_ASAP7_75t_L",
                 f"xck{tap}p2 0 vdd ck{tap}_mid_p ck{tap}p INVx4_ASAP7_75t_L",
                 f"xck{tap}n1 0 vdd ck{tap}_src_n ck{tap}_mid_n INVx2_ASAP7_75t_L",
                 f"xck{tap}n2 0 vdd ck{tap}_mid_n ck{tap}n INVx4_ASAP7_75t_L",
                 f"xclk{tap} ck{tap}p ck{tap}n ref{tap}p ref{tap}n refc{tap} vdd 0 dll_clkin"]
        if tap != "0":
            text.append(f"Crefc{tap} refc{tap} 0 {{4f*cfac}}")

    text += regulator.bias_lines(vdd, COARSE, FINE, "ref0p ref0n", MISSING_STAGES)
    banks = " ".join(f"fd{j}" for j in range(6))

    # taps 0, 1, 2 and 4, each a line stage loaded as a tap
    for tap in sources:
        text += [f"xs{tap} ref{tap}p ref{tap}n t{tap}p t{tap}n vbn vst 0 dll_stage",
                 f"xf{tap} t{tap}p t{tap}n {banks} 0 dll_fine",
                 f"xn{tap} t{tap}p t{tap}n n{tap}p n{tap}n vbn vst 0 dll_stage",
                 f"xnf{tap} n{tap}p n{tap}n {banks} 0 dll_fine",
                 f"xnd{tap}p n{tap}p vdd 0 dll_tapload", f"xnd{tap}n n{tap}n vdd 0 dll_tapload",
                 f"xsp{tap} t{tap}p t{tap}n sp{tap}p sp{tap}n vdd 0 dll_spinebuf",
                 f"xd{tap}n t{tap}n vdd 0 dll_tapload",
                 f"Cw_t{tap}p t{tap}p 0 {{cwire}}", f"Cw_t{tap}n t{tap}n 0 {{cwire}}"]
    text += ["xd0p t0p vdd 0 dll_tapload",
             "xfld refc0 t1p t2p t4p q2 q3 q5 vdd 0 dll_fld", "xdiv refc0 lclk vdd 0 dll_div8",
             "Cw_refc refc0 0 {cwire}", "Cq2 q2 0 {1f*cfac}", "Cq3 q3 0 {1f*cfac}", "Cq5 q5 0 {1f*cfac}",
             "Clclk lclk 0 {1f*cfac}"]

    presets = dict(start) | {"vst": start["vreg"]}
    presets |= {f"t{tap}p": 0.0 for tap in sources} | {f"t{tap}n": start["vreg"] for tap in sources}
    text.append(".ic " + " ".join(f"v({node})={value:.5g}" for node, value in presets.items()))
    saved = ["v(t0p)", "v(t0n)", "v(t4p)", "v(t4n)", "v(refc0)", "v(q2)", "v(q3)", "v(q5)"]
    text += [".options method=trap abstol=1e-9", f".save {' '.join(saved)}", ".control", "set wr_singlescale",
             "set wr_vecnames", "set numdgt=12", f"tran 0.5p {stop:.6g} 0 1p uic", f"wrdata fld.txt {' '.join(saved)}",
             "quit", ".endc", ".end"]
    return "\n".join(text), saved


def main():
    corner = ngspice.corner()
    start = regulator.operating_point(corner, COARSE, LINE_CURRENT, Path(corner.folder) / "op")
    for label, frequency in FREQUENCIES:
        period = 1 / frequency
        folder = Path(corner.folder) / label
        dts, lower, upper = schedule(period)
        text, saved = deck(corner, period, dts, start)
        ngspice.run_deck(text, "fld", folder)
        data = ngspice.read_wrdata(folder / "fld.txt", saved)
        edges = []
        for (first, count), below, above in ((lower, fld.SHORT, fld.WINDOW), (upper, fld.WINDOW, fld.LONG)):
            starts = bbpd.cycle_starts(period, count, first)
            read = fld.samples(data["time"], data["v(refc0)"], [data["v(q2)"], data["v(q3)"], data["v(q5)"]],
                               corner.vdd, period, starts)
            measured = fld.measured_dts(data["time"], data["v(t0p)"], data["v(t0n)"], data["v(t4p)"], data["v(t4n)"],
                                        period, starts)
            edges.append(fld.edge(measured, [fld.decision(*sample) for sample in read], below, above))
        (low_edge, low_hysteresis), (high_edge, high_hysteresis) = edges
        ngspice.print_figure(f"window_low_{label}", low_edge)
        ngspice.print_figure(f"window_high_{label}", high_edge)
        ngspice.print_figure(f"hysteresis_low_{label}", low_hysteresis)
        ngspice.print_figure(f"hysteresis_high_{label}", high_hysteresis)
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    ngspice.run_bench(main, "fld", (ngspice.SimulationError, measure.MeasureError))
