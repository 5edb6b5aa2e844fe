"""The plots: the tuning curve joins only measured codes, and the lock transient names both detectors' turns."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots" / "make_plots.py"


def load():
    spec = importlib.util.spec_from_file_location("make_plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rows(*entries):
    return [{"coarse": str(code), "fine0_ps": str(short), "fine63_ps": str(long)} for code, short, long in entries]


def test_measured_runs_split_at_gaps_and_keep_the_last_of_a_code():
    plots = load()
    ends, runs = plots.measured_runs(rows((1, 310.0, 360.0), (0, 344.0, 404.0), (2, 288.0, 339.0), (31, 137.0, 158.0),
                                         (1, 315.0, 370.0)))
    assert runs == [[0, 1, 2], [31]]
    assert ends[1] == (315.0, 370.0)
    assert plots.measured_runs(rows((5, 1.0, 2.0), (7, 1.0, 2.0)))[1] == [[5], [7]]
    assert plots.measured_runs([]) == ({}, [])


CASES = Path(__file__).resolve().parent / "cases"


def test_run_figures_take_the_last_value_of_each():
    plots = load()
    text = (CASES / "loop_command.log").read_text()
    assert plots.run_figures(text, plots.TURNS) == {"settling_turn_ps": 4.14, "static_phase_error_signed_ps": 1.53}
    assert plots.run_figures("static_phase_error_signed_ps = -0.8\nsettling_turn_ps = 2\n", plots.TURNS) == {
        "settling_turn_ps": 2.0, "static_phase_error_signed_ps": -0.8}


@pytest.mark.parametrize("text", ["settling_turn_ps = 4.14\n",
                                  "settling_turn_ps = 4.14\nstatic_phase_error_signed_ps = nan\n",
                                  "settling_turn_ps = early\nstatic_phase_error_signed_ps = 1.5\n", ""])
def test_run_figures_refuse_a_missing_or_garbled_turn(text):
    with pytest.raises(SystemExit):
        load().run_figures(text, load().TURNS)


def settling_record(path, error_ps, period=1 / 4.8e9, vdd=0.7, stop=40e-9):
    """A settling.txt whose tap 8 runs error_ps late of one period behind tap 0 from 9 ns on, and far
    early before, with the controller in reset to 10 ns, TRACK to 30 ns and LOCKED after."""
    t = np.arange(0, stop, 0.5e-12)

    def clock(delay):
        phase = np.mod(t - delay, period) / period
        return vdd * np.clip(np.minimum(phase, 0.5 - phase) * 40 + 0.5, 0, 1)

    late = np.where(t < 9e-9, -60e-12, error_ps * 1e-12)
    tap0, tap8 = clock(0.0), clock(late)
    state = np.where(t < 10e-9, 0, np.where(t < 30e-9, 3, 4))
    columns = {"time": t, "v(t0p)": tap0, "v(t0n)": vdd - tap0, "v(t8p)": tap8, "v(t8n)": vdd - tap8,
               "v(vreg)": np.full_like(t, 0.6), "v(vbn)": np.full_like(t, 0.35), "v(early)": np.zeros_like(t)}
    for name in ("c4", "c3", "c2", "c1", "c0", "f5", "f4", "f3", "f2", "f1", "f0", "ldo_en", "lol", "cal_fail"):
        columns[f"v({name})"] = np.zeros_like(t)
    columns["v(dac_en)"] = np.full_like(t, vdd)
    columns["v(locked)"] = vdd * (state == 4)
    for bit, name in enumerate(("s0", "s1", "s2")):
        columns[f"v({name})"] = vdd * ((state >> bit) & 1)
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


def test_lock_transient_names_its_run_and_both_turns(tmp_path, monkeypatch):
    plots = load()
    monkeypatch.setattr(plots, "HERE", tmp_path)
    (tmp_path / "command.log").write_text((CASES / "loop_command.log").read_text())
    settling_record(tmp_path / "settling.txt", 3.0)
    figure = plots.lock_transient(tmp_path, "ss")
    lower = figure.axes[1]
    labels = lower.get_legend_handles_labels()[1]
    assert labels == ["settling run, behavioural tap 8", "settling deck's detector turns (+4.14 ps)",
                      "whole IP's detector turns (+1.53 ps, its static error)"]
    assert "at ss" in figure.axes[0].get_title()
    # the error is drawn from TRACK on, where it reads its own 3 ps
    errors = lower.lines[0].get_ydata()
    assert len(errors) > 100 and np.allclose(errors, 3.0, atol=0.4)
    assert (tmp_path / "lock_transient.png").is_file()


def test_lock_transient_without_the_turns_stops(tmp_path, monkeypatch):
    plots = load()
    monkeypatch.setattr(plots, "HERE", tmp_path)
    (tmp_path / "command.log").write_text("settling_locked = 1\n")
    settling_record(tmp_path / "settling.txt", 3.0)
    with pytest.raises(SystemExit, match="settling_turn_ps"):
        plots.lock_transient(tmp_path, "tt")
    assert not (tmp_path / "lock_transient.png").exists()
