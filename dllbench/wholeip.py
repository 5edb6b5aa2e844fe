"""The whole IP on transistors, started in lock with fixed codes, for a few reference cycles."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, ngspice, regulator

ROOT = Path(__file__).resolve().parent.parent
# dll_spine's lanes do not reach back to the taps, so the runs hang every trunk buffer but only
# phase 1's lanes, on sources of their own, and count the lanes' power eight times
# (doc/notes/loop-whole-ip-spine.md). SPINE_FULL puts dll_spine and every lane load back.
SPINE_FULL = "spice/dll_spine.sp"
SPINE_STAND_IN = "benches/loads/spine_phase1.sp"
PHASES = 8
LANES = [f"l{lane}p{phase}{side}" for lane in range(4) for phase in range(1, 9) for side in "pn"]
LANES_KEPT = [net for net in LANES if net[3] == "1"]
LANE_SUPPLY = "i(v.xana.xspine.vlanes)"
LOAD_SUPPLY = "i(vloads)"
SAVED = ["v(xana.t0p)", "v(xana.t0n)", "v(xana.refc)", "v(xana.t8p)", "v(xana.t8n)", "v(early)", "v(lclk)",
         "v(xana.vreg)", "i(vdd)"]


def assemblies(full_spine=False):
    return ["spice/dll_line.sp", SPINE_FULL if full_spine else SPINE_STAND_IN, "spice/dll_analog.sp"]


def saved_vectors(full_spine=False):
    """What a whole-IP deck writes: with the stand-in, the lanes' and lane loads' sources too."""
    return SAVED if full_spine else SAVED + [LANE_SUPPLY, LOAD_SUPPLY]


def clock_inputs(vdd, period, start=0.2e-9, edge=15e-12):
    """ck_p and ck_n from pulse sources through kit inverters, so the input buffer sees real edges."""
    high = period / 2 - edge
    return [f"vckp ckp_src 0 pulse(0 {vdd:.6g} {start:.6g} {edge:.3g} {edge:.3g} {high:.6g} {period:.9g})",
            f"vckn ckn_src 0 pulse({vdd:.6g} 0 {start:.6g} {edge:.3g} {edge:.3g} {high:.6g} {period:.9g})",
            "xckp1 0 vdd ckp_src ckp_mid INVx2_ASAP7_75t_L", "xckp2 0 vdd ckp_mid ckp INVx4_ASAP7_75t_L",
            "xckn1 0 vdd ckn_src ckn_mid INVx2_ASAP7_75t_L", "xckn2 0 vdd ckn_mid ckn INVx4_ASAP7_75t_L"]


def code_sources(prefix, bits, codes, times, vdd, edge=10e-12):
    """Register outputs stepping through the codes, one source a bit."""
    lines = []
    for j in range(bits):
        levels = [vdd * (code >> j & 1) for code in codes]
        points = [f"0 {levels[0]:.6g}"]
        for before, after, time in zip(levels, levels[1:], times[1:]):
            points += [f"{time:.6g} {before:.6g}", f"{time + edge:.6g} {after:.6g}"]
        lines.append(f"v{prefix}{j} {prefix}{j} 0 pwl({' '.join(points)})")
    return lines


def schedule(count, first=4.2e-9, each=2.5e-9):
    """Start time of each code segment and the end of the run."""
    starts = [0.0] + [first + each * k for k in range(count - 1)]
    return starts, first + each * (count - 1)


def deck(vdd, frequency, coarse, fines, presets, step=1e-12, saved=None, full_spine=False):
    period = 1 / frequency
    saved = saved_vectors(full_spine) if saved is None else saved
    starts, stop = schedule(len(fines))
    text = ["* whole IP, started in lock, stepping the fine code", *ngspice.header_lines(),
            *(f".include '{ROOT / name}'" for name in assemblies(full_spine)),
            "vdd vdd 0 {vdd}", "vref vref 0 0.6", "iref iref 0 20u", *clock_inputs(vdd, period)]

    # codes and enables, as register outputs
    text += code_sources("c", 5, [coarse] * len(fines), starts, vdd)
    text += code_sources("f", 6, fines, starts, vdd)
    text += ["ven_ldo ldo_en 0 {vdd}", "ven_dac dac_en 0 {vdd}"]
    text.append("xana ckp ckn vref iref c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 ldo_en dac_en early q2 q3 q5 act lclk")
    text.append("+ " + " ".join(LANES) + " vdd 0 dll_analog")

    # lane loads: one kit inverter input and 2 fF on each phase net that has its lane buffer; with
    # the stand-in, phase 1's load inverters have a supply source of their own
    supply = "vdd" if full_spine else "vddloads"
    if not full_spine:
        text.append("vloads vddloads 0 {vdd}")
    for net in LANES if full_spine else LANES_KEPT:
        text += [f"xlane_{net} 0 {supply} {net} lane_{net} INVx2_ASAP7_75t_L", f"Clane_{net} {net} 0 {{2f*cfac}}"]
    for net in ("early", "q2", "q3", "q5", "act", "lclk"):
        text.append(f"Cload_{net} {net} 0 {{1f*cfac}}")

    # The kit flip-flops and the switched capacitors leave the operating point singular, so the run
    # starts from the regulator's loaded operating point, with the taps at rest.
    text.append(".ic " + " ".join(f"v({node})={value:.5g}" for node, value in presets.items()))
    text += [".options method=trap abstol=1e-9", f".save {' '.join(saved)}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             f"tran {step / 2:.3g} {stop:.6g} 0 {step:.3g} uic", f"wrdata ip.txt {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(text), starts, stop


@dataclass
class Run:
    coarse: int
    fine: int
    phase_error_ps: float
    early_share: float
    cycles: int
    vreg_v: float = float("nan")
    line_a: float = float("nan")


@dataclass
class Whole:
    runs: dict
    divide: float | None  # None where the run holds no whole logic clock period after start-up
    power_mw: float
    vreg: float


SKIP = 0.4e-9
FIRST_SKIP = 2.0e-9


def analyse(data, vdd, period, coarse, fines, starts, stop, currents=()):
    """Per code segment: the mean tap-8 error and the detector's decisions, skipping the code change."""
    t = data["time"]
    tap0 = measure.diff_crossings(t, data["v(xana.t0p)"], data["v(xana.t0n)"], "rise")
    tap8 = measure.diff_crossings(t, data["v(xana.t8p)"], data["v(xana.t8n)"], "rise")
    errors = np.asarray(measure.phase_errors(tap0, tap8, period))
    arrivals = tap8[-len(errors):]
    refc = measure.crossings(t, data["v(xana.refc)"], vdd / 2, "rise")
    decision = np.interp(refc + period / 2, t, data["v(early)"]) > vdd / 2

    # The first code waits out the regulator's start from its operating point with the line at rest.
    runs = {}
    bounds = list(starts[1:]) + [stop]
    flow = -sum(data[name] for name in currents) if currents else np.full_like(t, np.nan)
    for fine, begin, end in zip(fines, starts, bounds):
        begin = begin + (SKIP if begin > 0 else FIRST_SKIP)
        kept = errors[(arrivals >= begin) & (arrivals <= end)]
        sampled = decision[(refc >= begin) & (refc + period / 2 <= end)]
        if kept.size < 5 or sampled.size < 5:
            raise measure.MeasureError(f"fine {fine}: only {kept.size} tap-8 edges and {sampled.size} decisions")
        inside = (t >= begin) & (t <= end)
        runs[fine] = Run(coarse, fine, float(np.mean(kept)) * 1e12, float(np.mean(sampled)), int(kept.size),
                         float(np.mean(data["v(xana.vreg)"][inside])), float(np.mean(flow[inside])))

    # reference edges between logic clock edges, after start-up; a run of one code (4.2 ns) may hold
    # no whole logic clock period, and its caller must not read a ratio from it (divide_ratio)
    lclk = measure.crossings(t, data["v(lclk)"], vdd / 2, "rise")
    lclk = lclk[lclk >= FIRST_SKIP]
    counts = [np.count_nonzero((refc > a) & (refc <= b)) for a, b in zip(lclk[:-1], lclk[1:])]
    divide = float(np.mean(counts)) if counts else None

    # power over the first segment's measured part, in lock
    inside = (t >= FIRST_SKIP) & (t <= bounds[0])
    current = -np.trapezoid(supply_current(data)[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return Whole(runs, divide, current * vdd * 1e3, float(np.mean(data["v(xana.vreg)"][inside])))


def divide_ratio(whole):
    """Reference edges a logic clock period; a run with no whole period gives none, which fails."""
    if whole.divide is None:
        raise measure.MeasureError("no whole logic clock period after start-up")
    return whole.divide


def supply_current(data):
    """The whole IP's supply current as ngspice gives a source's (negative when it delivers). With
    the stand-in spine, phase 1's lanes (a current into their source) and lane loads count eight
    times: once inside i(vdd) and i(vloads), seven more for phases 2 to 8."""
    if (LANE_SUPPLY in data) != (LOAD_SUPPLY in data):
        raise measure.MeasureError(f"{LANE_SUPPLY} and {LOAD_SUPPLY} come together")
    if LANE_SUPPLY not in data:
        return data["i(vdd)"]
    return data["i(vdd)"] - (PHASES - 1) * data[LANE_SUPPLY] + PHASES * data[LOAD_SUPPLY]


def presets(start):
    """Start values: the regulator's and the DAC's loaded operating point, taps at rest."""
    top = ("iref", "vdd")
    values = {net: start[net] for net in top}
    values |= {f"xana.{node}": value for node, value in start.items() if node not in top}
    for k in range(0, 9):
        values[f"xana.t{k}p"], values[f"xana.t{k}n"] = 0.0, start["vreg"]
    return values


def run(corner, frequency, coarse, fines, start, folder, name="ip"):
    target = Path(folder) / name
    target.mkdir(parents=True, exist_ok=True)
    currents = regulator.line_current_vectors(ngspice.netlist_text(), "xana.xldo")
    saved = saved_vectors() + currents
    text, starts, stop = deck(corner.vdd, frequency, coarse, fines, start, saved=saved)
    ngspice.run_deck(text, "ip", target)
    data = ngspice.read_wrdata(target / "ip.txt", saved)
    return analyse(data, corner.vdd, 1 / frequency, coarse, fines, starts, stop, currents)
