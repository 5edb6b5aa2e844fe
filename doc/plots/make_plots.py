#!/usr/bin/env python3
"""Plots for the README: the line's tuning curve and the settling run's lock transient.

Usage: make_plots.py [--bands LINE_FOLDER [--corners tt ss ff] | --curve] [--settling LOOP_FOLDER [--corner C]]
LINE_FOLDER holds the line bench's run folders by corner (build/signoff/dll/spec/line of a signoff
run); their command logs are read into bands.csv beside this script, from which the tuning curve is
drawn. LOOP_FOLDER is one loop bench run folder holding settling.txt and the bench's command.log,
whose figures place the two detectors' turns."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dllbench import ngspice, settling  # noqa: E402

HERE = Path(__file__).resolve().parent


BAND = re.compile(r"^# band\s+(\d+): +([\d.]+) to +([\d.]+) ps")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
TURNS = ("settling_turn_ps", "static_phase_error_signed_ps")


def bands_from_logs(folder, corners):
    """bands.csv from the band lines that the line bench writes to its command log at each corner."""
    rows = []
    for corner in corners:
        log = Path(folder) / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"no line bench log at {log}")
        found = [match.groups() for match in map(BAND.match, log.read_text(errors="replace").splitlines()) if match]
        if not found:
            raise SystemExit(f"{log} holds no band lines")
        rows += [(corner, *values) for values in found]
    with (HERE / "bands.csv").open("w") as out:
        out.write(f"# made by doc/plots/make_plots.py from the line bench's command logs ({', '.join(corners)}) of a signoff run\n")
        out.write("corner,coarse,fine0_ps,fine63_ps\n")
        out.writelines(",".join(row) + "\n" for row in rows)


def measured_runs(rows):
    """{code: (fine 0, fine 63)} of one corner's rows, the last row of a code run twice kept, split
    into runs of neighbouring codes, so that no line is drawn across codes that no run measured."""
    ends = {int(row["coarse"]): (float(row["fine0_ps"]), float(row["fine63_ps"])) for row in rows}
    runs = []
    for code in sorted(ends):
        if runs and code == runs[-1][-1] + 1:
            runs[-1].append(code)
        else:
            runs.append([code])
    return ends, runs


def tuning_curve():
    lines = [line for line in (HERE / "bands.csv").open() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    for corner, colour in (("tt", "C0"), ("ss", "C3"), ("ff", "C2")):
        ends, runs = measured_runs([row for row in rows if row["corner"] == corner])
        codes = sorted(ends)
        axes.vlines(codes, [ends[code][0] for code in codes], [ends[code][1] for code in codes], colors=colour,
                    linewidth=4, alpha=0.6)
        for k, run in enumerate(runs):
            axes.plot(run, [ends[code][0] for code in run], "o-", color=colour, markersize=3,
                      label=corner if k == 0 else None)
    for period in (1e12 / 3.2e9, 1e12 / 4.8e9):
        axes.axhline(period, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("coarse code")
    axes.set_ylabel("line delay (ps), fine 0 to 63")
    axes.set_title("Delay line bands measured (schematic, line bench)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(HERE / "tuning_curve.png")


def run_figures(text, names):
    """The last value of each named figure in a bench's log; a missing or garbled one stops the plot."""
    found = {match[1]: match[2] for match in map(FIGURE.match, text.splitlines()) if match and match[1] in names}
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise SystemExit(f"the loop bench's log gives no figure {name}") from None
        if not np.isfinite(values[name]):
            raise SystemExit(f"the loop bench's log gives {name} = {found[name]}")
    return values


def lock_transient(folder, corner):
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise SystemExit(f"no loop bench log at {log}")
    turn, whole = (run_figures(log.read_text(errors="replace"), TURNS)[name] for name in TURNS)
    saved = ["v(t0p)", "v(t0n)", "v(t8p)", "v(t8n)", "v(vreg)", "v(vbn)", "v(early)",
             *(f"v({name})" for name in settling.COSIM_OUTPUTS)]
    data = ngspice.read_wrdata(Path(folder) / "settling.txt", saved)
    vdd = float(np.max(data["v(dac_en)"]))
    result = settling.analyse(data, vdd, 1 / 4.8e9, float(data["time"][-1]))
    t = result.trace["time"] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=110, sharex=True)
    upper.plot(t, result.trace["fine"], color="C0")
    upper.set_ylabel("fine code")
    if result.locked:
        upper.axvline(result.locked_at * 1e9, color="C2", linestyle="--", label="LOCKED")
        upper.legend()
    # The error is drawn from TRACK on, because before the warm start reaches the line it lies tens of
    # ps off and would hide the few ps between the two detectors' turns.
    tracking = np.flatnonzero(result.trace["state"] == settling.TRACK)
    if not tracking.size:
        raise SystemExit(f"the settling run in {folder} never reached TRACK")
    shown = result.phase_times >= result.trace["time"][tracking[0]]
    lower.plot(result.phase_times[shown] * 1e9, result.phase_errors[shown] * 1e12, ".", markersize=2, color="C3",
               label="settling run, behavioural tap 8")
    lower.axhline(turn, color="C1", linestyle="--", linewidth=1,
                  label=f"settling deck's detector turns ({turn:+.2f} ps)")
    lower.axhline(whole, color="C0", linestyle=":", linewidth=1.5,
                  label=f"whole IP's detector turns ({whole:+.2f} ps, its static error)")
    lower.legend(fontsize=7, loc="best")
    lower.set_ylabel("tap 8 error (ps)")
    lower.set_xlabel("time (ns)")
    upper.set_title(f"Settling run at {corner}, 4.8 GHz (behavioural line and tap 8, RTL in d_cosim)", fontsize=10)
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient.png")
    return figure


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bands", type=Path)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--settling", type=Path)
    parser.add_argument("--corner", default="tt", help="the settling run's corner, for the title")
    parser.add_argument("--curve", action="store_true", help="draw the tuning curve from bands.csv as it stands")
    args = parser.parse_args()
    if args.bands:
        bands_from_logs(args.bands, args.corners)
    if args.bands or args.curve:
        tuning_curve()
    if args.settling:
        lock_transient(args.settling, args.corner)
