#!/usr/bin/env python3
"""Line bench: range, band overlap and fine step of the delay line at one corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dllbench import line, measure, ngspice, regulator  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402

LOCK_SHORTEST_PS = 1e12 / 4.8e9
LOCK_LONGEST_PS = 1e12 / 3.2e9
MARGIN_PS = 25.0
RERUN_PCT = 3.0
PASSES = 3
FIRST_GUESS_PS = (330.0, 400.0)
LINE_CURRENT_GUESS_A = 0.75e-3
LAST_GUESS_PS = (135.0, 165.0)


def main():
    corner = ngspice.corner()
    folder = corner.folder / "line"

    # Both ends of the end bands and of every band that reaches the lock range, each with the
    # clock period near its own delay as in lock. A band whose delay lands more than RERUN_PCT
    # from the period it was run at, or whose edges disagree, is run again at the measured period.
    runs = {}
    table = {}

    def estimate(coarse):
        below = [code for code in table if code < coarse]
        above = [code for code in table if code > coarse]
        if below and above:
            low, high = max(below), min(above)
            share = (coarse - low) / (high - low)
            return tuple(table[low][end] + share * (table[high][end] - table[low][end]) for end in (0, 1))
        if below or above:
            return LAST_GUESS_PS if coarse == 31 else (table[max(below)] if below else table[min(above)])
        return FIRST_GUESS_PS

    # The line's current at a code sets the regulator's operating point, so it is taken from the
    # nearest band measured, scaled by the clock. An error in it only moves the start of the run,
    # which the first setting waits out and the spread of the edges checks.
    currents = {}
    previous_op = {}

    def current_estimate(coarse, frequency):
        if not currents:
            return LINE_CURRENT_GUESS_A * frequency / 4.8e9
        nearest = min(currents, key=lambda code: abs(code - coarse))
        current, at = currents[nearest]
        return current * frequency / at

    def operating_point(coarse, current, band):
        start = regulator.operating_point(corner, coarse, current, band, guess=previous_op.get("last"))
        previous_op["last"] = start
        return start

    def evaluate(coarse):
        guess = estimate(coarse)
        current = current_estimate(coarse, 1e12 / guess[1])
        measured, run, frequency = line.band_ends(coarse, guess, current, folder, operating_point, PASSES, RERUN_PCT,
                                                  MARGIN_PS)
        currents[coarse] = (run["supply_a"], frequency)
        table[coarse] = measured
        runs[coarse] = run
        return measured

    found, lock = line.lock_bands(evaluate, LOCK_SHORTEST_PS, LOCK_LONGEST_PS)
    table = found
    bands = [(coarse, *table[coarse]) for coarse in sorted(table)]
    for coarse, short, long in bands:
        supply = runs[coarse]
        print(f"# band {coarse:2d}: {short:7.2f} to {long:7.2f} ps, tail {supply['tail_a'] * 1e6:.0f} uA at 0.3 V, "
              f"line {supply['supply_a'] * 1e3:.3f} mA and vreg {supply['vreg_v']:.4f} V at fine 63", file=sys.stderr)

    seconds = [(coarse, short * 1e-12, long * 1e-12) for coarse, short, long in bands]
    f_low, _ = measure.range_ghz(seconds[:1])
    _, f_high = measure.range_ghz(seconds[-1:])
    overlap = measure.band_overlap_pct([(coarse, *table[coarse]) for coarse in lock], LOCK_SHORTEST_PS, LOCK_LONGEST_PS)

    # Carries and bit weights of the slowest lock band, whose steps are the largest
    slowest = lock[0]
    short, long = table[slowest]
    folder_weights = folder / f"weights_{slowest}"
    start = regulator.operating_point(corner, slowest, current_estimate(slowest, 1e12 / short), folder_weights,
                                      guess=previous_op.get("last"))
    weights = line.fine_weights(slowest, table[slowest], folder_weights, start, longest_ps=long * 1.1 + MARGIN_PS)
    found, (step, edge, code) = measure.edge_fine_steps({"rise": weights["carries_rise_ps"], "fall": weights["carries_fall_ps"],
                                                         "mean": weights["carries_ps"]})
    zeros = [delay for fine, delay in zip(weights["codes"], weights["delays_ps"]) if fine == 0]
    print(f"# band {slowest} carries ps: " + " ".join(f"{top - 1}-{top} {carry:.3f}" for top, carry in weights["carries_ps"].items())
          + ", bit weights ps: " + " ".join(f"{weight:.3f}" for weight in weights["weights_ps"])
          + f", largest step {step:.3f} ps ({edge}) after fine {code}", file=sys.stderr)
    for name in ("rise", "fall"):
        print(f"# band {slowest} {name} carries ps: " + " ".join(f"{top - 1}-{top} {carry:.3f}" for top, carry in
                                                                 weights[f"carries_{name}_ps"].items()), file=sys.stderr)
    print(f"# band {slowest} fine 0 from {zeros[0]:.2f} to {zeros[-1]:.2f} ps, vreg "
          f"{min(weights['vreg_v']):.4f} to {max(weights['vreg_v']):.4f} V over the settings", file=sys.stderr)

    ngspice.print_figure("f_low_ghz", f_low)
    ngspice.print_figure("f_high_ghz", f_high)
    ngspice.print_figure("band_overlap_pct", overlap)
    ngspice.print_figure("fine_step_ps", step)
    for name in ("rise", "fall", "mean"):
        ngspice.print_figure(f"fine_step_{name}_ps", found[name][0])

    # vreg and the line current near lock at both ends of the range
    for label, frequency in (("3g2", 3.2e9), ("4g8", 4.8e9)):
        target = 1e12 / frequency
        coarse = min(lock, key=lambda code: abs(0.5 * sum(table[code]) - target))
        start = regulator.operating_point(corner, coarse, current_estimate(coarse, frequency), folder / f"supply_{label}",
                                          guess=previous_op.get("last"))
        run = line.line_delays([(coarse, 32)], frequency, folder / f"supply_{label}",
                               longest_ps=max(table[coarse][1], target) * 1.1 + MARGIN_PS, start={coarse: start})
        supply = run["runs"][coarse]
        print(f"# {label}: coarse {coarse} fine 32, {run['delays_ps'][0]:.2f} ps, line {supply['supply_a'] * 1e3:.3f} mA, "
              f"vreg {supply['vreg_start_v']:.4f} V at the start and {supply['vreg_v']:.4f} V at the end", file=sys.stderr)
        ngspice.print_figure(f"vreg_{label}_v", supply["vreg_v"])
        print(f"# {label}: stage delays ps " + " ".join(f"{delay:.2f}" for delay in supply["stage_delays_ps"]),
              file=sys.stderr)
        if label == "4g8":
            for stage, delay in enumerate(supply["stage_delays_ps"]):
                ngspice.print_figure(f"stage{stage}_ps", delay)

    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
