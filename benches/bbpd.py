#!/usr/bin/env python3
"""BBPD block bench: the detector's threshold, tap 8 against tap 0, driven and loaded as in dll_analog.

Two copies of the clock input take the forwarded clock, the second with each rising edge moved by
the cycle's skew. Each drives a line stage on vreg and vbn with its fine bank, loaded as a tap is in
the IP (a next stage with its bank, a spine buffer input and two tap buffer inputs: on tap 0 the
FLD's clock buffer, on tap 8 the activity divider's buffer). Tap 0 and tap 8 go through dll_refbuf
into dll_bbpd. vbn comes from
dll_dac and vreg from dll_ldo, started from its loaded operating point; the six line stages the bench
doesn't hold are drawn from vreg by a current-controlled source at 1.5 times the four stages' own
current. The skew is swept up and down again, one cycle each, after 2 ns at zero skew."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dllbench import bbpd, measure, ngspice, regulator  # noqa: E402

COARSE = 8
FINE = 32
FREQUENCIES = (("3g2", 3.2e9), ("4g8", 4.8e9))
MISSING_STAGES = 6 / 4
LINE_CURRENT = 0.9e-3


def circuit(corner, start):
    """Everything but the forwarded clocks' sources (cka_src_p/n, ckb_src_p/n) and the analysis."""
    vdd = corner.vdd
    text = ["vdd vdd 0 {vdd}", "vref vref 0 0.6", "iref iref 0 20u", "ven en 0 {vdd}"]
    for side in ("a", "b"):
        text += [f"xck{side}p1 0 vdd ck{side}_src_p ck{side}_mid_p INVx2_ASAP7_75t_L",
                 f"xck{side}p2 0 vdd ck{side}_mid_p ck{side}p INVx4_ASAP7_75t_L",
                 f"xck{side}n1 0 vdd ck{side}_src_n ck{side}_mid_n INVx2_ASAP7_75t_L",
                 f"xck{side}n2 0 vdd ck{side}_mid_n ck{side}n INVx4_ASAP7_75t_L",
                 f"xclk{side} ck{side}p ck{side}n ref{side}p ref{side}n refc{side} vdd 0 dll_clkin",
                 f"Crefc{side} refc{side} 0 {{4f*cfac}}"]

    text += regulator.bias_lines(vdd, COARSE, FINE, "refap refan", MISSING_STAGES)
    banks = " ".join(f"fd{j}" for j in range(6))

    # tap 0 and tap 8, each a line stage loaded as a tap
    for tap, side in (("0", "a"), ("8", "b")):
        text += [f"xs{tap} ref{side}p ref{side}n t{tap}p t{tap}n vbn vst 0 dll_stage",
                 f"xf{tap} t{tap}p t{tap}n {banks} 0 dll_fine",
                 f"xn{tap} t{tap}p t{tap}n n{tap}p n{tap}n vbn vst 0 dll_stage",
                 f"xnf{tap} n{tap}p n{tap}n {banks} 0 dll_fine",
                 *bbpd.buffer_dummies(f"n{tap}p", f"n{tap}n", f"n{tap}"),
                 f"xsp{tap} t{tap}p t{tap}n sp{tap}p sp{tap}n vdd 0 dll_spinebuf",
                 f"Cw_t{tap}p t{tap}p 0 {{cwire}}", f"Cw_t{tap}n t{tap}n 0 {{cwire}}"]
    text += [*bbpd.buffer_dummies("t0p", "t0n", "fldclk", 1),
             "xactbuf t8p t8n actclk actclkb vdd 0 dll_tapbuf", "xact actclk act vdd 0 dll_act",
             "Cw_actclk actclk 0 {cwire}", "Cw_actclkb actclkb 0 {cwire}",
             "xrefbuf t0p t0n t8p t8n bbclk dp dn vdd 0 dll_refbuf", "xbbpd bbclk dp dn early vdd 0 dll_bbpd",
             "Cw_bbclk bbclk 0 {cwire}", "Cw_dp dp 0 {cwire}", "Cw_dn dn 0 {cwire}", "Cearly early 0 {1f*cfac}"]

    presets = dict(start)
    presets |= {"t0p": 0.0, "t0n": start["vreg"], "t8p": 0.0, "t8n": start["vreg"], "vst": start["vreg"]}
    text.append(".ic " + " ".join(f"v({node})={value:.5g}" for node, value in presets.items()))
    return text


SAVED = ["v(t0p)", "v(t0n)", "v(t8p)", "v(t8n)", "v(bbclk)", "v(early)", "v(vreg)"]


def deck(corner, period, skews, start):
    """The sweep: one skew a cycle, up and down again, after the warm cycles at zero skew."""
    vdd = corner.vdd
    warm = bbpd.warm_cycles(period)
    clocked = [0.0] * warm + list(skews)
    stop = bbpd.START + (len(clocked) + 1) * period
    text = ["* BBPD threshold, tap 8 against tap 0", *ngspice.header_lines()]
    text += bbpd.clock_source("cka", ("cka_src_p", "cka_src_n"), vdd, period, [0.0] * len(clocked))
    text += bbpd.clock_source("ckb", ("ckb_src_p", "ckb_src_n"), vdd, period, clocked)
    text += circuit(corner, start)
    text += [".options method=trap abstol=1e-9", f".save {' '.join(SAVED)}", ".control", "set wr_singlescale",
             "set wr_vecnames", "set numdgt=12", f"tran 0.5p {stop:.6g} 0 1p uic", f"wrdata bbpd.txt {' '.join(SAVED)}",
             "quit", ".endc", ".end"]
    return "\n".join(text), SAVED, warm


def bisection_deck(corner, period, start, low_ps, high_ps, probes=bbpd.BISECTION_PROBES):
    """The same detector, its threshold found by bisection from each side while the run goes on:
    the control script pauses once a cycle, reads the last decision and sets the next cycle's skew."""
    vdd = corner.vdd
    warm = bbpd.warm_cycles(period)
    script, stop, pauses = bbpd.bisection_script(period, warm, probes, low_ps, high_ps, vdd)
    text = ["* BBPD threshold by bisection, tap 8 against tap 0", *ngspice.header_lines(),
            "vskewa skewa 0 0", "vskewb skewb 0 0"]
    text += bbpd.skewed_clock("cka", ("cka_src_p", "cka_src_n"), vdd, period, "skewa")
    text += bbpd.skewed_clock("ckb", ("ckb_src_p", "ckb_src_n"), vdd, period, "skewb")
    text += circuit(corner, start)
    text += [".options method=trap abstol=1e-9", f".save {' '.join(SAVED)}", ".control", "set wr_singlescale",
             "set wr_vecnames", "set numdgt=12", *script, f"wrdata bbpd.txt {' '.join(SAVED)}",
             "quit", ".endc", ".end"]
    return "\n".join(text), SAVED, warm, pauses


def main():
    corner = ngspice.corner()
    skews = bbpd.sweep()
    start = regulator.operating_point(corner, COARSE, LINE_CURRENT, Path(corner.folder) / "op")
    for label, frequency in FREQUENCIES:
        period = 1 / frequency
        folder = Path(corner.folder) / label
        text, saved, warm = deck(corner, period, skews, start)
        ngspice.run_deck(text, "bbpd", folder)
        data = bbpd.read(folder, saved)
        measured, decisions = bbpd.votes(data["time"], data["v(t0p)"], data["v(t0n)"], data["v(t8p)"], data["v(t8n)"],
                                         data["v(bbclk)"], data["v(early)"], corner.vdd, period,
                                         bbpd.cycle_starts(period, len(skews), warm))
        found, hysteresis = bbpd.threshold(measured * 1e12, decisions)
        ngspice.print_figure(f"threshold_{label}_ps", found)
        ngspice.print_figure(f"hysteresis_{label}_ps", hysteresis)
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    ngspice.run_bench(main, "bbpd", (ngspice.SimulationError, measure.MeasureError))
