"""The settling run: the controller's RTL in d_cosim closing the loop at one corner."""

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .behaviour import divider_netlist, line_netlist

ROOT = Path(__file__).resolve().parent.parent
HARNESS = [ROOT / "benches/cosim/loop_harness.sv", ROOT / "rtl/dll_sync.sv", ROOT / "rtl/dll_ctrl.sv"]
COSIM_OUTPUTS = ["c4", "c3", "c2", "c1", "c0", "f5", "f4", "f3", "f2", "f1", "f0",
                 "ldo_en", "dac_en", "locked", "lol", "cal_fail", "s2", "s1", "s0"]
TRACK, LOCKED = 3, 4

# The behavioural line stands for stages 2 to 9 of the ten stages on vreg (0 to 9), whose current the
# fit measured on the whole IP; stage 0 and the stand-in for stage 1 are transistors here.
LINE_SHARE = 8 / 10


@dataclass
class Setup:
    """What the run holds on transistors, and how it starts."""

    frequency: float
    preset_coarse: int
    preset_fine: int
    wait_cycles: int = 4
    band_offset: int = 24
    stop: float = 220e-9
    held_after_lock: float = 20e-9
    step: float = 1e-12
    transistors: set = field(default_factory=set)
    presets: dict = field(default_factory=dict)


def build_harness(setup, folder):
    """Compile the RTL with the warm-start codes, in the run folder, so no build is shared."""
    target = Path(folder) / "loop_harness.vvp"
    parameters = [f"-Ploop_harness.PRESET_COARSE={setup.preset_coarse}",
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


def deck(setup, fit, corner, vvp):
    """The settling deck. Blocks named in setup.transistors are the project's subcircuits, the rest behavioural."""
    vdd, period = corner.vdd, 1 / setup.frequency
    on = setup.transistors
    text = ["* settling run", *ngspice.header_lines(), f".param period={period:.9g}", "vdd vdd 0 {vdd}"]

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

    # Stage 0 on transistors with its fine bank and the line's own code drivers, loaded as in the
    # line: a transistor stage 1 with its bank stands in for the behavioural stage 1's input, and a
    # spine buffer input for tap 0's lane. The behavioural line takes tap 0 to tap 8.
    text += ["xs0 refp refn t0p t0n vbn vreg 0 dll_stage", "xf0 t0p t0n s0fd0 s0fd1 s0fd2 s0fd3 s0fd4 s0fd5 0 dll_fine",
             "xs0spine t0p t0n s0spinep s0spinen vdd 0 dll_spinebuf",
             "xs1load t0p t0n s1p s1n vbn vreg 0 dll_stage", "xf1load s1p s1n s0fd0 s0fd1 s0fd2 s0fd3 s0fd4 s0fd5 0 dll_fine",
             "xs1loadp s1p vdd 0 dll_tapload", "xs1loadn s1n vdd 0 dll_tapload",
             "Cw_t0p t0p 0 {cwire}", "Cw_t0n t0n 0 {cwire}"]
    for j in range(6):
        text += [f"xs0fb{j} 0 vdd f{j} s0fb{j} INVx1_ASAP7_75t_L", f"xs0fd{j} 0 vdd s0fb{j} s0fd{j} INVx2_ASAP7_75t_L"]

    # line, fitted at this corner; stage 0 and the stand-in for stage 1 draw their own current
    text.append(line_netlist(fit, vdd, [f"c{j}q" for j in range(5)], [f"f{j}q" for j in range(6)], ref=("t0p", "t0n"),
                             vss="0", current_share=LINE_SHARE))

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

    # controller
    text += [".model bb_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p)",
        f".model tap_adc adc_bridge(in_low=0.3 in_high=0.3 rise_delay=1e-12 fall_delay=1e-12)",
        f".model clk_adc adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12)",
        f".model code_dac dac_bridge(out_low=0 out_high={vdd:.6g} t_rise=15p t_fall=15p)",
        _clock_source("pclk", "pclk", vdd, 2.5e-9, 0.625e-9, edge=20e-12),
        f"vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd:.6g})",
        "actl [lclk pclk rst_n early q2 q3 q5 act] [d_lclk d_pclk d_rst d_early d_q2i d_q3i d_q5i d_act] clk_adc",
        f"actrl [d_lclk d_pclk d_rst d_early d_q2i d_q3i d_q5i d_act] [{' '.join('d_' + name for name in COSIM_OUTPUTS)}] harness",
        f'.model harness d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f"aout [{' '.join('d_' + name for name in COSIM_OUTPUTS)}] [{' '.join(COSIM_OUTPUTS)}] code_dac",

        # The run ends once locked has been high for held_after_lock, a dither period or more, so a
        # corner that locks early costs no more than it needs. setup.stop bounds it.
        "aheld d_locked d_held held_delay",
        f".model held_delay d_buffer(rise_delay={setup.held_after_lock:.6g} fall_delay=1e-12)",
        "aheld_out [d_held] [held] code_dac",
        "Rheld_load held 0 1e6",
    ]
    for name in COSIM_OUTPUTS:
        text.append(f"R{name}_load {name} 0 1e6")
    if "ldo" not in on and "dac" not in on:
        text.append("vvbn vbn 0 0")

    # The kit flip-flops and the switched capacitors leave the operating point singular, so the run
    # starts from the regulator's loaded operating point, and reset covers the rest settling.
    if setup.presets:
        text.append(".ic " + " ".join(f"v({node})={value:.5g}" for node, value in setup.presets.items()))
    # stage 0 and the stand-in for stage 1 at rest, low on p, at the preset vreg on n
    rest = setup.presets.get("vreg", 0.6)
    text.append(".ic " + " ".join(f"v({node}p)=0 v({node}n)={rest:.5g}" for node in ("t0", "s1")))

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


def run(setup, fit, corner, folder):
    folder = Path(folder)
    vvp = build_harness(setup, folder)
    text, saved = deck(setup, fit, corner, vvp.name)
    log = ngspice.run_deck(text, "settling", folder, stop_when=f"v(held) > {corner.vdd / 2:.6g}")
    if "mismatched XSPICE/co-simulator" in log.read_text(errors="replace"):
        raise ngspice.SimulationError("d_cosim port counts differ from the harness")
    data = ngspice.read_wrdata(folder / "settling.txt", saved)
    result = analyse(data, corner.vdd, 1 / setup.frequency, float(data["time"][-1]))
    result.final = {"vreg": float(data["v(vreg)"][-1]), "vbn": float(data["v(vbn)"][-1])}
    return result


def analyse(data, vdd, period, stop):
    t = data["time"]
    fine = _code(data, ["f5", "f4", "f3", "f2", "f1", "f0"], vdd)
    coarse = _code(data, ["c4", "c3", "c2", "c1", "c0"], vdd)
    state = _code(data, ["s2", "s1", "s0"], vdd)
    locked = data["v(locked)"] > vdd / 2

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
    tap0 = measure.diff_crossings(t, data["v(t0p)"], data["v(t0n)"], "rise")
    tap8 = measure.diff_crossings(t, data["v(t8p)"], data["v(t8n)"], "rise")
    errors = measure.phase_errors(tap0, tap8, period)
    phase_times = tap8[-len(errors):] if len(errors) else np.array([])
    return Settling(held, locked_at, codes, span, update_times, phase_times, np.asarray(errors),
                    int(state[-1]), {"time": t, "fine": fine, "coarse": coarse, "state": state, "locked": locked})
