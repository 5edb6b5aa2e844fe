#!/usr/bin/env python3
"""Mismatch bench: tap-to-tap spacing of the line at 4.8 GHz over fixed seeds of threshold mismatch,
each seed judged at its own lock."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dllbench import fixed, lockfind, measure, mismatch, ngspice, regulator  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402
from dllbench.session import Session  # noqa: E402

DECK = Path(__file__).resolve().with_suffix(".sp")
SHARED = DECK.parent / "loads" / "analog_fixed.sp"

FREQUENCY = 4.8e9
PERIOD = 1 / FREQUENCY
LINE_CURRENT_A = 0.75e-3
SEEDS = tuple(range(1, 21))

# lock finder
CLOCK_DELAY = 0.1e-9
FIRST_SETTLE = 3e-9
FIRST_LSB = 0.45e-12

# The settled state is taken three quarters of a period after a rising clock edge, where both clock
# sources are flat, so that the seed runs can restart the clock from the exact time of the state.
PAUSE_PHASE = 0.75

# seed runs, in clock periods
# Each seed counts the first WAVEFRONTS edges of each polarity launched at tap 0 after the skip. A
# check run starts at a fine code other than the state's, so it skips longer than the 80 ps that a
# fine step takes to settle.
SKIP_PERIODS = 0.5
CHECK_SKIP_PERIODS = 1.5
WAVEFRONTS = 2
TAIL_PERIODS = 1.25

# check of the correction
# The worst seeds may need little correction, so the seed whose line is furthest from one period
# runs again too.
CHECKED_SEEDS = 2
CHECK_BOUND_PS = 0.25
# Where the check misses, the correction does not hold at this corner (a lock next to a carry moves
# each stage's delay by its own share), so every seed runs at its own fine code instead, found by
# the secant over its runs in at most OWN_ROUNDS rounds.
OWN_ROUNDS = 3

TAP_VECTORS = [f"v(t{k}{side})" for k in range(mismatch.TAPS + 1) for side in "pn"]
SAVED = TAP_VECTORS + ["v(vreg)", "v(vbn)"]


def note(text):
    print(text, file=sys.stderr)


def start_params(op):
    """The regulator's operating point as the shared deck's ic_* parameters, and as .ic values for
    the nodes that it has no parameter for."""
    params = fixed.state_params(op, SHARED)
    preset = set(fixed.state_names(SHARED).values())
    return params, {node: value for node, value in op.items() if node not in preset and node != "vdd"}


def ic_line(nodes):
    return ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in nodes.items())


def deck_head(title, coarse, fine, params):
    lines = [f"* {title}", *ngspice.header_lines(), f".include '{DECK}'",
             f".param coarse={coarse} fine={fine} per={PERIOD:.6e}"]
    lines += [f".param {name}={value:.6g}" for name, value in params.items()]
    return lines


# nominal line to its lock

def node_deck(coarse, fine, op):
    """One picosecond of the settling deck, written whole, for the names of its nodes."""
    params, rest = start_params(op)
    lines = deck_head(f"nodes of the nominal line at coarse {coarse}, fine {fine}", coarse, fine, params)
    lines += [ic_line(rest), ".control", "set num_threads=1", "tran 0.5p 1p 0 1p uic",
              "set filetype=ascii", "write nodes.raw", ".endc", ".end"]
    return "\n".join(lines)


def lock_deck(coarse, fine, op, nodes):
    """The nominal line from the regulator's operating point, for a session: it keeps every circuit
    node, because the settled state is read from it."""
    params, rest = start_params(op)
    lines = deck_head(f"nominal line settling and finding its lock from coarse {coarse}, fine {fine}",
                      coarse, fine, params)
    lines.append(ic_line(rest))
    saved = [f"v({node})" for node in nodes]
    lines += [("+ " if k else ".save ") + " ".join(saved[k:k + 20]) for k in range(0, len(saved), 20)]
    lines.append(".end")
    return "\n".join(lines)


def session_stop():
    """Upper bound of the session's run, by count: every settling hold of every band the finder may
    visit, every reading it may take, the settled reading, and the period and pause after it."""
    bands = lockfind.MOVES + 1
    holds = (bands + 1) * lockfind.MOST_HOLDS * lockfind.SETTLE_CYCLES * PERIOD
    readings = bands * (2 * lockfind.TRIES + 2) + 2
    reading = lockfind.FINE_SETTLE + (lockfind.READ_CYCLES + 1) * PERIOD + lockfind.MARGIN
    return FIRST_SETTLE + holds + readings * reading + 3 * PERIOD


def pause_time(now):
    """The first time after now at PAUSE_PHASE of a clock period."""
    count = np.floor((now - CLOCK_DELAY) / PERIOD - PAUSE_PHASE) + 1
    return CLOCK_DELAY + (count + PAUSE_PHASE) * PERIOD


def restart_delay(time):
    """The delay of the seed runs' clock, which restarts at time: the next rising edge of the
    settling run's clock. time must fall where the sources are flat."""
    phase = ((time - CLOCK_DELAY) / PERIOD) % 1
    if not 0.5 + 15e-12 / PERIOD < phase < 1:
        raise SimulationError(f"the state at {time * 1e9:.4f} ns is on a clock edge (phase {phase:.3f})")
    return (1 - phase) * PERIOD


def read_state(session, nodes):
    """The time of the present pause and every node's voltage there."""
    session.command("set numdgt=12")
    session.command("let statepoint = length(time) - 1")
    names = ["time", *(f"v({node})" for node in nodes)]
    found = {}
    for k in range(0, len(names), 40):
        text = session.command("print " + " ".join(f"{name}[statepoint]" for name in names[k:k + 40]))
        for name, value in re.findall(r"^(\S+)\[statepoint\]\s*=\s*(\S+)\s*$", text, re.MULTILINE):
            found[name.lower()] = float(value)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"{session.log_path}: no value of {', '.join(missing[:3])} at the pause")
    return found["time"], {node: found[f"v({node})".lower()] for node in nodes}


def settle_to_lock(coarse, fine, op, folder):
    """Settle the nominal line, find its lock and hold it. Returns the lock, the session's record of
    SAVED, and the time and node voltages of the settled state."""
    ngspice.run_deck(node_deck(coarse, fine, op), "nodes", folder)
    nodes = list(regulator.read_raw_end(folder / "nodes.raw", 1e-12))
    with Session(lock_deck(coarse, fine, op, nodes), "lock", folder, session_stop()) as session:
        reader = lockfind.LineReader(session, PERIOD, coarse, fine, FIRST_SETTLE, log=note)
        lock = lockfind.find_lock(reader, coarse, fine, FIRST_LSB)
        note(f"# {lock.describe()}")
        reader(lock.coarse, lock.fine, "fine" if reader.codes[0] == lock.coarse else "move")
        session.run_to(pause_time(session.time + PERIOD))
        record = session.read(SAVED, "lock_taps")
        state_time, state = read_state(session, nodes)
        note(f"# settling holds {', '.join(f'{held * 1e9:.2f}' for held in reader.settle_times)} ns; state of "
             f"{len(state)} nodes at {state_time * 1e9:.4f} ns")
    return lock, record, state_time, state


# seed runs

def seed_deck(coarse, fine, state, draws, delay, skip, fines=None):
    """Every seed from the settled state, one transient each, with the clock's first rising edge
    at delay. fines gives a seed's own fine code where it is not the deck's. ngspice takes up an
    altered delvtrand of an OSDI device at the next analysis only (not on resuming a paused
    transient), so each seed runs its own transient."""
    stop = delay + (skip + WAVEFRONTS + TAIL_PERIODS) * PERIOD
    lines = deck_head(f"line with mismatch at coarse {coarse}, fine {fine}", coarse, fine, {})

    # The transient starts from an operating point with every node held at its state, not under
    # uic, because .ic can't reach the devices' internal drain nodes: from 0 V they pulled vreg
    # down by 56 mV in the first 0.4 ns.
    lines.append(f".param delay={delay:.9e}")
    lines.append(ic_line(state))
    lines += [".options num_threads=1", f".save {' '.join(SAVED)}", ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for seed, shifts in draws.items():
        first = next(iter(shifts))
        lines += mismatch.alter_lines(shifts)
        if fines:
            lines += [f"alter {line}" for line in lockfind.code_lines(coarse, fines.get(seed, fine))]
        lines += [f"tran 0.5p {stop:.6e} 0 1p",
                  f"echo \"delvtrand_{seed} = $&@n.{first}[delvtrand]\"",
                  f"wrdata seed_{seed}.dat {' '.join(SAVED)}",
                  "destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines), stop


def tap_waves(data):
    return {k: (data["time"], data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in range(mismatch.TAPS + 1)}


def run_seeds(name, coarse, fine, state, draws, delay, skip, folder, fines=None):
    """Spacings (ps) and drifts of each seed, and the run's points, simulated ns and CPU seconds."""
    text, stop = seed_deck(coarse, fine, state, draws, delay, skip, fines)
    before = ngspice.cpu_seconds()
    log = ngspice.run_deck(text, name, folder)
    cpu = ngspice.cpu_seconds() - before
    readback = ngspice.read_measures(log, [f"delvtrand_{seed}" for seed in draws])
    spacings, drifts, points = {}, {}, 0
    for seed, shifts in draws.items():
        expected = next(iter(shifts.values()))
        # ngspice echoes six significant digits
        if abs(readback[f"delvtrand_{seed}"] - expected) > 1e-5 * abs(expected) + 1e-12:
            raise SimulationError(f"seed {seed}: delvtrand reads {readback[f'delvtrand_{seed}']:.4g} where "
                                  f"{expected:.4g} was set")
        data = ngspice.read_wrdata(Path(folder) / f"seed_{seed}.dat", SAVED)
        points += data["time"].size
        rows = mismatch.wavefront_spacings(tap_waves(data), PERIOD, delay + skip * PERIOD, WAVEFRONTS)
        spacings[seed] = mismatch.spacings_ps(rows)
        drifts[seed] = mismatch.drift_ps(rows)
    return spacings, drifts, points, len(draws) * stop * 1e9, cpu


def errors_text(errors):
    return " ".join(f"{error:+.2f}" for error in errors)


def main():
    corner = ngspice.corner()
    folder = corner.folder / "mismatch"
    coarse, fine, _ = fixed.first_guess(corner.name, FREQUENCY)
    sigma = corner.params.get("vt_sigma")
    if sigma is None:
        raise SimulationError("the corner gives no vt_sigma")
    devices = mismatch.line_devices(ngspice.netlist_text())
    fins = sorted({count for _, count in devices})
    note(f"# clock {FREQUENCY / 1e9:g} GHz, lock searched from coarse {coarse}, fine {fine}; delvtrand on "
         f"{len(devices)} devices of dll_line, seeds {', '.join(str(seed) for seed in SEEDS)} (numpy default_rng), "
         f"seed 0 nominal")
    note("# sigma of delvtrand by fins: " + ", ".join(f"{count} fin{'s' * (count > 1)} {sigma / np.sqrt(count) * 1e3:.2f} mV"
                                                     for count in fins))

    # nominal line to its lock
    op = regulator.operating_point(corner, coarse, LINE_CURRENT_A, folder / "op")
    before = ngspice.cpu_seconds()
    lock, record, state_time, state = settle_to_lock(coarse, fine, op, folder)
    lock_cpu = ngspice.cpu_seconds() - before
    lsb = lock.lsb()
    delay = restart_delay(state_time)
    settled = mismatch.spacings_ps(mismatch.wavefront_spacings(tap_waves(record), PERIOD,
                                                               state_time - 3.5 * PERIOD, WAVEFRONTS))
    held = record["time"] >= state_time - 4 * PERIOD
    note(f"# settling run: {state_time * 1e9:.3f} ns, {lock_cpu:.0f} CPU s ({lock_cpu / (state_time * 1e9):.1f} s a ns), "
         f"measured LSB {lsb * 1e12:+.3f} ps, vreg {np.mean(record['v(vreg)'][held]) * 1e3:.1f} mV over the last "
         f"4 periods; the seeds restart with the clock's edge at {delay * 1e12:.2f} ps")

    # seeds at the nominal lock
    draws = {seed: mismatch.draw(devices, seed, sigma) for seed in (0, *SEEDS)}
    spacings, drifts, points, simulated, seeds_cpu = run_seeds("seeds", lock.coarse, lock.fine, state, draws, delay,
                                                               SKIP_PERIODS, folder)
    fixed_errors = {seed: mismatch.spacing_errors_ps(spacings[seed], PERIOD) for seed in draws}
    own_errors = {seed: mismatch.own_lock_errors_ps(spacings[seed], PERIOD) for seed in draws}
    line_errors = {seed: mismatch.line_error_ps(spacings[seed], PERIOD) for seed in draws}

    # worst seeds again at their own codes
    checked = mismatch.worst_seeds(own_errors, SEEDS, CHECKED_SEEDS)
    longest = mismatch.longest_line(line_errors, SEEDS)
    if longest not in [seed for _, seed, _ in checked]:
        checked.append(mismatch.worst({longest: own_errors[longest]}))
    fines = {seed: mismatch.own_fine(lock.fine, line_errors[seed] * 1e-12, lsb) for _, seed, _ in checked}
    check_spacings, check_drifts, _, check_simulated, check_cpu = run_seeds(
        "check", lock.coarse, lock.fine, state, {seed: draws[seed] for seed in fines}, delay, CHECK_SKIP_PERIODS,
        folder, fines)
    rerun = {seed: mismatch.spacing_errors_ps(check_spacings[seed], PERIOD) for seed in fines}

    # results
    nominal = spacings[0]
    restart = max(abs(a - b) for a, b in zip(nominal, settled))
    note(f"# seed runs: {len(draws)} of {simulated / len(draws) * 1e3:.0f} ps, {WAVEFRONTS} wavefronts of each "
         f"polarity from {SKIP_PERIODS * PERIOD * 1e12:.0f} ps after the clock's first edge, {seeds_cpu:.0f} CPU s "
         f"({seeds_cpu / simulated:.1f} s a ns), {points / simulated:.0f} points a ns")
    for k, (spacing, error) in enumerate(zip(nominal, own_errors[0]), start=1):
        note(f"# nominal spacing from tap {k - 1} to tap {k}: {spacing:.2f} ps, error {error:+.2f} ps")
    note(f"# nominal line: tap 8 lags tap 0 by {sum(nominal):.2f} ps, period {PERIOD * 1e12:.2f} ps")
    note(f"# restart check: seed 0 against the settling run's last periods, largest difference {restart:.3f} ps")
    note(f"# largest drift of a spacing from the first wavefront to the last: {max(drifts.values()):.3f} ps "
         f"(seed {max(drifts, key=drifts.get)})")
    for seed in SEEDS:
        note(f"# seed {seed:2d}: line {line_errors[seed]:+.2f} ps; at coarse {lock.coarse}, fine {lock.fine} "
             f"{errors_text(fixed_errors[seed])} ps; at its own lock {errors_text(own_errors[seed])} ps")

    fixed_worst = mismatch.worst({seed: fixed_errors[seed] for seed in SEEDS})
    own_worst = mismatch.worst({seed: own_errors[seed] for seed in SEEDS})
    note(f"# worst at coarse {lock.coarse}, fine {lock.fine}: seed {fixed_worst[1]}, spacing from tap "
         f"{fixed_worst[2] - 1} to tap {fixed_worst[2]}, {fixed_errors[fixed_worst[1]][fixed_worst[2] - 1]:+.2f} ps")
    note(f"# worst at each seed's own lock: seed {own_worst[1]}, spacing from tap {own_worst[2] - 1} to tap "
         f"{own_worst[2]}, {own_errors[own_worst[1]][own_worst[2] - 1]:+.2f} ps")

    gaps = {}
    note(f"# check runs: {len(fines)} of {check_simulated / len(fines) * 1e3:.0f} ps, {WAVEFRONTS} wavefronts of each "
         f"polarity from {CHECK_SKIP_PERIODS * PERIOD * 1e12:.0f} ps, {check_cpu:.0f} CPU s, largest drift "
         f"{max(check_drifts.values()):.3f} ps")
    for corrected, seed, tap in checked:
        measured, _, measured_tap = mismatch.worst({seed: rerun[seed]})
        gaps[seed] = abs(measured - corrected)
        note(f"# check seed {seed:2d} at fine {fines[seed]}: line {mismatch.line_error_ps(check_spacings[seed], PERIOD):+.2f} ps, "
             f"errors {errors_text(rerun[seed])} ps; worst {measured:.2f} ps (tap {measured_tap - 1} to {measured_tap}) "
             f"against {corrected:.2f} ps corrected (tap {tap - 1} to {tap}), difference {gaps[seed]:.3f} ps, "
             f"bound {CHECK_BOUND_PS} ps")
    value = max(own_worst[0], *(mismatch.worst({seed: rerun[seed]})[0] for seed in rerun))

    over = [seed for seed, gap in gaps.items() if gap > CHECK_BOUND_PS]
    if over:
        note(f"# the correction misses the run at its own code by over {CHECK_BOUND_PS} ps for seed "
             f"{', '.join(str(seed) for seed in over)}, so every seed runs at its own fine code")
        check_lines = {seed: mismatch.line_error_ps(check_spacings[seed], PERIOD) for seed in fines}
        runs = {seed: {lock.fine: line_errors[seed] * 1e-12} for seed in SEEDS}
        judged = {seed: {lock.fine: fixed_errors[seed]} for seed in SEEDS}
        for seed in fines:
            runs[seed][fines[seed]] = check_lines[seed] * 1e-12
            judged[seed][fines[seed]] = rerun[seed]
        for round_ in range(OWN_ROUNDS + 1):
            wanted = {seed: code for seed in SEEDS
                      if (code := mismatch.next_own_fine(runs[seed], lsb)) is not None}
            if not wanted:
                break
            if round_ == OWN_ROUNDS:
                raise SimulationError(f"seed {', '.join(str(seed) for seed in wanted)} not at its own lock after "
                                      f"{OWN_ROUNDS} rounds of own-code runs")
            own_spacings, _, _, _, own_cpu = run_seeds(
                f"own_{round_}", lock.coarse, lock.fine, state, {seed: draws[seed] for seed in wanted}, delay,
                CHECK_SKIP_PERIODS, folder, wanted)
            note(f"# own-code round {round_}: {len(wanted)} seeds, {own_cpu:.0f} CPU s")
            for seed, code in wanted.items():
                runs[seed][code] = mismatch.line_error_ps(own_spacings[seed], PERIOD) * 1e-12
                judged[seed][code] = mismatch.spacing_errors_ps(own_spacings[seed], PERIOD)
        own_codes = {seed: mismatch.nearest_run(runs[seed]) for seed in SEEDS}
        for seed in SEEDS:
            code = own_codes[seed]
            note(f"# seed {seed:2d} at its own fine {code}: line {runs[seed][code] * 1e12:+.2f} ps, errors "
                 f"{errors_text(judged[seed][code])} ps")
        own_run_worst = mismatch.worst({seed: judged[seed][own_codes[seed]] for seed in SEEDS})
        note(f"# worst at each seed's own code: seed {own_run_worst[1]}, spacing from tap {own_run_worst[2] - 1} "
             f"to tap {own_run_worst[2]}, {own_run_worst[0]:.2f} ps")
        value = own_run_worst[0]
    ngspice.print_figure("own_code_runs", 1 if over else 0)

    ngspice.print_figure("spacing_error_ps", value)
    ngspice.print_figure("spacing_error_fixed_ps", fixed_worst[0])
    ngspice.print_figure("systematic_ps", mismatch.worst({0: own_errors[0]})[0])
    ngspice.print_figure("stage_spread_ps", float(np.ptp(nominal)))
    ngspice.print_figure("coarse", lock.coarse)
    ngspice.print_figure("fine", lock.fine)
    ngspice.print_figure("check_difference_ps", max(gaps.values()))
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    ngspice.run_bench(main, "mismatch", errors=(SimulationError, measure.MeasureError))
