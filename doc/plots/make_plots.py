#!/usr/bin/env python3
"""Plots for the README: the line's tuning curve and the settling run's lock transient.

Usage: make_plots.py [--bands LINE_FOLDER [--corners tt ss ff] | --curve] [--settling LOOP_FOLDER]
LINE_FOLDER holds the line bench's run folders by corner (build/signoff/dll/spec/line of a signoff
run); their command logs are read into bands.csv beside this script, from which the tuning curve is
drawn. LOOP_FOLDER is one loop bench run folder holding settling.txt."""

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


def lock_transient(folder):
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
    # before the warm start reaches the line the codes are still at reset, far off scale
    shown = result.phase_times > 15e-9
    lower.plot(result.phase_times[shown] * 1e9, result.phase_errors[shown] * 1e12, ".", markersize=2, color="C3")
    lower.set_ylabel("tap 8 error (ps)")
    lower.set_xlabel("time (ns)")
    upper.set_title("Settling run at tt, 4.8 GHz (behavioural line, RTL in d_cosim)")
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bands", type=Path)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--settling", type=Path)
    parser.add_argument("--curve", action="store_true", help="draw the tuning curve from bands.csv as it stands")
    args = parser.parse_args()
    if args.bands:
        bands_from_logs(args.bands, args.corners)
    if args.bands or args.curve:
        tuning_curve()
    if args.settling:
        lock_transient(args.settling)
