#!/usr/bin/env python3
"""Closed loop at one corner: the line fit, the settling run and the whole IP on transistors."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dllbench import line, measure, modelfit, ngspice, regulator, settling, wholeip  # noqa: E402
from dllbench.behaviour import LineFit, line_netlist  # noqa: E402
from model.compare import CompareError, model_error_pct, run_warm_start, settling_time_ns, trace_from_settling  # noqa: E402
from model.fit import params_from_lock_band  # noqa: E402

FREQUENCY = 4.8e9
WARM_OFFSET = settling.WARM_OFFSET
SOURCE_VREG = 0.6
SLOPE_STEP = 0.03


def lock_band(ends, period_ps):
    """The band whose fine-32 delay, between its ends {coarse: (fine 0, fine 63)} in ps, lies nearest one period."""
    return min(ends, key=lambda code: abs(modelfit.middle_ps(ends[code]) - period_ps))


def fit_line(corner, folder):
    """Lock band, fine bit weights, slope against vreg and supply current of the transistor line at 4.8 GHz.

    The lock band comes from the line's guesses for the corner (the line bench's band ends in CI),
    the band step, the slope and the current from runs with vreg from a source. The delays are then
    measured with the regulator in, started from its loaded operating point, so the behavioural line
    sits where the transistors lock, at the vreg the regulator gives."""
    period_ps = 1e12 / FREQUENCY
    coarse = lock_band(line.first_guesses(corner.name), period_ps)

    # band step, current and slope against vreg, with vreg from a source
    neighbour = coarse + 1 if coarse < 31 else coarse - 1
    source = line.line_delays([(coarse, 32), (neighbour, 32)], FREQUENCY, Path(folder) / "fit_source", with_ldo=False,
                              longest_ps=450)
    middle_source, other = source["delays_ps"]
    band_step = middle_source - other if neighbour > coarse else other - middle_source
    current = source["runs"][coarse]["supply_a"]
    lowered = line.line_delays([(coarse, 32)], FREQUENCY, Path(folder) / "fit_slope", with_ldo=False, longest_ps=450,
                               vreg_v=SOURCE_VREG - SLOPE_STEP)["delays_ps"][0]
    kv = (lowered / middle_source - 1) / -SLOPE_STEP

    # Fine 0 and 63 of the lock band on the whole IP, regulator in, so the fit sees the taps, the
    # spine and the regulator exactly as the transistor runs will, and gives the line's current.
    start = regulator.operating_point(corner, coarse, current, Path(folder) / "fit_op")
    whole = wholeip.run(corner, FREQUENCY, coarse, [0, 63], wholeip.presets(start), folder, "fit_ip")
    d0, d63 = (period_ps + whole.runs[fine].phase_error_ps for fine in (0, 63))
    vreg0 = float(np.mean([whole.runs[fine].vreg_v for fine in (0, 63)]))
    drawn = float(np.mean([whole.runs[fine].line_a for fine in (0, 63)]))
    lsb = (d63 - d0) / 63
    weights = [lsb * (1 << j) for j in range(6)]
    fit = LineFit(coarse0=coarse, d0_ps=d0, weights_ps=weights, band_step_ps=band_step, vreg0=vreg0, kv_per_v=kv,
                  current_a=drawn)
    print(f"fit_fine0_early_share = {whole.runs[0].early_share:.3f}")
    print(f"fit_fine63_early_share = {whole.runs[63].early_share:.3f}")
    return fit, whole.runs, start


def lock_fine(fit, period_ps):
    """The fine code whose fitted delay lies nearest one period."""
    return min(range(64), key=lambda fine: abs(fit.delay_ps(fit.coarse0, fine) - period_ps))


def calibrate(fit, corner, folder, fine):
    """Scale of the behavioural line against its own fit, at the lock code, with the settling run's step."""
    vdd, period = corner.vdd, 1 / FREQUENCY
    bits = [f"vc{j} cq{j} 0 {vdd * (fit.coarse0 >> j & 1):.6g}" for j in range(5)]
    bits += [f"vf{j} fq{j} 0 {vdd * (fine >> j & 1):.6g}" for j in range(6)]
    text = ["* behavioural line scale", *ngspice.header_lines(), "vreg vreg 0 {vreg}".replace("{vreg}", f"{fit.vreg0:.6g}"),
            f"vrefp refp 0 pulse(0 {vdd:.6g} 0.1n 15p 15p {period / 2 - 15e-12:.6g} {period:.9g})",
            f"vrefn refn 0 pulse({vdd:.6g} 0 0.1n 15p 15p {period / 2 - 15e-12:.6g} {period:.9g})", *bits,
            line_netlist(fit, vdd, [f"cq{j}" for j in range(5)], [f"fq{j}" for j in range(6)]),
            ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            "tran 0.5p 3n 0 1p", "wrdata scale.txt v(refp) v(refn) v(t8p) v(t8n)", "quit", ".endc", ".end"]
    ngspice.run_deck("\n".join(text), "scale", folder)
    data = ngspice.read_wrdata(Path(folder) / "scale.txt", ["v(refp)", "v(refn)", "v(t8p)", "v(t8n)"])
    t = data["time"]
    tap0 = measure.diff_crossings(t, data["v(refp)"], data["v(refn)"], "rise")
    tap8 = measure.diff_crossings(t, data["v(t8p)"], data["v(t8n)"], "rise")
    delays = measure.edge_delays(tap0, tap8, first=(0, 0))[3:]
    return fit.delay_ps(fit.coarse0, fine) / (float(np.mean(delays)) * 1e12)


def bracket(runs, fines):
    """The outer dither codes must see opposite detector decisions: early below, late above."""
    return runs[fines[0]].early_share > 0.5 and runs[fines[-1]].early_share < 0.5


def threshold_pair(runs):
    """The two adjacent codes between which the transistors' detector turns from early to late:
    None unless every code below the pair votes early and every code above it late."""
    return settling.vote_turn(runs)


def further_codes(runs, count=2):
    """Where every code run votes the same way, the next count codes in the direction the loop would move."""
    return settling.codes_beyond(runs, 1, count)


# The whole IP's detector turns several codes above the fit's lock code (its offset of 1 to 2 ps,
# and the fit's bit weights taken as binary): 6 and 7 codes above at tt, 8 and 9 at ss in design
# runs. So its first run holds the codes IP_CODES above the fit's lock code, the first of them held
# while vreg settles and giving the power; its error reads about 0.3 ps high, so it is the lowest,
# away from the pair. Where every code votes the same way, up to FURTHER_RUNS runs of
# FURTHER_COUNT codes more go on in the direction of the votes.
IP_CODES = (4, 5, 6, 7, 8, 9, 10)
FURTHER_RUNS = 2
FURTHER_COUNT = 3


def whole_ip_threshold(corner, fit, centre, start, folder):
    """The whole IP on transistors round the fit's lock code until its detector's votes turn.
    Returns the first run (power, divide ratio) and every code's run."""
    codes = [min(max(centre + offset, 0), 63) for offset in IP_CODES]
    codes = list(dict.fromkeys(codes))
    first = wholeip.run(corner, FREQUENCY, fit.coarse0, codes, start, folder, "ip0")
    runs = dict(first.runs)
    for attempt in range(FURTHER_RUNS):
        further = further_codes(runs, FURTHER_COUNT) if threshold_pair(runs) is None else []
        if not further:
            break
        runs |= wholeip.run(corner, FREQUENCY, fit.coarse0, further, start, folder, f"ip{attempt + 1}").runs
    return first, runs


def match_deck(setup, fit, corner, folder, pair):
    """Scale the settling deck's behavioural line so its detector turns at the whole IP's pair, from
    one front-end run every other code round the pair. Returns the new scale and tap 8's error where
    the deck's votes turn."""
    period_ps = 1e12 / FREQUENCY
    segments = settling.run_front_end(setup, fit, corner, Path(folder) / "match", settling.match_codes(pair))
    for attempt in range(settling.MATCH_EXTENSIONS):
        more = settling.match_extension(segments) if settling.deck_turn_ps(segments) is None else []
        if not more:
            break
        segments |= settling.run_front_end(setup, fit, corner, Path(folder) / f"match_{attempt + 1}", more)
    show_front_end(segments)
    scale, turn = settling.scale_to_turn_at(segments, fit.scale, period_ps, pair), settling.deck_turn_ps(segments)

    # Codes two apart place the turn within a code, so one run at every code round the pair, on the
    # new scale, checks it and moves the scale once more where the deck turns beside the pair.
    checked = settling.run_front_end(setup, replace(fit, scale=scale), corner, Path(folder) / "match_check",
                                     settling.check_codes(pair))
    show_front_end(checked)
    found = settling.vote_turn(checked)
    print(f"settling_check_pair = {found[0] if found else -1}")
    if found != tuple(pair) and settling.deck_turn_ps(checked) is not None:
        scale, turn = settling.scale_to_turn_at(checked, scale, period_ps, pair), settling.deck_turn_ps(checked)
    return scale, turn


def show_front_end(segments):
    for fine in sorted(segments):
        print(f"# settling deck's front end at fine {fine}: tap 8 {segments[fine].phase_error_ps:+.2f} ps from one "
              f"period, early share {segments[fine].early_share:.2f}", file=sys.stderr)


def main(stage8=False):
    corner = ngspice.corner()
    folder = corner.folder
    period_ps = 1e12 / FREQUENCY

    # line fit at this corner
    fit, fit_runs, fit_start = fit_line(corner, folder)
    centre = lock_fine(fit, period_ps)
    start = regulator.operating_point(corner, fit.coarse0, fit.current_a, Path(folder) / "settling_op",
                                      guess=fit_start)
    transistors = {"clkin", "drivers", "dac", "ldo", "bbpd", "fld"} | ({"stage8"} if stage8 else set())
    setup = settling.Setup(frequency=FREQUENCY, preset_coarse=fit.coarse0, preset_fine=centre,
                           transistors=transistors, presets=dict(start))
    fit.scale = settling.calibrate(setup, fit, corner, folder, centre) if stage8 else calibrate(fit, corner, folder, centre)

    # The whole IP first, where its detector turns: its pair is where the loop must dither.
    ip_start = regulator.operating_point(corner, fit.coarse0, fit.current_a, Path(folder) / "ip_op",
                                         guess=fit_start)
    ip_presets = wholeip.presets(ip_start)
    whole, runs = whole_ip_threshold(corner, fit, centre, ip_presets, folder)
    ip_pair = threshold_pair(runs)

    # The settling deck's detector. With stage 8 on transistors it turns where the whole IP's does,
    # and the deck's own front end finds the pair; with the behavioural tap 8 the line is scaled
    # until its votes turn at the whole IP's pair. The warm start lies WARM_OFFSET codes above.
    if stage8:
        pair, segments = settling.front_end_threshold(setup, fit, corner, folder)
        preset_fine = settling.warm_start(pair)
        print(f"settling_threshold_pair = {pair[0]}")
        print(f"settling_threshold_ps = {settling.threshold_ps(segments, pair):.4g}")
    else:
        # Without a pair, or where the deck's votes never turn, the warm start lies above the fit's lock code.
        preset_fine = min(centre + WARM_OFFSET, 63)
        if ip_pair is not None:
            before = fit.scale
            try:
                fit.scale, turn = match_deck(setup, fit, corner, folder, ip_pair)
                preset_fine = settling.warm_start(ip_pair)
                print(f"settling_turn_ps = {turn:.4g}")
                print(f"settling_scale_moved_pct = {100 * (fit.scale / before - 1):.4g}")
            except (ngspice.SimulationError, measure.MeasureError) as error:
                print(f"# settling deck not matched to the whole IP's pair: {error}", file=sys.stderr)
    setup.preset_fine = preset_fine
    print(f"settling_stage8 = {int(stage8)}")
    print(f"lock_coarse = {fit.coarse0}")
    print(f"fit_lock_fine = {centre}")
    print(f"fit_lsb_ps = {fit.weights_ps[0]:.4g}")
    print(f"fit_vreg_v = {fit.vreg0:.4g}")
    print(f"fit_kv_per_v = {fit.kv_per_v:.4g}")
    print(f"fit_line_current_ma = {fit.current_a * 1e3:.4g}")
    print(f"fit_scale = {fit.scale:.6f}")
    if ip_pair is not None:
        print(f"ip_threshold_pair = {ip_pair[0]}")
    print(f"preset_fine = {preset_fine}")
    settle = settling.run(setup, fit, corner, folder)
    print(f"settling_locked = {int(settle.locked)}")
    print(f"settling_locked_ns = {settle.locked_at * 1e9 if settle.locked else 0:.4g}")
    print(f"settling_vreg_v = {settle.final['vreg']:.4g}")
    print(f"dither_span = {settle.dither_span}")

    # Whole IP at each code the settling run held after LOCKED: any not run yet runs now. The fit's
    # runs at fine 0 and 63 of the lock band are the preset errors of each sign: the detector must
    # vote early at the one and late at the other.
    held = {fine: duration for (coarse, fine), duration in settle.codes.items() if coarse == fit.coarse0}
    fines = sorted(held) if held else [centre]
    missing = [fine for fine in fines if fine not in runs]
    if missing:
        runs |= wholeip.run(corner, FREQUENCY, fit.coarse0, missing, ip_presets, folder, "ip_held").runs
    for fine in sorted(runs):
        print(f"# whole IP at fine {fine}: tap 8 {runs[fine].phase_error_ps:+.2f} ps from one period, "
              f"early share {runs[fine].early_share:.2f}", file=sys.stderr)

    short, long = fit_runs[0], fit_runs[63]
    signs = short.early_share > 0.5 and long.early_share < 0.5 and short.phase_error_ps < long.phase_error_ps
    pair = threshold_pair(runs)
    static = None
    print(f"bracketed = {int(bracket(runs, fines))}")
    print(f"threshold_found = {int(pair is not None)}")
    print(f"divide_ratio = {whole.divide:.4g}")
    if pair is not None:
        shift = 0.5 * sum(pair) - 0.5 * (fines[0] + fines[-1])
        print(f"bracket_shift_codes = {shift:.3g}")
        # each code weighted by the time the settling run held it, where the pair is its dither
        weights = {fine: held.get(fine, 1.0) if set(pair) <= set(held) else 1.0 for fine in pair}
        static = measure.weighted_mean({fine: runs[fine].phase_error_ps for fine in pair}, weights)
        print(f"static_phase_error_ps = {abs(static):.4g}")
        print(f"static_phase_error_signed_ps = {static:.4g}")

    # The model on the same fit and the same warm start through the same harness, with the BBPD's
    # offset where the whole IP's detector turns. Its record is cut as long after LOCKED as the
    # settling run's, because the dither mean is taken over that part. A comparison that can't be
    # made leaves model_error_pct out, which fails its row.
    if settle.locked:
        try:
            times, codes, track_ns, locked_ns = trace_from_settling(settle.trace)
            settling_ns = settling_time_ns(times, codes, track_ns, locked_ns)
            params = params_from_lock_band(fit.coarse0, fit.d0_ps, fit.weights_ps, fit.band_step_ps, fit.kv_per_v,
                                           fit.vreg0, bbpd_offset_ps=static)
            modelled = trace_from_settling(run_warm_start(params, period_ps, fit.coarse0, preset_fine,
                                                          wait_cycles=setup.wait_cycles, band_offset=setup.band_offset,
                                                          build_dir=Path(folder) / "model"))
            model_ns = settling_time_ns(*modelled, end_ns=modelled[3] + times[-1] - locked_ns)
            print(f"model_bbpd_offset_ps = {params.bbpd_offset_ps:.4g}")
            print(f"settling_time_ns = {settling_ns:.4g}")
            print(f"model_settling_time_ns = {model_ns:.4g}")
            print(f"model_error_pct = {model_error_pct(model_ns, settling_ns):.4g}")
        except (ValueError, CompareError) as error:
            print(f"# no model comparison: {error}", file=sys.stderr)

    print(f"power_mw = {whole.power_mw:.4g}")
    print(f"vreg_v = {whole.vreg:.4g}")
    print(f"locked = {int(settle.locked and pair is not None and signs and abs(whole.divide - 8) < 1e-9)}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    # Line buffering, so a run stopped by its time limit still shows the figures it had printed.
    sys.stdout.reconfigure(line_buffering=True)
    main(stage8="--stage8" in sys.argv[1:])
