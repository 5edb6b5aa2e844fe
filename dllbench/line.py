"""Delay of the eight-stage line at given coarse and fine codes, on transistors."""

import os
from pathlib import Path

import numpy as np

from dllbench import measure, ngspice, regulator
from dllbench.ngspice import SimulationError

SPICE = Path(__file__).resolve().parents[1] / "spice"
TAP_PINS = SPICE.parent / "benches" / "loads" / "tap_pins.sp"
LEAF_CELLS = ["dll_stage", "dll_fine", "dll_dac", "dll_clkin", "dll_spinebuf", "dll_refbuf", "dll_tapbuf", "dll_bbpd", "dll_fld", "dll_act",
              "dll_tapload", "INVxp33_ASAP7_75t_L", "INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "NOR2xp67_ASAP7_75t_L",
              "DFFHQNx1_ASAP7_75t_L"]
TAPS = 8
FINE_BITS = 6
COARSE_BITS = 5
TAIL_FINS = 64

# schedule of one run, seconds
START = 200e-12
FIRST_SETTLE = 300e-12
FIRST_SETTLE_REGULATED = 1.8e-9
EDGE = 10e-12
SWITCH_SETTLE = 80e-12
LONGEST = 650e-12
SPREAD_LIMIT_PS = 5.0


# First guesses of the band ends (fine 0, fine 63) in ps. They only set the clock of the first pass:
# every end is measured, and one that lands more than RERUN_PCT from its clock is run again at its
# own delay. Codes between those listed are interpolated, and a corner not listed takes tt's. tt and
# ss are the line bench's ends in the clean-clone CI of f461bcc. ff keeps those of the CI run of
# 89eda6c, 1.3% longer for the taps' wire, because f461bcc's ff ends clock band 0's fine-63 end while
# its falling edges still settle from the 63-code step (doc/notes/line-ff-band0-clocks.md).
GUESSES = {
    "tt": {0: (339.1, 398.4), 1: (309.6, 362.9), 2: (285.9, 335.4), 3: (266.3, 310.8), 4: (249.4, 291.0),
           5: (234.7, 273.1), 6: (222.3, 258.4), 7: (212.2, 246.0), 8: (203.1, 235.2), 9: (195.2, 225.9),
           10: (188.4, 217.8), 11: (182.4, 210.8), 12: (177.4, 204.6), 31: (137.8, 157.9)},
    "ss": {0: (364.0, 414.2), 1: (327.1, 372.6), 2: (299.4, 340.7), 3: (277.4, 315.3), 4: (259.2, 294.4),
           5: (244.5, 277.2), 6: (231.9, 263.1), 7: (221.6, 251.4), 8: (212.8, 240.9), 9: (205.4, 232.5),
           10: (199.1, 225.1), 11: (193.7, 219.1), 12: (188.8, 213.7), 13: (184.8, 208.9), 14: (181.2, 204.9),
           31: (155.9, 177.0)},
    "ff": {0: (293.1, 365.8), 1: (276.2, 339.1), 2: (255.5, 312.9), 3: (245.2, 293.5), 4: (230.0, 276.6),
           5: (218.3, 262.1), 6: (207.9, 250.0), 7: (196.2, 238.6), 8: (189.6, 229.3), 9: (182.2, 219.5),
           10: (176.7, 212.4), 11: (170.3, 204.5), 31: (121.7, 144.8)},
}


def first_guesses(name):
    known = GUESSES.get(name, GUESSES["tt"])
    codes = sorted(known)
    return {coarse: tuple(float(np.interp(coarse, codes, [known[code][end] for code in codes])) for end in (0, 1))
            for coarse in range(32)}


def _bits(code, count):
    if not 0 <= int(code) < 2 ** count or int(code) != code:
        raise SimulationError(f"code {code!r} is not a {count}-bit code")
    return [(int(code) >> bit) & 1 for bit in range(count)]


def hold_time(period, longest=LONGEST):
    """Time a setting is held: the code switch, one pass through the line and room for three launches."""
    return SWITCH_SETTLE + max(longest, 1.15 * period) + 1.6 * period


def schedule(periods, longest=LONGEST, first_settle=FIRST_SETTLE):
    """Start of each setting and the end of the run; the first setting also waits out the preset.
    longest is one time for every setting or one for each."""
    try:
        longests = [float(time) for time in longest]
    except TypeError:
        longests = [float(longest)] * len(periods)
    if len(longests) != len(periods):
        raise SimulationError(f"{len(longests)} longest delays for {len(periods)} settings")
    times = [0.0]
    for period, time in zip(periods[:-1], longests):
        times.append(times[-1] + (START + first_settle if len(times) == 1 else 0.0) + hold_time(period, time))
    stop = times[-1] + (START + first_settle if len(periods) == 1 else 0.0) + hold_time(periods[-1], longests[-1])
    return times, stop


def clock_edges(times, stop, periods):
    """Edge times of the clock source, toggling every half period of the setting it falls in."""
    edges = []
    edge = START
    bounds = list(times[1:]) + [stop]
    for end, period in zip(bounds, periods):
        while edge < end:
            edges.append(edge)
            edge += 0.5 * period
    return edges


def _pwl(levels, times, vdd):
    points = [f"0 {levels[0] * vdd}"]
    for level, before, after in zip(levels[1:], levels, times[1:]):
        if level != before:
            points.append(f"{after:.4e} {before * vdd}")
            points.append(f"{after + EDGE:.4e} {level * vdd}")
    return " ".join(points)


def _vbn_deck(codes):
    lines = ["* DAC bias for the line runs", *ngspice.header_lines(),
             "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "ii iref 0 20u"]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(COARSE_BITS)]
    lines += ["xdac iref c0 c1 c2 c3 c4 en vbn vdd 0 dll_dac",
              f"Ntail tail vbn 0 0 nmos_lvt l=20n nfin={TAIL_FINS}", "vtail tail 0 0.3",
              ".control", "set noaskquit"]
    for code in codes:
        for bit, level in enumerate(_bits(code, COARSE_BITS)):
            lines.append(f"alter vc{bit} dc = {level * float(_vdd())}")
        lines += ["op", f"echo \"vbn_{code} = $&v(vbn)\"", f"echo \"vddf_{code} = $&v(xdac.vddf)\"", f"echo \"vddt_{code} = $&v(xdac.vddt)\"",
                  f"echo \"iref_{code} = $&v(iref)\"", f"echo \"tail_{code} = $&i(vtail)\""]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def dac_bias(codes, folder):
    """vbn, the filtered DAC supply, the iref pin and one stage's tail current (at 0.3 V drain) for each coarse code."""
    codes = sorted(set(int(code) for code in codes))
    log = ngspice.run_deck(_vbn_deck(codes), "dac_bias", folder)
    values = ngspice.read_measures(log, [f"vbn_{code}" for code in codes])
    return {code: {"vbn": values[f"vbn_{code}"], "vddf": values[f"vddf_{code}"], "vddt": values[f"vddt_{code}"],
                   "iref": values[f"iref_{code}"], "tail_a": -values[f"tail_{code}"]} for code in codes}


def _vdd():
    text = os.environ.get("SIGNOFF_VDD", "")
    if not text:
        raise SimulationError("SIGNOFF_VDD not set")
    return text


def line_deck(coarse, fines, periods, bias, with_ldo=False, longest=LONGEST, vreg_v=0.6, start=None, coarses=None):
    """Deck of the line stepped through fines, one setting each. coarses, one code a setting,
    steps the coarse code too; coarse and bias are then those of the first setting."""
    vdd = float(_vdd())
    if coarses is not None and (len(coarses) != len(fines) or int(coarses[0]) != int(coarse)):
        raise SimulationError(f"coarse codes {coarses} do not start at {coarse} with one a setting")

    # The regulator starts from its operating point with the line at rest, and the line's first
    # wavefront kicks vreg by about 20 mV for 1.5 ns, so the first setting waits that out.
    times, stop = schedule(periods, longest, FIRST_SETTLE_REGULATED if with_ldo else FIRST_SETTLE)
    edges = clock_edges(times, stop, periods)
    low = " ".join(f"{edge:.5e} {vdd if index % 2 else 0} {edge + EDGE:.5e} {0 if index % 2 else vdd}"
                   for index, edge in enumerate(edges))
    high = " ".join(f"{edge:.5e} {0 if index % 2 else vdd} {edge + EDGE:.5e} {vdd if index % 2 else 0}"
                    for index, edge in enumerate(edges))

    lines = [f"* line at coarse {coarse}, fine {' '.join(str(fine) for fine in fines)}", *ngspice.header_lines(),
             f".include '{SPICE / 'dll_line.sp'}'",
             "vdd vdd 0 {vdd}", "vss vss 0 0"]

    # clock source through kit inverters
    lines += [f"vsrc_p src_p 0 pwl(0 {vdd} {high})",
              f"vsrc_n src_n 0 pwl(0 0 {low})",
              "xdrv_p vss vdd src_p ckp INVx2_ASAP7_75t_L", "xdrv_n vss vdd src_n ckn INVx2_ASAP7_75t_L",
              "xclk ckp ckn refp refn refc vdd vss dll_clkin"]

    # bias and supply of the line
    lines += ["ii iref vss 20u", "ven en vss {vdd}"]
    if coarses is None:
        for bit, level in enumerate(_bits(coarse, COARSE_BITS)):
            lines.append(f"vc{bit} c{bit} vss {level * vdd}")
    else:
        steps = [_bits(code, COARSE_BITS) for code in coarses]
        for bit in range(COARSE_BITS):
            lines.append(f"vc{bit} c{bit} vss pwl({_pwl([code[bit] for code in steps], times, vdd)})")
    lines.append("xdac iref c0 c1 c2 c3 c4 en vbn vdd vss dll_dac")
    if with_ldo:
        lines += ["vref vref vss 0.6", "xldo vdd vref vbn refp refn fd0 fd1 fd2 fd3 fd4 fd5 en vreg vss dll_ldo"]
    else:
        lines.append(f"vreg vreg vss {vreg_v:.6g}")

    # fine code, stepped
    codes = [_bits(fine, FINE_BITS) for fine in fines]
    for bit in range(FINE_BITS):
        lines.append(f"vf{bit} f{bit} vss pwl({_pwl([code[bit] for code in codes], times, vdd)})")
    if with_ldo:
        for bit in range(FINE_BITS):
            lines.append(f"xldo_b{bit} vss vdd f{bit} fb{bit} INVx1_ASAP7_75t_L")
            lines.append(f"xldo_d{bit} vss vdd fb{bit} fd{bit} INVx2_ASAP7_75t_L")

    taps = " ".join(f"t{k}p t{k}n" for k in range(0, TAPS + 1))
    lines.append(f"xline refp refn {taps} vbn vreg f0 f1 f2 f3 f4 f5 vdd vss dll_line")

    # Every tap carries one spine buffer, two tap buffer inputs and its wire, as in dll_analog (tap
    # 0's spine input and wire are inside dll_line). The spine's trunk buffer stands in for
    # dll_spine: its trunk and lanes do not reach back to the tap (doc/notes/line-deck-tap-wire.md),
    # but the tap's wire does. Nothing here reads the detectors or the spine, so both hang as the
    # stand-ins of benches/loads/tap_pins.sp: every device that a tap drives, and the gates behind
    # them as capacitors (doc/notes/tap-pins.md).
    lines += [f"xspine{k} t{k}p t{k}n sp{k}p sp{k}n vdd vss dll_spinebuf_pins" for k in range(1, TAPS + 1)]
    lines += [f"Cw_t{k}{side} t{k}{side} vss {{cwire}}" for k in range(1, TAPS + 1) for side in "pn"]
    lines += [f".include '{TAP_PINS}'",
              "xdetect " + " ".join(f"t{k}p t{k}n" for k in range(TAPS + 1)) + " early q2 q3 q5 act vdd vss dll_detect_pins"]

    # The kit flip-flops leave the operating point singular at ff, so the run starts from
    # a preset state instead: line at rest with tap 0 low, bias from the DAC's own op.
    # With the regulator in, the run starts from its loaded operating point for this code.
    if with_ldo and start is None:
        raise SimulationError("a run with the regulator needs its operating point")
    preset = [f"v(vbn)={bias['vbn']:.5f}", f"v(xdac.vddf)={bias['vddf']:.5f}", f"v(xdac.vddt)={bias['vddt']:.5f}", f"v(iref)={bias['iref']:.5f}"]
    if with_ldo:
        preset = [f"v({node})={value:.5f}" for node, value in start.items()]
    preset += [f"v(t{k}p)=0 v(t{k}n)={0.6 if with_ldo else vreg_v:.5g}" for k in range(0, TAPS + 1)]
    lines.append(".ic " + " ".join(preset))

    current = " ".join(regulator.line_current_vectors(ngspice.netlist_text())) if with_ldo else "i(vreg)"
    taps = " ".join(f"v(t{k}p) v(t{k}n)" for k in range(0, TAPS + 1))
    saved = f"v(refp) v(refn) {taps} v(vreg) v(vbn) {current}"
    lines += [".options abstol=1e-9 method=trap", f".save {saved}",
              f".tran 0.5p {stop:.4e} 0 1p uic",
              ".control", "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata line.dat {saved}",
              ".endc", ".end"]
    return "\n".join(lines), times, stop


def _delays(data, times, stop, spread_limit_ps=SPREAD_LIMIT_PS, spreads=None, first_settle=FIRST_SETTLE, edges=None):
    """Mean delay of the rising and falling edges of tap 8 against tap 0 in each setting, ps. With
    edges, a list, each setting's mean of each edge alone is appended to it as {"rise", "fall"}."""
    t = data["time"]
    # Edges of tap 0 before the clock starts are the clock input settling from the preset, and never reach the line.
    ref = {edge: measure.diff_crossings(t, data["v(t0p)"], data["v(t0n)"], edge) for edge in ("rise", "fall")}
    ref = {edge: times_[times_ >= START] for edge, times_ in ref.items()}
    last = {edge: measure.diff_crossings(t, data[f"v(t{TAPS}p)"], data[f"v(t{TAPS}n)"], edge) for edge in ("rise", "fall")}

    # The line starts at rest, so the n-th edge at tap 8 is the n-th edge at tap 0.
    first_ref = min(ref["rise"].min(initial=np.inf), ref["fall"].min(initial=np.inf))
    settings = []
    bounds = list(times[1:]) + [stop]
    for start, end in zip(times, bounds):
        found = {}
        for edge in ("rise", "fall"):
            count = min(ref[edge].size, last[edge].size)
            if count < 1:
                raise SimulationError(f"no {edge} edges reached tap {TAPS}")
            if np.any(last[edge][:1] < first_ref):
                raise SimulationError(f"tap {TAPS} moved before the first clock edge")
            delays = measure.edge_delays(ref[edge][:count], last[edge][:count], first=(0, 0))
            launched = ref[edge][:count]
            arrived = last[edge][:count]
            threshold = START + first_settle if start == times[0] else start + SWITCH_SETTLE
            keep = (launched >= threshold) & (arrived <= end)
            keep[:1] = False
            found[edge] = delays[keep]

        # Rising and falling edges may differ by a steady amount (duty cycle), so each polarity is
        # checked for settling on its own and the delay is the mean of the two.
        if min(found["rise"].size, found["fall"].size) < 1 or found["rise"].size + found["fall"].size < 3:
            raise SimulationError(f"too few edges for the setting from {start * 1e9:.2f} ns")
        spread = max(float(np.ptp(values)) for values in found.values())
        if spreads is not None:
            spreads.append(spread * 1e12)
        if spread_limit_ps is not None and spread > spread_limit_ps * 1e-12:
            raise SimulationError(f"edge delays spread {spread * 1e12:.2f} ps in one setting, so the line had not settled")
        settings.append(0.5 * float(np.mean(found["rise"]) + np.mean(found["fall"])) * 1e12)
        if edges is not None:
            edges.append({edge: float(np.mean(found[edge])) * 1e12 for edge in ("rise", "fall")})
    return settings


def stage_delays(data, since, until=None):
    """Delay of each stage from stage 0 (tap 0 after refp/refn) to stage 8 (tap 8 after tap 7), mean of the rising and
    falling edges launched at tap 0 after since (and before until, where tap 8 must also have
    crossed), in ps. The line starts at rest, so the n-th edge at one tap is the n-th edge at the next."""
    t = data["time"]
    found = []
    for edge in ("rise", "fall"):
        taps = [measure.diff_crossings(t, data["v(refp)"], data["v(refn)"], edge)]
        taps[0] = taps[0][taps[0] >= START]
        taps += [measure.diff_crossings(t, data[f"v(t{k}p)"], data[f"v(t{k}n)"], edge) for k in range(0, TAPS + 1)]
        count = min(times.size for times in taps)
        launched = taps[0][:count] >= since
        if until is not None:
            launched &= taps[-1][:count] <= until
        if count < 1 or not launched.any():
            raise SimulationError(f"no {edge} edge launched after {since * 1e9:.2f} ns reached tap {TAPS}")
        found.append([float(np.mean(measure.edge_delays(before[:count], after[:count], first=(0, 0))[launched]))
                      for before, after in zip(taps, taps[1:])])
    return [0.5 * (rise + fall) * 1e12 for rise, fall in zip(*found)]


def _check_cells(environ=None):
    text = ngspice.netlist_text(environ)
    missing = [cell for cell in LEAF_CELLS if f".subckt {cell.lower()} " not in text]
    if missing:
        raise SimulationError(f"the bench's cell list lacks {', '.join(missing)}")


def ldo_listed(environ=None):
    """True when the bench lists dll_ldo as a cell, so vreg comes from the regulator and not from a source."""
    return ".subckt dll_ldo " in ngspice.netlist_text(environ)


def line_delays(codes, frequency_hz, folder, with_ldo=None, spread_limit_ps=SPREAD_LIMIT_PS, longest_ps=None,
                vreg_v=0.6, start=None):
    """Line delay (tap 8 minus tap 0, ps) at each (coarse, fine) pair, with vreg and the supply current per coarse run.

    frequency_hz is one clock for every pair or one for each pair. spread_limit_ps None turns off
    the check that the edges of one setting agree, for a first pass at a guessed clock. The delay depends a little on
    the clock, because the detector flip-flops load the taps by their clock phase, so a band end
    is best measured with the clock period near the delay, as in lock.

    One transient per coarse code, the fine codes stepped inside it in the order given. Each setting
    is held for longest_ps (default 650 ps) more than the code switch and two launches need, and a
    setting whose edges arrive later than that fails for want of edges. With the regulator in,
    start maps each coarse code to the regulator's operating point (regulator.operating_point);
    without it, vreg comes from a source at vreg_v."""
    folder = Path(folder)
    if with_ldo is None:
        with_ldo = ldo_listed()
    if not codes:
        raise SimulationError("no codes")
    try:
        frequencies = [float(frequency) for frequency in frequency_hz]
    except TypeError:
        frequencies = [float(frequency_hz)] * len(codes)
    if len(frequencies) != len(codes):
        raise SimulationError(f"{len(frequencies)} clock frequencies for {len(codes)} codes")
    for frequency in frequencies:
        if not 1e9 <= frequency <= 10e9:
            raise SimulationError(f"clock of {frequency} Hz is outside 1 to 10 GHz")

    _check_cells()
    runs = {}
    periods = {}
    for (coarse, fine), frequency in zip(codes, frequencies):
        _bits(fine, FINE_BITS)
        runs.setdefault(int(coarse), []).append(int(fine))
        periods.setdefault(int(coarse), []).append(1.0 / frequency)
    bias = dac_bias(runs, folder)

    delays = {}
    spreads = {}
    supply = {}
    for coarse, fines in runs.items():
        longest = LONGEST if longest_ps is None else float(longest_ps) * 1e-12
        text, times, stop = line_deck(coarse, fines, periods[coarse], bias[coarse], with_ldo, longest, vreg_v,
                                      start.get(coarse) if start else None)
        name = f"line_c{coarse}"
        log = ngspice.run_deck(text, name, folder)
        currents = regulator.line_current_vectors(ngspice.netlist_text()) if with_ldo else ["i(vreg)"]
        taps = [f"v(t{k}{side})" for k in range(0, TAPS + 1) for side in "pn"]
        data = ngspice.read_wrdata(folder / "line.dat", ["v(refp)", "v(refn)", *taps, "v(vreg)", *currents])
        (folder / "line.dat").rename(folder / f"{name}.dat")
        found = []
        settle = FIRST_SETTLE_REGULATED if with_ldo else FIRST_SETTLE
        for fine, delay in zip(fines, _delays(data, times, stop, spread_limit_ps, found, settle)):
            delays[(coarse, fine)] = delay
        for fine, spread in zip(fines, found):
            spreads[(coarse, fine)] = spread
        # The line's current is what the source or the main pass devices put into vreg, late in the run.
        # Both read negative, a current out of the device.
        late = data["time"] >= times[-1] + SWITCH_SETTLE
        early = data["time"] <= START
        flow = -sum(data[name] for name in currents)
        supply[coarse] = {"vreg_v": float(np.mean(data["v(vreg)"][late])), "vreg_start_v": float(np.mean(data["v(vreg)"][early])),
                          "supply_a": float(np.mean(flow[late])), "supply": "regulator" if with_ldo else "source",
                          "stage_delays_ps": stage_delays(data, times[-1] + SWITCH_SETTLE), "log": str(log)}
    return {"delays_ps": [delays[(int(coarse), int(fine))] for coarse, fine in codes],
            "spreads_ps": [spreads[(int(coarse), int(fine))] for coarse, fine in codes],
            "runs": supply, "bias": bias}


def lock_bands(evaluate, lo_ps, hi_ps, count=32):
    """Both ends of band 0, band count - 1 and every band that meets [lo_ps, hi_ps].

    evaluate(coarse) gives (delay at fine 0, delay at fine 63). The delay falls as the coarse
    code rises, so the first and last meeting bands are found by bisection."""
    table = {}

    def ends(coarse):
        if coarse not in table:
            short, long = evaluate(coarse)
            if not long > short:
                raise SimulationError(f"band {coarse}: fine 63 ({long:.2f} ps) is not longer than fine 0 ({short:.2f} ps)")
            table[coarse] = (short, long)
        return table[coarse]

    top = count - 1
    ends(0)
    if ends(top)[0] > hi_ps:
        raise SimulationError(f"the shortest band starts at {ends(top)[0]:.1f} ps, above {hi_ps:.1f} ps")
    if ends(0)[1] < lo_ps:
        raise SimulationError(f"the longest band ends at {ends(0)[1]:.1f} ps, below {lo_ps:.1f} ps")

    # first band whose fine-0 end reaches below hi_ps
    if ends(0)[0] <= hi_ps:
        first = 0
    else:
        above, below = 0, top
        while below - above > 1:
            middle = (above + below) // 2
            above, below = (middle, below) if ends(middle)[0] > hi_ps else (above, middle)
        first = below

    # last band whose fine-63 end reaches above lo_ps
    if ends(top)[1] >= lo_ps:
        last = top
    else:
        reaching, short_of = 0, top
        while short_of - reaching > 1:
            middle = (reaching + short_of) // 2
            reaching, short_of = (middle, short_of) if ends(middle)[1] >= lo_ps else (reaching, middle)
        last = reaching

    for coarse in range(first, last + 1):
        ends(coarse)
    return table, list(range(first, last + 1))


# bit weights of one band

WEIGHT_LEAD = 1
CARRIES = tuple(1 << bit for bit in range(FINE_BITS))
HELD_TWICE_FROM = 8


def weight_codes(lead=WEIGHT_LEAD, carries=CARRIES, bits=FINE_BITS, twice_from=HELD_TWICE_FROM, settle_from=1):
    """Fine codes of the weights run: lead settings of fine 0 while vreg settles, then for each
    carry the code below it twice, the carry and the code below it again. From twice_from up the
    carry and the code after it are held twice. Carries below settle_from hold the code below
    them once before the carry, without the setting that absorbs the jump to it."""
    codes = [0] * lead

    # A jump of many codes moves the line's delay for part of the next setting, so the first
    # setting of the code below each carry only absorbs the jump. At tt the first edge after the
    # 31 to 32 carry, where all six code lines switch, came 2.5 ps late, so carries that switch
    # four lines or more get a whole setting to settle too.
    for top in carries:
        if not 0 < top < 2 ** bits:
            raise SimulationError(f"carry to {top} is outside a {bits}-bit code")
        hold = 2 if top >= twice_from else 1
        codes += [top - 1] * (2 if top >= settle_from else 1) + [top] * hold + [top - 1] * hold
    return codes


def setting_means(data, name, times, stop, first_settle=FIRST_SETTLE_REGULATED):
    """Time average of one vector over the part of each setting whose edges count."""
    t = data["time"]
    means = []
    for start, end in zip(times, list(times[1:]) + [stop]):
        begin = START + first_settle if start == times[0] else start + SWITCH_SETTLE
        inside = (t >= begin) & (t < end)
        if np.count_nonzero(inside) < 2:
            raise SimulationError(f"{name}: no samples in the setting from {start * 1e9:.2f} ns")
        span, values = t[inside], data[name][inside]
        means.append(float(np.sum(np.diff(span) * (values[1:] + values[:-1])) / 2 / (span[-1] - span[0])))
    return means


def fine_weights(coarse, band_ps, folder, start, longest_ps, fine_top=2 ** FINE_BITS - 1):
    """Bit weights (ps) and carries of one band in one regulated run, with the clock of each
    setting interpolated between the band ends band_ps (fine 0, fine_top).

    The regulator drifts for some nanoseconds after its operating point, so fine 0 is held for
    WEIGHT_LEAD settings first. Each carry (0 to 1, 1 to 2, 3 to 4 and so on up to 31 to 32) is
    its last setting less the mean of the last settings of the code below on either side, and
    the weights follow from the carries. Returns the codes in run order with their delays and
    mean vreg, the carries as {code: step from code - 1} and the weights from bit 0 up."""
    short, long = (float(end) for end in band_ps)
    if not 0 < short < long:
        raise SimulationError(f"band {coarse}: ends {band_ps} are not a short and a longer delay")
    codes = weight_codes()
    frequencies = [1e12 / (short + fine / fine_top * (long - short)) for fine in codes]
    run = line_delays([(coarse, fine) for fine in codes], frequencies, folder, longest_ps=longest_ps,
                      start={coarse: start})

    # line_delays keeps one delay a code, the last setting's, so every setting is measured again
    # from the run's record on the same schedule. The last setting of each code must agree.
    settle = FIRST_SETTLE_REGULATED if ldo_listed() else FIRST_SETTLE
    times, stop = schedule([1.0 / frequency for frequency in frequencies], float(longest_ps) * 1e-12, settle)
    names = ["v(t0p)", "v(t0n)", f"v(t{TAPS}p)", f"v(t{TAPS}n)", "v(vreg)"]
    data = ngspice.read_wrdata(Path(folder) / f"line_c{coarse}.dat", names)
    each = []
    delays = _delays(data, times, stop, SPREAD_LIMIT_PS, None, settle, each)
    last = dict(zip(codes, delays))
    for fine, delay in zip(codes, run["delays_ps"]):
        if abs(delay - last[fine]) > 1e-6:
            raise SimulationError(f"fine {fine}: the record gives {last[fine]:.3f} ps where the run gave {delay:.3f} ps")

    pairs = [(top - 1, top) for top in CARRIES]
    steps = dict(zip(CARRIES, measure.bracketed_steps(codes, delays, pairs)))
    result = {"codes": codes, "delays_ps": delays, "vreg_v": setting_means(data, "v(vreg)", times, stop, settle),
              "weights_ps": measure.weights_from_carries(steps), "carries_ps": steps, "supply": run["runs"][coarse]}

    # each edge of tap 8 against the same edge of tap 0
    for edge in ("rise", "fall"):
        alone = [setting[edge] for setting in each]
        result[f"delays_{edge}_ps"] = alone
        result[f"carries_{edge}_ps"] = dict(zip(CARRIES, measure.bracketed_steps(codes, alone, pairs)))
    return result


# several bands in one regulated run

def chained_run(settings, folder, start, name="chain", stage_settings=()):
    """One regulated transient through settings, each (coarse, fine, frequency_hz, longest_ps), with
    the coarse code stepped as well as the fine one. It starts from start, the regulator's loaded
    operating point at the first setting's coarse code (regulator.operating_point), and waits out
    the first wavefront once. Returns per setting the delay of tap 8 against tap 0 (mean of both
    edges, and each edge alone), the spread of its edges, and the means of vreg and the line's
    current, plus the stage delays of the settings listed in stage_settings and the run's CPU."""
    if not settings:
        raise SimulationError("no settings")
    coarses, fines, periods, longests = [], [], [], []
    for coarse, fine, frequency, longest_ps in settings:
        _bits(coarse, COARSE_BITS)
        _bits(fine, FINE_BITS)
        if not 1e9 <= float(frequency) <= 10e9:
            raise SimulationError(f"clock of {frequency} Hz is outside 1 to 10 GHz")
        if not float(longest_ps) > 0:
            raise SimulationError(f"longest delay {longest_ps!r} ps is not positive")
        coarses.append(int(coarse))
        fines.append(int(fine))
        periods.append(1.0 / float(frequency))
        longests.append(float(longest_ps) * 1e-12)
    if start is None:
        raise SimulationError("a run with the regulator needs its operating point")
    _check_cells()

    folder = Path(folder)
    before = ngspice.cpu_seconds()
    bias = dac_bias([coarses[0]], folder)[coarses[0]]
    text, times, stop = line_deck(coarses[0], fines, periods, bias, True, longests, start=start, coarses=coarses)
    log = ngspice.run_deck(text, name, folder)
    currents = regulator.line_current_vectors(ngspice.netlist_text())
    taps = [f"v(t{k}{side})" for k in range(0, TAPS + 1) for side in "pn"]
    data = ngspice.read_wrdata(folder / "line.dat", ["v(refp)", "v(refn)", *taps, "v(vreg)", "v(vbn)", *currents])
    (folder / "line.dat").rename(folder / f"{name}.dat")

    each, spreads = [], []
    delays = _delays(data, times, stop, None, spreads, FIRST_SETTLE_REGULATED, each)
    data["line_current"] = -sum(data[vector] for vector in currents)
    bounds = list(times[1:]) + [stop]
    stages = {index: stage_delays(data, times[index] + SWITCH_SETTLE, bounds[index]) for index in stage_settings}
    ripples = {index: measure.peak_to_peak(data["time"], data["v(vbn)"], times[index] + SWITCH_SETTLE, bounds[index])
               for index in stage_settings}
    return {"delays_ps": delays, "rise_ps": [setting["rise"] for setting in each],
            "fall_ps": [setting["fall"] for setting in each], "spreads_ps": spreads,
            "vreg_v": setting_means(data, "v(vreg)", times, stop), "supply_a": setting_means(data, "line_current", times, stop),
            "stage_delays_ps": stages, "vbn_ripple_v": ripples, "times": times, "stop": stop, "log": str(log),
            "cpu_s": ngspice.cpu_seconds() - before, "points": int(data["time"].size)}


def lock_plan(ends, lo_ps, hi_ps, count=32):
    """Bands to run and the lock bands, from band ends {coarse: (fine 0, fine 63) in ps}, measured or
    guessed. The lock bands are those that meet [lo_ps, hi_ps], and they must be contiguous. The bands
    to run are every band from 0 to the first after the lock bands, whose ends show where the lock
    range starts and ends, and band count - 1, the shortest. A band that ends lacks is returned as
    missing, for a run before the plan can hold."""
    top = count - 1
    for coarse, pair in ends.items():
        if not 0 <= int(coarse) <= top or len(pair) != 2 or not 0 < pair[0] < pair[1]:
            raise SimulationError(f"band {coarse}: ends {pair} are not a short and a longer delay")
    if not 0 < lo_ps < hi_ps:
        raise SimulationError(f"lock range {lo_ps} to {hi_ps} ps is empty")

    lock = []
    runs = []
    for coarse in range(count):
        if coarse not in ends:
            return sorted(set(runs) | {coarse, top}), lock, [coarse]
        runs.append(coarse)
        short, long = ends[coarse]
        if short <= hi_ps and long >= lo_ps:
            if lock and lock[-1] != coarse - 1:
                raise SimulationError(f"band {coarse} meets the lock range but band {coarse - 1} does not")
            lock.append(coarse)
        elif long < lo_ps:
            break
    if not lock:
        raise SimulationError("no band meets the lock range")
    missing = [] if top in ends else [top]
    return sorted(set(runs) | {top}), lock, missing
