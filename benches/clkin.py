#!/usr/bin/env python3
"""Clock input block bench at 3.2 and 4.8 GHz, driven and loaded as in dll_analog."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dllbench import bbpd, measure, ngspice, regulator, wholeip  # noqa: E402

COARSE = 8
FINE = 32
FREQUENCIES = (("3g2", 3.2e9), ("4g8", 4.8e9))
LINE_CURRENT = 0.9e-3
CYCLES = 4
TRUNK_CAPS = 3
LINE = Path(__file__).resolve().parent.parent / "spice" / "dll_line.sp"
DETECT = LINE.with_name("dll_detect.sp")
TAPS = [f"t{k}{side}" for k in range(9) for side in "pn"]
SAVED = ["v(ckp)", "v(ckn)", "v(refp)", "v(refn)", "v(refc)", "v(t0p)", "v(t0n)", "v(t1p)", "v(t1n)", "v(vreg)",
         "i(vclk)"]


def trunk(phase, vdd_net="vdd"):
    """A spine trunk buffer on tap phase with the trunk wire of dll_spine."""
    lines = [f"xtrunk{phase} t{phase}p t{phase}n trunk{phase}p trunk{phase}n {vdd_net} 0 dll_spinebuf"]
    for side in "pn":
        lines += [f"Ctrunk{phase}{side}_{k} trunk{phase}{side} 0 {{8f*cfac}}" for k in range(TRUNK_CAPS)]
        lines.append(f"Ctrunk{phase}{side}_w trunk{phase}{side} 0 {{cwire}}")
    return lines


def surroundings(vdd, period, spine_phases):
    """dll_analog without the controller: clock source, dll_clkin on vclk, bias, the line and every tap load.

    Taps in spine_phases get a trunk buffer with its wire. The lanes hang on the trunk two
    inverters behind the tap, so they are left to the spinebuf bench."""
    lines = [f".include '{LINE}'", f".include '{DETECT}'", "vdd vdd 0 {vdd}", "vclk vclk 0 {vdd}", "vref vref 0 0.6",
             "iref iref 0 20u", "ven en 0 {vdd}", *wholeip.clock_inputs(vdd, period),
             "xclkin ckp ckn refp refn refc vclk 0 dll_clkin"]

    # The bench holds the whole line, so nothing is drawn for missing stages. bias_lines also
    # gives fd0 to fd5 for bench-held banks; dll_line drives its own banks, so those stay unloaded.
    lines += regulator.bias_lines(vdd, COARSE, FINE, "refp refn", 0)
    lines.append("xline refp refn " + " ".join(TAPS) + " vbn vst f0 f1 f2 f3 f4 f5 vdd 0 dll_line")

    # detectors with their tap dummies, and the divider
    lines += ["xdetect " + " ".join(TAPS) + " early q2 q3 q5 act vdd 0 dll_detect", "xdiv refc lclk vdd 0 dll_div8"]
    for phase in spine_phases:
        lines += trunk(phase)

    # wire and output loads
    wired = ["refp", "refn", "refc", "vbn", "vreg", *TAPS]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in wired]
    lines += [f"Cload_{net} {net} 0 {{1f*cfac}}" for net in ("early", "q2", "q3", "q5", "act", "lclk")]
    return lines


def presets(start):
    """The regulator's loaded operating point, with the clock input and every tap at rest (ck_p low)."""
    values = dict(start) | {"vst": start["vreg"], "refp": 0.0, "refn": start["vdd"], "refc": 0.0}
    for k in range(9):
        values[f"t{k}p"], values[f"t{k}n"] = 0.0, start["vreg"]
    values["xline.t9p"], values["xline.t9n"] = 0.0, start["vreg"]
    return values


def schedule(period, cycles=CYCLES):
    """Start of the measured cycles (after the regulator settles under the running line) and the run's end."""
    begin = bbpd.START + bbpd.warm_cycles(period) * period
    return begin, begin + (cycles + 1.5) * period


def control(saved, name, stop):
    return [".options method=trap abstol=1e-9", f".save {' '.join(saved)}", ".control", "set wr_singlescale",
            "set wr_vecnames", "set numdgt=12", f"tran 0.5p {stop:.6g} 0 1p uic", f"wrdata {name}.txt {' '.join(saved)}",
            "quit", ".endc", ".end"]


def deck(corner, period, start):
    _, stop = schedule(period)
    text = ["* clock input driven and loaded as in dll_analog", *ngspice.header_lines()]
    text += surroundings(corner.vdd, period, range(1, 9))
    text.append(".ic " + " ".join(f"v({node})={value:.5g}" for node, value in presets(start).items()))
    return "\n".join(text + control(SAVED, "clkin", stop))


# measurement

def following(references, edges, period, name):
    """For each reference time, the first edge at or after it, which must come within one period."""
    references = np.asarray(references, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if references.size == 0:
        raise measure.MeasureError(f"{name}: no reference edge")
    index = np.searchsorted(edges, references, side="left")
    if np.any(index >= edges.size):
        late = references[np.argmax(index >= edges.size)]
        raise measure.MeasureError(f"{name}: no edge after {late * 1e9:.4f} ns")
    found = edges[index]
    if np.any(found - references >= period):
        late = references[np.argmax(found - references >= period)]
        raise measure.MeasureError(f"{name}: no edge within a period of {late * 1e9:.4f} ns")
    return found


def first_edges(edges, begin, cycles, name):
    """The first cycles edges at or after begin."""
    found = np.asarray(edges, dtype=float)
    found = found[found >= begin][:cycles]
    if found.size < cycles:
        raise measure.MeasureError(f"{name}: {found.size} edges after {begin * 1e9:.4f} ns, {cycles} wanted")
    return found


def pn_skew(p_rise, n_fall, p_fall, n_rise):
    """Worst gap between a true edge and its complement's, over both halves of every cycle (s)."""
    gaps = np.concatenate([np.asarray(n_fall) - np.asarray(p_rise), np.asarray(n_rise) - np.asarray(p_fall)])
    if gaps.size == 0 or not np.all(np.isfinite(gaps)):
        raise measure.MeasureError("no finite pair of true and complement edges")
    return float(np.max(np.abs(gaps)))


def supply_power(t, current, vdd, begin, end):
    """Mean power drawn from a supply source over [begin, end] (W); ngspice's source current is negative when it delivers."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.size < 2 or not np.all(np.isfinite(current)):
        raise measure.MeasureError("supply current is missing or garbled")
    if not t[0] <= begin < end <= t[-1]:
        raise measure.MeasureError(f"power window {begin:.4g} to {end:.4g} s lies outside the run")
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("fewer than two samples in the power window")
    span = t[inside]
    return float(-np.trapezoid(current[inside], span) / (span[-1] - span[0]) * vdd)


def window_mean(t, values, begin, end, name):
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (t >= begin) & (t <= end)
    if t.shape != values.shape or np.count_nonzero(inside) < 2 or not np.all(np.isfinite(values[inside])):
        raise measure.MeasureError(f"{name}: missing or garbled over the measured cycles")
    return float(np.mean(values[inside]))


def check_vectors(data, names):
    missing = [name for name in ["time", *names] if name not in data]
    if missing:
        raise measure.MeasureError(f"no vector {', '.join(missing)}")


def analyse(data, vdd, period, begin, cycles=CYCLES):
    """Figures of the clock input from the cycles whose input crossing comes at or after begin (ps, %, mW, V)."""
    check_vectors(data, SAVED)
    t = data["time"]
    half = vdd / 2

    def cross(net, edge):
        return measure.crossings(t, data[f"v({net})"], half, edge)

    def diff(tap, edge="rise"):
        return measure.diff_crossings(t, data[f"v({tap}p)"], data[f"v({tap}n)"], edge)

    inputs = first_edges(measure.diff_crossings(t, data["v(ckp)"], data["v(ckn)"], "rise"), begin, cycles, "ck_p/ck_n")
    cross_ref = following(inputs, diff("ref"), period, "refp/refn crossing")
    tap0 = following(cross_ref, diff("t0"), period, "tap 0")
    tap1 = following(tap0, diff("t1"), period, "tap 1")
    refc = following(inputs, cross("refc", "rise"), period, "refc rise")
    refc_fall = following(refc, cross("refc", "fall"), period, "refc fall")
    p_rise = following(inputs, cross("refp", "rise"), period, "refp rise")
    n_fall = following(inputs, cross("refn", "fall"), period, "refn fall")
    p_fall = following(p_rise, cross("refp", "fall"), period, "refp fall")
    n_rise = following(n_fall, cross("refn", "rise"), period, "refn rise")

    end = inputs[0] + cycles * period
    return {
        "delay_ps": float(np.mean(cross_ref - inputs)) * 1e12,
        "pn_skew_ps": pn_skew(p_rise, n_fall, p_fall, n_rise) * 1e12,
        "refc_skew_ps": float(np.mean(refc - cross_ref)) * 1e12,
        "refc_skew_se_ps": float(np.mean(refc - p_rise)) * 1e12,
        "duty_pct": float(np.mean(p_fall - p_rise)) / period * 100,
        "refc_duty_pct": float(np.mean(refc_fall - refc)) / period * 100,
        "stage0_ps": float(np.mean(tap0 - cross_ref)) * 1e12,
        "stage1_ps": float(np.mean(tap1 - tap0)) * 1e12,
        "refc_advance_ps": float(np.mean(tap0 - refc)) * 1e12,
        "power_mw": supply_power(t, data["i(vclk)"], vdd, inputs[0], end) * 1e3,
        "vreg_v": window_mean(t, data["v(vreg)"], inputs[0], end, "vreg"),
    }


def main():
    corner = ngspice.corner()
    start = regulator.operating_point(corner, COARSE, LINE_CURRENT, Path(corner.folder) / "op")
    for label, frequency in FREQUENCIES:
        period = 1 / frequency
        folder = Path(corner.folder) / label
        ngspice.run_deck(deck(corner, period, start), "clkin", folder)
        data = ngspice.read_wrdata(folder / "clkin.txt", SAVED)
        begin, _ = schedule(period)
        for name, value in analyse(data, corner.vdd, period, begin).items():
            stem, unit = name.rsplit("_", 1)
            ngspice.print_figure(f"{stem}_{label}_{unit}", value)
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    ngspice.run_bench(main, "clkin", (ngspice.SimulationError, measure.MeasureError))
