#!/usr/bin/env python3
"""Mismatch bench: tap-to-tap spacing of the line at 4.8 GHz over fixed seeds of threshold mismatch."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dllbench import fixed, measure, mismatch, ngspice, regulator  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402

DECK = Path(__file__).resolve().with_suffix(".sp")
SHARED = DECK.parent / "loads" / "analog_fixed.sp"

FREQUENCY = 4.8e9
PERIOD = 1 / FREQUENCY
LINE_CURRENT_A = 0.75e-3
SEEDS = tuple(range(1, 21))

# schedule, in clock periods
CLOCK_DELAY = 0.1e-9
SETTLE_PERIODS = 24
RECORD_PERIODS = 4
# Each seed counts the first WAVEFRONTS edges of each polarity launched at tap 0 after SKIP_PERIODS.
SKIP_PERIODS = 0.5
WAVEFRONTS = 2
TAIL_PERIODS = 1.25

TAP_VECTORS = [f"v(t{k}{side})" for k in range(mismatch.TAPS + 1) for side in "pn"]
SAVED = TAP_VECTORS + ["v(vreg)", "v(vbn)"]


def start_params(op):
    """The regulator's operating point as the shared deck's ic_* parameters, and as .ic values for
    the nodes that it has no parameter for."""
    params = fixed.state_params(op, SHARED)
    preset = set(fixed.state_names(SHARED).values())
    return params, {node: value for node, value in op.items() if node not in preset and node != "vdd"}


def deck_head(title, coarse, fine, params):
    lines = [f"* {title}", *ngspice.header_lines(), f".include '{DECK}'",
             f".param coarse={coarse} fine={fine} per={PERIOD:.6e}"]
    lines += [f".param {name}={value:.6g}" for name, value in params.items()]
    return lines


def settle_deck(coarse, fine, op):
    """The nominal line from the regulator's operating point to a clock edge SETTLE_PERIODS in,
    keeping only the last RECORD_PERIODS."""
    params, rest = start_params(op)
    stop = CLOCK_DELAY + SETTLE_PERIODS * PERIOD
    lines = deck_head(f"nominal line settling at coarse {coarse}, fine {fine}", coarse, fine, params)
    lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in rest.items()))
    lines += [".options num_threads=1",
              ".control",
              f"tran 0.5p {stop:.6e} {stop - RECORD_PERIODS * PERIOD:.6e} 1p uic",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata settle.dat {' '.join(SAVED)}",
              "set filetype=ascii", "write settle.raw",
              ".endc", ".end"]
    return "\n".join(lines), stop


def seed_deck(coarse, fine, state, draws):
    """Every seed from the settled state, one transient each. ngspice takes up an altered
    delvtrand of an OSDI device at the next analysis only (not on resuming a paused transient),
    so each seed runs its own transient."""
    stop = (SKIP_PERIODS + WAVEFRONTS + TAIL_PERIODS) * PERIOD
    lines = deck_head(f"line with mismatch at coarse {coarse}, fine {fine}", coarse, fine, {})

    # The clock restarts at the edge where the settling run stopped. The transient starts from an
    # operating point with every node held at its state, not under uic, because .ic can't reach the
    # devices' internal drain nodes: from 0 V they pulled vreg down by 56 mV in the first 0.4 ns.
    lines.append(".param delay=0")
    lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items()))
    lines += [".options num_threads=1", f".save {' '.join(SAVED)}", ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for seed, shifts in draws.items():
        first = next(iter(shifts))
        lines += mismatch.alter_lines(shifts)
        lines += [f"tran 0.5p {stop:.6e} 0 1p",
                  f"echo \"delvtrand_{seed} = $&@n.{first}[delvtrand]\"",
                  f"wrdata seed_{seed}.dat {' '.join(SAVED)}",
                  "destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines), stop


def tap_waves(data):
    return {k: (data["time"], data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in range(mismatch.TAPS + 1)}


def main():
    corner = ngspice.corner()
    folder = corner.folder / "mismatch"
    coarse, fine = fixed.lock_codes(corner.name, FREQUENCY)
    sigma = corner.params.get("vt_sigma")
    if sigma is None:
        raise SimulationError("the corner gives no vt_sigma")
    devices = mismatch.line_devices(ngspice.netlist_text())
    fins = sorted({count for _, count in devices})
    print(f"# line at coarse {coarse}, fine {fine}, clock {FREQUENCY / 1e9:g} GHz; delvtrand on {len(devices)} devices "
          f"of dll_line, seeds {', '.join(str(seed) for seed in SEEDS)} (numpy default_rng), seed 0 nominal",
          file=sys.stderr)
    print("# sigma of delvtrand by fins: " + ", ".join(f"{count} fin{'s' * (count > 1)} {sigma / np.sqrt(count) * 1e3:.2f} mV"
                                                          for count in fins), file=sys.stderr)

    # settling run
    op = regulator.operating_point(corner, coarse, LINE_CURRENT_A, folder / "op")
    text, state_time = settle_deck(coarse, fine, op)
    before = ngspice.cpu_seconds()
    ngspice.run_deck(text, "settle", folder)
    settle_cpu = ngspice.cpu_seconds() - before
    state = regulator.read_raw_end(folder / "settle.raw", state_time)
    settled = ngspice.read_wrdata(folder / "settle.dat", SAVED)
    nominal_settled = mismatch.spacings_ps(mismatch.wavefront_spacings(tap_waves(settled), PERIOD, settled["time"][0],
                                                                       WAVEFRONTS))
    print(f"# settling run: {state_time * 1e9:.3f} ns, {settle_cpu:.0f} CPU s ({settle_cpu / (state_time * 1e9):.1f} s a ns), "
          f"{settled['time'].size} points kept, "
          f"vreg {np.mean(settled['v(vreg)']) * 1e3:.1f} mV, state of {len(state)} nodes", file=sys.stderr)

    # seeds
    draws = {seed: mismatch.draw(devices, seed, sigma) for seed in (0, *SEEDS)}
    text, stop = seed_deck(coarse, fine, state, draws)
    before = ngspice.cpu_seconds()
    log = ngspice.run_deck(text, "seeds", folder)
    seeds_cpu = ngspice.cpu_seconds() - before
    readback = ngspice.read_measures(log, [f"delvtrand_{seed}" for seed in draws])
    errors, spacings, drifts, points = {}, {}, {}, 0
    for seed, shifts in draws.items():
        expected = next(iter(shifts.values()))
        # ngspice echoes six significant digits
        if abs(readback[f"delvtrand_{seed}"] - expected) > 1e-5 * abs(expected) + 1e-12:
            raise SimulationError(f"seed {seed}: delvtrand reads {readback[f'delvtrand_{seed}']:.4g} where "
                                  f"{expected:.4g} was set")
        data = ngspice.read_wrdata(folder / f"seed_{seed}.dat", SAVED)
        points += data["time"].size
        rows = mismatch.wavefront_spacings(tap_waves(data), PERIOD, SKIP_PERIODS * PERIOD, WAVEFRONTS)
        spacings[seed] = mismatch.spacings_ps(rows)
        errors[seed] = mismatch.spacing_errors_ps(spacings[seed], PERIOD)
        drifts[seed] = mismatch.drift_ps(rows)

    # results
    nominal = spacings[0]
    restart = max(abs(a - b) for a, b in zip(nominal, nominal_settled))
    value, worst_seed, tap = mismatch.worst({seed: errors[seed] for seed in SEEDS})
    simulated = len(draws) * stop * 1e9
    print(f"# seed runs: {len(draws)} of {stop * 1e12:.0f} ps, {WAVEFRONTS} wavefronts of each polarity from "
          f"{SKIP_PERIODS * PERIOD * 1e12:.0f} ps, {seeds_cpu:.0f} CPU s ({seeds_cpu / simulated:.1f} s a ns), "
          f"{points / simulated:.0f} points a ns", file=sys.stderr)
    for k, (spacing, error) in enumerate(zip(nominal, errors[0]), start=1):
        print(f"# nominal spacing from tap {k - 1} to tap {k}: {spacing:.2f} ps, error {error:+.2f} ps", file=sys.stderr)
    print(f"# nominal line: tap 8 lags tap 0 by {sum(nominal):.2f} ps, period {PERIOD * 1e12:.2f} ps", file=sys.stderr)
    print(f"# restart check: seed 0 against the settling run's last periods, largest difference {restart:.3f} ps",
          file=sys.stderr)
    print(f"# largest drift of a spacing from the first wavefront to the last: {max(drifts.values()):.3f} ps "
          f"(seed {max(drifts, key=drifts.get)})", file=sys.stderr)
    for seed in SEEDS:
        print(f"# seed {seed:2d}: errors {' '.join(f'{error:+.2f}' for error in errors[seed])} ps", file=sys.stderr)
    print(f"# worst: seed {worst_seed}, spacing from tap {tap - 1} to tap {tap}, {errors[worst_seed][tap - 1]:+.2f} ps",
          file=sys.stderr)

    ngspice.print_figure("spacing_error_ps", value)
    ngspice.print_figure("systematic_ps", mismatch.worst({0: errors[0]})[0])
    ngspice.print_figure("stage_spread_ps", float(np.ptp(nominal)))
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    ngspice.run_bench(main, "mismatch", errors=(SimulationError, measure.MeasureError))
