"""The settling run: the controller's RTL in d_cosim closing the loop at one corner."""

import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .behaviour import divider_netlist, line_netlist
from .wholeip import code_sources

ROOT = Path(__file__).resolve().parent.parent
HARNESS = [ROOT / "benches/cosim/loop_harness.sv", ROOT / "rtl/dll_sync.sv", ROOT / "rtl/dll_ctrl.sv"]
COSIM_OUTPUTS = ["c4", "c3", "c2", "c1", "c0", "f5", "f4", "f3", "f2", "f1", "f0",
                 "ldo_en", "dac_en", "locked", "lol", "cal_fail", "s2", "s1", "s0"]
TRACK, LOCKED = 3, 4
TRACE_FILE = "loop_trace.txt"
TRACE_COLUMNS = ["time_ps", "state", "coarse", "fine", "locked", "early", "testing"]

# The behavioural line stands for stages 2 to 9 of the ten stages on vreg (0 to 9), whose current the
# fit measured on the whole IP, or for stages 2 to 7 where stage 8 and stage 9 are transistors ("stage8"
# in Setup.transistors). Stage 0 and the stand-in for stage 1 are always transistors.
LINE_SHARE = 8 / 10
STAGE8_LINE_SHARE = 6 / 10
BEHAVIOURAL_STAGES = 7

WARM_OFFSET = 6

# After LOCKED the run goes on for one dither period, two updates of four lclk cycles, so the hold
# times after LOCKED take in both codes of the dither.
HELD_AFTER_LOCK_CYCLES = 64


@dataclass
class Setup:
    """What the run holds on transistors, and how it starts."""

    frequency: float
    preset_coarse: int
    preset_fine: int
    wait_cycles: int = 4
    band_offset: int = 24
    stop: float = 250e-9
    held_after_lock: float | None = None
    step: float = 1e-12
    transistors: set = field(default_factory=set)
    presets: dict = field(default_factory=dict)


def held_after_lock(setup):
    return setup.held_after_lock if setup.held_after_lock is not None else HELD_AFTER_LOCK_CYCLES / setup.frequency


def build_harness(setup, folder):
    """Compile the RTL with the warm-start codes, in the run folder, so no build is shared."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    target = Path(folder) / "loop_harness.vvp"
    parameters = [f'-Ploop_harness.TRACE_FILE="{TRACE_FILE}"',
                  f"-Ploop_harness.PRESET_COARSE={setup.preset_coarse}",
                  f"-Ploop_harness.PRESET_FINE={setup.preset_fine}",
                  f"-Ploop_harness.WAIT_CYCLES={setup.wait_cycles}",
                  f"-Ploop_harness.BAND_OFFSET={setup.band_offset}"]
    done = subprocess.run(["iverilog", "-g2012", *parameters, "-o", str(target), *map(str, HARNESS)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise ngspice.SimulationError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return target


def _clock_source(name, node, vdd, period, delay, invert=False, edge=15e-12):
    low, high = (vdd, 0) if invert else (0, vdd)
    return f"v{name} {node} 0 pulse({low} {high} {delay:.6g} {edge:.3g} {edge:.3g} {period / 2 - edge:.6g} {period:.6g})"


def _front_end(setup, fit, corner):
    """Everything but the controller: clock input, code drivers, bias and regulator, stage 0, the line
    (stage 8 on transistors where "stage8" is set), detectors and dividers. The codes and enables come
    in on c0..c4, f0..f5, ldo_en and dac_en at full swing."""
    vdd, period = corner.vdd, 1 / setup.frequency
    on = setup.transistors
    text = []

    # forwarded clock and clock input
    if "clkin" in on:
        text += [_clock_source("ckp", "ckp_src", vdd, period, 0.5e-9), _clock_source("ckn", "ckn_src", vdd, period, 0.5e-9, True),
                 "xckp1 0 vdd ckp_src ckp_mid INVx2_ASAP7_75t_L", "xckp2 0 vdd ckp_mid ckp INVx4_ASAP7_75t_L",
                 "xckn1 0 vdd ckn_src ckn_mid INVx2_ASAP7_75t_L", "xckn2 0 vdd ckn_mid ckn INVx4_ASAP7_75t_L",
                 "xclkin ckp ckn refp refn refc vdd 0 dll_clkin"]
    else:
        text += [_clock_source("refp", "refp", vdd, period, 0.5e-9), _clock_source("refn", "refn", vdd, period, 0.5e-9, True),
                 _clock_source("refc", "refc", vdd, period, 0.5e-9)]

    # code drivers: the RTL's register outputs reach the IP through kit inverters
    bits = [f"c{j}" for j in range(5)] + [f"f{j}" for j in range(6)]
    if "drivers" in on:
        for bit in bits:
            text += [f"x{bit}a 0 vdd {bit} {bit}_b INVx1_ASAP7_75t_L", f"x{bit}b 0 vdd {bit}_b {bit}q INVx2_ASAP7_75t_L"]
    else:
        text += [f"e{bit}q {bit}q 0 {bit} 0 1" for bit in bits]

    # DAC and LDO
    if "dac" in on:
        text.append("iref iref 0 20u")
        text.append("xdac iref c0q c1q c2q c3q c4q dac_en vbn vdd 0 dll_dac")
    if "ldo" in on:
        text.append("vref vref 0 0.6")
        text.append("xldo vdd vref vbn refp refn f0q f1q f2q f3q f4q f5q ldo_en vreg 0 dll_ldo")
    else:
        text.append("vvreg vreg 0 0.6")
    if "ldo" not in on and "dac" not in on:
        text.append("vvbn vbn 0 0")

    # Stage 0 on transistors with its fine bank and the line's own code drivers, loaded as in the
    # line: a transistor stage 1 with its bank stands in for the behavioural stage 1's input, and a
    # spine buffer input for tap 0's lane.
    text += ["xs0 refp refn t0p t0n vbn vreg 0 dll_stage", "xf0 t0p t0n s0fd0 s0fd1 s0fd2 s0fd3 s0fd4 s0fd5 0 dll_fine",
             "xs0spine t0p t0n s0spinep s0spinen vdd 0 dll_spinebuf",
             "xs1load t0p t0n s1p s1n vbn vreg 0 dll_stage", "xf1load s1p s1n s0fd0 s0fd1 s0fd2 s0fd3 s0fd4 s0fd5 0 dll_fine",
             "xs1loadp s1p vdd 0 dll_tapload", "xs1loadn s1n vdd 0 dll_tapload",
             "Cw_t0p t0p 0 {cwire}", "Cw_t0n t0n 0 {cwire}"]
    for j in range(6):
        text += [f"xs0fb{j} 0 vdd f{j} s0fb{j} INVx1_ASAP7_75t_L", f"xs0fd{j} 0 vdd s0fb{j} s0fd{j} INVx2_ASAP7_75t_L"]

    # line from tap 0, fitted at this corner; with stage 8 on transistors it ends at tap 7 and is scaled with stage 8 in
    stage8 = "stage8" in on
    text.append(line_netlist(fit, vdd, [f"c{j}q" for j in range(5)], [f"f{j}q" for j in range(6)], ref=("t0p", "t0n"),
                             vss="0", current_share=STAGE8_LINE_SHARE if stage8 else LINE_SHARE,
                             stages=BEHAVIOURAL_STAGES if stage8 else 8))

    # Stage 8 on transistors, so the BBPD sees a line stage's edges on tap 8 as it does on tap 0. Tap 8
    # is loaded as in dll_analog: live stage 9 with its bank, the spine's trunk buffer, and below
    # dll_refbuf and the activity divider's tap buffer.
    if stage8:
        text += ["xs8 t7p t7n t8p t8n vbn vreg 0 dll_stage", "xf8 t8p t8n s0fd0 s0fd1 s0fd2 s0fd3 s0fd4 s0fd5 0 dll_fine",
                 "xs8spine t8p t8n s8spinep s8spinen vdd 0 dll_spinebuf",
                 "xs9 t8p t8n t9p t9n vbn vreg 0 dll_stage", "xf9 t9p t9n s0fd0 s0fd1 s0fd2 s0fd3 s0fd4 s0fd5 0 dll_fine",
                 "xs9loadp t9p vdd 0 dll_tapload", "xs9loadn t9n vdd 0 dll_tapload",
                 "xs9spine t9p t9n s9spinep s9spinen vdd 0 dll_spinebuf", "xs9end t9p t9n 0 0 0 0 0 dll_stage",
                 "Cw_t8p t8p 0 {cwire}", "Cw_t8n t8n 0 {cwire}", "Cw_t9p t9p 0 {cwire}", "Cw_t9n t9n 0 {cwire}",
                 "Cw_s9spinep s9spinep 0 {cwire}", "Cw_s9spinen s9spinen 0 {cwire}"]

    # detectors
    # Tap 0 and tap 8 carry two tap buffers each, as in dll_analog: the BBPD's, and the FLD's clock
    # or the activity divider's. A behavioural FLD leaves a dummy buffer on tap 0.
    text.append("xrefbuf t0p t0n t8p t8n bbclk dp dn vdd 0 dll_refbuf")
    if "bbpd" in on:
        text.append("xbbpd bbclk dp dn early vdd 0 dll_bbpd")
    else:
        text += ["abb [dp] [d_t8] clk_adc", "abbc [bbclk] [d_refc_bb] clk_adc",
                 "abbff d_t8 d_refc_bb NULL NULL d_early_b NULL bb_dff",
                 "abbo [d_early_b] [early] code_dac"]
    if "fld" in on:
        text.append("xfld t0p t0n t2p t2n t3p t3n t5p t5n q2 q3 q5 vdd 0 dll_fld")
    else:
        text += ["xfldclk t0p t0n fldclk fldclkb vdd 0 dll_tapbuf",
                 "afl [t2p t3p t5p] [d_t2 d_t3 d_t5] tap_adc", "aflc [fldclk] [d_clk_fl] clk_adc"]
        for k in (2, 3, 5):
            text.append(f"afl{k} d_t{k} d_clk_fl NULL NULL d_q{k} NULL bb_dff")
        text.append("aflo [d_q2 d_q3 d_q5] [q2 q3 q5] code_dac")
    text += ["xactbuf t8p t8n actclk actclkb vdd 0 dll_tapbuf", divider_netlist("act", "actclk", "act", 64, vdd)]
    if "div8" in on:
        text.append("xdiv refc lclk vdd 0 dll_div8")
    else:
        text.append(divider_netlist("lclk", "refc", "lclk", 8, vdd))
    text += [".model bb_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p)",
             ".model tap_adc adc_bridge(in_low=0.3 in_high=0.3 rise_delay=1e-12 fall_delay=1e-12)",
             f".model clk_adc adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12)",
             f".model code_dac dac_bridge(out_low=0 out_high={vdd:.6g} t_rise=15p t_fall=15p)"]
    return text


def _start_lines(setup):
    """The kit flip-flops and the switched capacitors leave the operating point singular, so a run
    starts from the regulator's loaded operating point, with the transistor stages at rest (low on p,
    at the preset vreg on n) as the behavioural taps are."""
    text = []
    if setup.presets:
        text.append(".ic " + " ".join(f"v({node})={value:.5g}" for node, value in setup.presets.items()))
    rest = setup.presets.get("vreg", 0.6)
    stages = ("t0", "s1", "t8", "t9") if "stage8" in setup.transistors else ("t0", "s1")
    text.append(".ic " + " ".join(f"v({node}p)=0 v({node}n)={rest:.5g}" for node in stages))
    return text


def deck(setup, fit, corner, vvp):
    """The settling deck. Blocks named in setup.transistors are the project's subcircuits, the rest behavioural."""
    vdd, period = corner.vdd, 1 / setup.frequency
    text = ["* settling run", *ngspice.header_lines(), f".param period={period:.9g}", "vdd vdd 0 {vdd}",
            *_front_end(setup, fit, corner)]

    # controller
    text += [
        _clock_source("pclk", "pclk", vdd, 2.5e-9, 0.625e-9, edge=20e-12),
        f"vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd:.6g})",
        "actl [lclk pclk rst_n early q2 q3 q5 act] [d_lclk d_pclk d_rst d_early d_q2i d_q3i d_q5i d_act] clk_adc",
        f"actrl [d_lclk d_pclk d_rst d_early d_q2i d_q3i d_q5i d_act] [{' '.join('d_' + name for name in COSIM_OUTPUTS)}] harness",
        f'.model harness d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f"aout [{' '.join('d_' + name for name in COSIM_OUTPUTS)}] [{' '.join(COSIM_OUTPUTS)}] code_dac",

        # The run ends once locked has been high for held_after_lock, so a corner that locks early
        # costs no more than it needs. setup.stop bounds it.
        "aheld d_locked d_held held_delay",
        f".model held_delay d_buffer(rise_delay={held_after_lock(setup):.6g} fall_delay=1e-12)",
        "aheld_out [d_held] [held] code_dac",
        "Rheld_load held 0 1e6",
    ]
    for name in COSIM_OUTPUTS:
        text.append(f"R{name}_load {name} 0 1e6")
    text += _start_lines(setup)

    # run and record
    saved = ["v(t0p)", "v(t0n)", "v(t8p)", "v(t8n)", "v(vreg)", "v(vbn)", "v(early)", *(f"v({name})" for name in COSIM_OUTPUTS)]
    # The stop condition reads held from the saved vectors, so it is saved too.
    text += [".options method=trap abstol=1e-9 xtrtol=7", f".save {' '.join(saved)} v(held)",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             f"stop when v(held) > {vdd / 2:.6g}",
             f"tran {setup.step / 2:.3g} {setup.stop:.6g} 0 {setup.step:.3g} uic",
             f"wrdata settling.txt {' '.join(saved)}",
             "quit", ".endc", ".end"]
    return "\n".join(text), saved


# front end at fixed codes

# The regulator starts from its operating point at fine 32 with the line at rest, and vreg dips by
# up to 0.1 V before it settles within a few mV after about 3.5 ns (tt and ss), so the first code
# waits that out. A fine step then moves vreg by a few mV for a few hundred ps.
FIRST_SEGMENT = 5.0e-9
SEGMENT = 1.25e-9
SKIP = 0.4e-9
FIRST_SKIP = 3.5e-9


def schedule(count, first=FIRST_SEGMENT, each=SEGMENT):
    """Start time of each code segment and the end of the run."""
    starts = [0.0] + [first + each * k for k in range(count - 1)]
    return starts, first + each * (count - 1)


FRONT_SAVED = ["v(t0p)", "v(t0n)", "v(t7p)", "v(t7n)", "v(t8p)", "v(t8n)", "v(vreg)", "v(early)"]


def front_end_deck(setup, fit, corner, fines):
    """The settling deck's front end with the codes held by sources, stepping through fines in the
    lock band: no controller, enables high."""
    vdd, period = corner.vdd, 1 / setup.frequency
    starts, stop = schedule(len(fines))
    text = ["* settling deck's front end at fixed codes", *ngspice.header_lines(), f".param period={period:.9g}",
            "vdd vdd 0 {vdd}", *_front_end(setup, fit, corner)]
    text += code_sources("c", 5, [setup.preset_coarse] * len(fines), starts, vdd, edge=15e-12)
    text += code_sources("f", 6, fines, starts, vdd, edge=15e-12)
    text += ["vldo_en ldo_en 0 {vdd}", "vdac_en dac_en 0 {vdd}"]
    for name in ("early", "q2", "q3", "q5", "act", "lclk"):
        text.append(f"R{name}_load {name} 0 1e6")
    text += _start_lines(setup)
    text += [".options method=trap abstol=1e-9 xtrtol=7", f".save {' '.join(FRONT_SAVED)}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             f"tran {setup.step / 2:.3g} {stop:.6g} 0 {setup.step:.3g} uic",
             f"wrdata front.txt {' '.join(FRONT_SAVED)}", "quit", ".endc", ".end"]
    return "\n".join(text), starts, stop


@dataclass
class Segment:
    fine: int
    behavioural_ps: float
    stage8_ps: float
    phase_error_ps: float
    early_share: float
    votes: int


def _after_last(ref, edges):
    """Each edge's delay after the last reference edge before it; edges before the first reference are dropped."""
    edges = edges[edges > ref[0]]
    index = np.searchsorted(ref, edges) - 1
    return edges, edges - ref[index]


def analyse_front_end(data, vdd, period, fines, starts, stop):
    """Per code segment, after the code change has settled: the behavioural part's delay (tap 0 to
    tap 7), stage 8's delay (tap 7 to tap 8), tap 8's error from one period and the BBPD's votes,
    read half a period after each tap-0 edge (1 is early)."""
    t = data["time"]
    tap0 = measure.diff_crossings(t, data["v(t0p)"], data["v(t0n)"], "rise")
    tap7 = measure.diff_crossings(t, data["v(t7p)"], data["v(t7n)"], "rise")
    tap8 = measure.diff_crossings(t, data["v(t8p)"], data["v(t8n)"], "rise")
    if tap0.size < 2 or tap7.size < 2 or tap8.size < 2:
        raise measure.MeasureError(f"too few tap edges: {tap0.size} on tap 0, {tap7.size} on tap 7, {tap8.size} on tap 8")
    at7, behavioural = _after_last(tap0, tap7)
    at8, stage8 = _after_last(tap7, tap8)
    errors = np.asarray(measure.phase_errors(tap0, tap8, period))
    arrivals = tap8[-len(errors):]
    sampled_at = tap0[tap0 + period / 2 <= t[-1]]
    votes = np.interp(sampled_at + period / 2, t, data["v(early)"]) > vdd / 2

    segments = {}
    for fine, begin, end in zip(fines, starts, list(starts[1:]) + [stop]):
        begin = begin + (SKIP if begin > 0 else FIRST_SKIP)
        pick = [(edges >= begin) & (edges <= end) for edges in (at7, at8, arrivals)]
        chosen = votes[(sampled_at >= begin) & (sampled_at + period / 2 <= end)]
        counts = [int(np.count_nonzero(mask)) for mask in pick]
        if min(counts) < 3 or chosen.size < 3:
            raise measure.MeasureError(f"fine {fine}: only {min(counts)} tap edges and {chosen.size} votes")
        segments[fine] = Segment(fine, float(np.mean(behavioural[pick[0]])) * 1e12, float(np.mean(stage8[pick[1]])) * 1e12,
                                 float(np.mean(errors[pick[2]])) * 1e12, float(np.mean(chosen)), int(chosen.size))
    return segments


def run_front_end(setup, fit, corner, folder, fines):
    folder = Path(folder)
    text, starts, stop = front_end_deck(setup, fit, corner, fines)
    ngspice.run_deck(text, "front", folder)
    data = ngspice.read_wrdata(folder / "front.txt", FRONT_SAVED)
    return analyse_front_end(data, corner.vdd, 1 / setup.frequency, fines, starts, stop)


def scale_for(fit, fine, segment):
    """The line's scale that puts tap 0 to tap 8 at the fitted delay, from one front-end segment.
    The behavioural part's delay goes with the scale, stage 8's is its own."""
    target = fit.delay_ps(fit.coarse0, fine) / fit.scale
    if segment.behavioural_ps <= 0 or segment.stage8_ps <= 0 or target <= segment.stage8_ps:
        raise measure.MeasureError(f"fine {fine}: behavioural part {segment.behavioural_ps:.2f} ps and stage 8 "
                                   f"{segment.stage8_ps:.2f} ps can't make {target:.2f} ps")
    return fit.scale * (target - segment.stage8_ps) / segment.behavioural_ps


CALIBRATION_PASSES = 3
CALIBRATION_TOLERANCE_PS = 0.1

# The behavioural stages run about a third fast against D/8 (scales of 1.342 at tt and 1.311 at ss
# with stage 8 in), so the first pass starts there and the second usually lands.
FIRST_SCALE = 1.33


def calibrate(setup, fit, corner, folder, fine):
    """Scale of the behavioural part so the line from tap 0 to the transistor tap 8 keeps the fitted
    delay at fine in the lock band, in the settling deck's front end. Returns the scale; fit is left as it was."""
    trial = replace(fit, scale=FIRST_SCALE)
    target = replace(fit, scale=1.0).delay_ps(fit.coarse0, fine)
    tried = []
    for attempt in range(CALIBRATION_PASSES):
        segment = run_front_end(setup, trial, corner, Path(folder) / f"calibrate_{attempt}", [fine])[fine]
        delay = segment.behavioural_ps + segment.stage8_ps
        if abs(delay - target) <= CALIBRATION_TOLERANCE_PS:
            return trial.scale
        tried.append((trial.scale, delay))

        # The first pass takes the behavioural part as proportional to the scale, later ones
        # interpolate between the last two passes, which also covers the line's fixed part.
        (before, early), (now, late) = tried[-2:] if len(tried) > 1 else (tried[-1], tried[-1])
        if len(tried) > 1 and late != early:
            trial.scale = now + (target - late) * (now - before) / (late - early)
        else:
            trial.scale = scale_for(replace(trial, scale=now), fine, segment)
        if not trial.scale > 0:
            raise measure.MeasureError(f"line scale came out at {trial.scale:.4g}")
    raise ngspice.SimulationError(f"line scale not within {CALIBRATION_TOLERANCE_PS} ps of the fit after "
                                  f"{CALIBRATION_PASSES} passes: {delay:.2f} ps against {target:.2f} ps")


THRESHOLD_BELOW = 2
THRESHOLD_ABOVE = 6


def _turn(segments):
    """The codes run in order and the index of the one turn from early to late after it, or None
    unless the votes turn once, early below."""
    codes = sorted(segments)
    votes = [segments[code].early_share > 0.5 for code in codes]
    flips = [k for k in range(len(codes) - 1) if votes[k] != votes[k + 1]]
    if len(flips) != 1 or not votes[flips[0]]:
        return None
    return codes, flips[0]


def vote_turn(segments):
    """The two adjacent codes between which the votes turn from early to late, or None unless every
    code below votes early and every code above votes late."""
    found = _turn(segments)
    if found is None or found[0][found[1] + 1] - found[0][found[1]] != 1:
        return None
    codes, k = found
    return codes[k], codes[k + 1]


def front_end_threshold(setup, fit, corner, folder, below=THRESHOLD_BELOW, above=THRESHOLD_ABOVE):
    """The pair of fine codes (early, late) where the front end's BBPD turns, from one transient at the
    codes from below under to above over the code whose fitted delay is nearest one period. Returns
    the pair and the segments. The fit's scale belongs to the behavioural part alone, so the fitted
    delay is taken without it."""
    period_ps = 1e12 / setup.frequency
    centre = min(range(64), key=lambda fine: abs(fit.delay_ps(fit.coarse0, fine) / fit.scale - period_ps))
    fines = [fine for fine in range(centre - below, centre + above + 1) if 0 <= fine <= 63]
    segments = run_front_end(setup, fit, corner, Path(folder) / "threshold", fines)
    pair = vote_turn(segments)
    if pair is None:
        shares = ", ".join(f"{fine}: {segments[fine].early_share:.2f}" for fine in fines)
        raise ngspice.SimulationError(f"the front end's votes do not turn once from early to late in fine {fines[0]} "
                                      f"to {fines[-1]} (early shares {shares})")
    return pair, segments


def threshold_ps(segments, pair):
    """Tap 8's error from one period where the votes turn: the mean of the pair's errors."""
    return 0.5 * (segments[pair[0]].phase_error_ps + segments[pair[1]].phase_error_ps)


# The settling deck's detector sees a behavioural tap 8 and turns at another tap-8 error than the
# whole IP's (B18), so without stage 8 on transistors the behavioural line is scaled until the
# deck's votes turn at the whole IP's threshold pair: one front-end run at every MATCH_STEP codes
# from MATCH_BELOW codes below the pair to MATCH_ABOVE above it finds the error where the deck's
# votes turn, and the scale moves the pair's middle there. The window leans upward because the
# deck on the fit's line has turned above the pair at every corner: 6 to 8 codes at tt, 18 to 20 at
# ss and 0 to 2 at ff (design runs of the band-run fit), where a window of 10 codes each side
# needed a second run at ss.
MATCH_BELOW = 6
MATCH_ABOVE = 24
MATCH_STEP = 3


def match_codes(pair, below=MATCH_BELOW, above=MATCH_ABOVE, step=MATCH_STEP):
    """Fine codes of the matching run, every step codes from below codes under the pair's lower code
    to above codes over it, within the bank."""
    return [fine for fine in range(pair[0] - below, pair[0] + above + 1, step) if 0 <= fine <= 63]


MATCH_EXTENSIONS = 2


def codes_beyond(segments, step, count):
    """Where every code run votes the same way, count codes step apart beyond the codes run in the
    direction the loop would move: up where all vote early (tap 8 early wants more delay), down where
    all vote late. Empty where the votes differ; codes past the bank's ends are left out."""
    codes = sorted(segments)
    votes = {segments[code].early_share > 0.5 for code in codes}
    if votes == {True}:
        return [fine for fine in (codes[-1] + step * k for k in range(1, count + 1)) if fine <= 63]
    if votes == {False}:
        return [fine for fine in (codes[0] - step * k for k in range(count, 0, -1)) if fine >= 0]
    return []


def match_extension(segments, step=MATCH_STEP, count=(MATCH_BELOW + MATCH_ABOVE) // MATCH_STEP):
    """The matching run's next codes where every vote agrees: count codes, every step codes, beyond
    those run."""
    return codes_beyond(segments, step, count)


def check_codes(pair, around=2):
    """Every code from around below the pair's lower code to around above its upper one."""
    return [fine for fine in range(pair[0] - around, pair[1] + around + 1) if 0 <= fine <= 63]


def deck_turn_ps(segments):
    """Tap 8's error (ps) where the deck's votes turn from early to late, the mean of the errors at
    the two codes run either side of the turn. None unless the votes turn once, early below."""
    found = _turn(segments)
    if found is None:
        return None
    codes, k = found
    return 0.5 * (segments[codes[k]].phase_error_ps + segments[codes[k + 1]].phase_error_ps)


def scale_to_turn_at(segments, scale, period_ps, pair):
    """The behavioural line's scale that puts the deck's tap-8 error midway between pair's codes at
    the error where its votes turn. Tap 0 to tap 8 is all behavioural here, so its delay goes with
    the scale; the delay midway is interpolated between the codes run."""
    turn = deck_turn_ps(segments)
    if turn is None:
        shares = ", ".join(f"{fine}: {segments[fine].early_share:.2f}" for fine in sorted(segments))
        raise ngspice.SimulationError(f"the settling deck's votes do not turn once from early to late (early shares {shares})")
    codes = sorted(segments)
    middle = 0.5 * (pair[0] + pair[1])
    if not codes[0] <= middle <= codes[-1]:
        raise measure.MeasureError(f"pair {pair} lies outside the codes run, {codes[0]} to {codes[-1]}")
    delay = float(np.interp(middle, codes, [period_ps + segments[code].phase_error_ps for code in codes]))
    return scale * (period_ps + turn) / delay


def warm_start(pair, offset=WARM_OFFSET):
    """Preset fine code offset LSB above the first code that votes late, so the walk is offset codes."""
    return min(pair[1] + offset, 63)


@dataclass
class Settling:
    locked: bool
    locked_at: float
    codes: dict
    dither_span: int
    update_times: np.ndarray
    phase_times: np.ndarray
    phase_errors: np.ndarray
    final_state: int
    trace: dict
    final: dict = field(default_factory=dict)


def _code(data, names, vdd):
    return sum((data[f"v({name})"] > vdd / 2).astype(int) << k for k, name in enumerate(reversed(names)))


def read_trace(path):
    """The harness's record, one row an lclk cycle, as arrays with the time in seconds. A last row cut
    short by a stopped run is dropped; any other garbled row fails."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"no controller trace at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != TRACE_COLUMNS:
        raise ngspice.SimulationError(f"{path}: header is not {' '.join(TRACE_COLUMNS)}")
    rows = lines[1:]
    if rows and len(rows[-1]) != len(TRACE_COLUMNS):
        rows = rows[:-1]
    try:
        if any(len(row) != len(TRACE_COLUMNS) for row in rows):
            raise ValueError("a row has the wrong number of fields")
        values = np.array([[int(word) for word in row] for row in rows], dtype=np.int64).reshape(-1, len(TRACE_COLUMNS))
    except ValueError as error:
        raise ngspice.SimulationError(f"{path}: garbled row ({error})") from None
    if values.shape[0] < 2:
        raise ngspice.SimulationError(f"{path}: fewer than two cycles recorded")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise ngspice.SimulationError(f"{path}: times must increase")
    columns = dict(zip(TRACE_COLUMNS, values.T))
    return {"time": columns["time_ps"] * 1e-12, "state": columns["state"], "coarse": columns["coarse"],
            "fine": columns["fine"], "locked": columns["locked"].astype(bool), "early": columns["early"],
            "testing": columns["testing"].astype(bool)}


def run(setup, fit, corner, folder):
    folder = Path(folder)
    vvp = build_harness(setup, folder)
    (folder / TRACE_FILE).unlink(missing_ok=True)
    text, saved = deck(setup, fit, corner, vvp.name)
    log = ngspice.run_deck(text, "settling", folder, stop_when=f"v(held) > {corner.vdd / 2:.6g}")
    if "mismatched XSPICE/co-simulator" in log.read_text(errors="replace"):
        raise ngspice.SimulationError("d_cosim port counts differ from the harness")
    data = ngspice.read_wrdata(folder / "settling.txt", saved)
    trace = read_trace(folder / TRACE_FILE)
    result = analyse(data, corner.vdd, 1 / setup.frequency, float(data["time"][-1]), trace)
    result.final = {"vreg": float(data["v(vreg)"][-1]), "vbn": float(data["v(vbn)"][-1])}
    return result


def analyse(data, vdd, period, stop, trace=None):
    """Lock, held codes and dither from the controller's trace (or, without one, from the recorded
    code bits), and tap 8's error per cycle from the recorded taps."""
    if trace is None:
        t = data["time"]
        fine = _code(data, ["f5", "f4", "f3", "f2", "f1", "f0"], vdd)
        coarse = _code(data, ["c4", "c3", "c2", "c1", "c0"], vdd)
        state = _code(data, ["s2", "s1", "s0"], vdd)
        locked = data["v(locked)"] > vdd / 2
    else:
        t, fine, coarse, state, locked = (np.asarray(trace[key]) for key in ("time", "fine", "coarse", "state", "locked"))
        locked = locked.astype(bool)
        if t.size < 2:
            raise measure.MeasureError("controller trace shorter than two cycles")

    # locked from its first rise to the end
    rises = np.flatnonzero(locked)
    locked_at = t[rises[0]] if rises.size else float("nan")
    held = bool(rises.size) and bool(np.all(locked[rises[0]:]))

    # code trace at its changes
    # codes as one number, coarse * 64 + fine, at each change
    joined = coarse * 64 + fine
    change = np.flatnonzero(np.diff(joined)) + 1
    update_times = t[change]
    trace_times = np.concatenate([[t[0]], update_times])
    trace_codes = np.concatenate([[joined[0]], joined[change]])

    codes = {}
    span = 0
    if held:
        durations = measure.held_durations(trace_times, trace_codes, locked_at, stop)
        codes = {(int(code) // 64, int(code) % 64): duration for code, duration in durations.items() if duration > 0}
        inside = trace_codes[(trace_times >= locked_at)]
        span = measure.dither_span(np.concatenate([[trace_codes[trace_times <= locked_at][-1]], inside]))

    # tap 8 against tap 0 plus one period, per cycle
    time = data["time"]
    tap0 = measure.diff_crossings(time, data["v(t0p)"], data["v(t0n)"], "rise")
    tap8 = measure.diff_crossings(time, data["v(t8p)"], data["v(t8n)"], "rise")
    errors = measure.phase_errors(tap0, tap8, period)
    phase_times = tap8[-len(errors):] if len(errors) else np.array([])
    record = {"time": t, "fine": fine, "coarse": coarse, "state": state, "locked": locked}
    if trace is not None and "testing" in trace:
        record["testing"] = np.asarray(trace["testing"]).astype(bool)
    return Settling(held, locked_at, codes, span, update_times, phase_times, np.asarray(errors),
                    int(state[-1]), record)
