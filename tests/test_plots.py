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


def test_a_data_file_must_name_its_run(tmp_path, monkeypatch):
    plots = load()
    monkeypatch.setattr(plots, "HERE", tmp_path)
    (tmp_path / "bands.csv").write_text("corner,coarse,fine0_ps,fine63_ps\ntt,0,300,360\n")
    with pytest.raises(SystemExit, match="names no CI or release run"):
        plots.tuning_curve()
    (tmp_path / "bands.csv").write_text(f"{plots.GENERATED} from logs of the CI run of abc1234\n"
                                        "corner,coarse,fine0_ps,fine63_ps\ntt,0,300,360\nss,0,330,390\nff,0,280,340\n")
    assert "CI run of abc1234" in plots.tuning_curve().axes[0].get_title()
    (tmp_path / "bands.csv").write_text(f"{plots.GENERATED} from logs of the release run of def5678\n"
                                        "corner,coarse,fine0_ps,fine63_ps\ntt,0,300,360\nss,0,330,390\nff,0,280,340\n")
    assert "release run of def5678" in plots.tuning_curve().axes[0].get_title()
    (tmp_path / "bands.csv").write_text(f"{plots.GENERATED} from logs of the design run of def5678\n"
                                        "corner,coarse,fine0_ps,fine63_ps\ntt,0,300,360\n")
    with pytest.raises(SystemExit, match="names no CI or release run"):
        plots.tuning_curve()


# noise by source

CONTRIBUTORS = ("frequency_ghz,contributor,jitter_rms_ps,share\n"
                "3.2,bias xdac.ndio,0.4,0.64\n3.2,line ntail x9,0.3,0.36\n"
                "4.8,bias xdac.ndio,0.1,0.2\n4.8,line ntail x9,0.2,0.8\n")


def test_contributors_read_each_source_and_share():
    table = load().read_contributors(CONTRIBUTORS)
    assert table == {3.2: {"bias xdac.ndio": (0.4, 0.64), "line ntail x9": (0.3, 0.36)},
                     4.8: {"bias xdac.ndio": (0.1, 0.2), "line ntail x9": (0.2, 0.8)}}


@pytest.mark.parametrize("text", [
    "",
    CONTRIBUTORS.replace("jitter_rms_ps", "jitter"),
    CONTRIBUTORS.replace("0.4,0.64", "0.4,0.36").replace("0.3,0.36", "0.3,0.64"),  # shares swapped
    CONTRIBUTORS.replace("0.4,0.64", "0.8,0.64"),  # one jitter doubled
    CONTRIBUTORS.replace("0.4,0.64", "0.4,nan"),
    CONTRIBUTORS.replace("0.4,0.64", "-0.4,0.64"),
    CONTRIBUTORS.replace("0.4,0.64", "0.4"),
    CONTRIBUTORS + "3.2,line ntail x9,0.3,0.36\n",
])
def test_contributors_refuse_a_missing_or_garbled_table(text):
    with pytest.raises(SystemExit):
        load().read_contributors(text)


def test_noise_shares_copy_each_corner_and_plot_its_shares(tmp_path, monkeypatch):
    plots = load()
    monkeypatch.setattr(plots, "HERE", tmp_path / "plots")
    (tmp_path / "plots").mkdir()
    for corner in ("tt", "ff"):
        (tmp_path / "run" / corner / "noise").mkdir(parents=True)
        (tmp_path / "run" / corner / "noise" / "contributors.csv").write_text(CONTRIBUTORS)
    (tmp_path / "plots" / "noise_contributors_old_tt.csv").write_text("stale")
    plots.noise_copies(tmp_path / "run", ["tt", "ff"], "abc1234")
    assert sorted(path.name for path in (tmp_path / "plots").iterdir()) == [
        "noise_contributors_abc1234_ff.csv", "noise_contributors_abc1234_tt.csv"]

    figure = plots.noise_shares(["tt", "ff"])
    slow = figure.axes[0]
    assert slow.get_legend_handles_labels()[1] == ["tt: 0.500 ps rms", "ff: 0.500 ps rms"]
    assert [label.get_text() for label in slow.get_yticklabels()] == [
        "line ntail x9", "bias xdac.ndio", "all other sources"]
    # ntail leads on its 80% at 4.8 GHz; at 3.2 GHz it holds 36% and ndio 64%
    widths = [bar.get_width() for bar in slow.patches[:3]]
    assert widths == pytest.approx([36, 64, 0])
    assert "estimate" in figure.texts[0].get_text() and "CI run of abc1234" in figure.texts[0].get_text()


def test_noise_copies_refuse_a_missing_table(tmp_path, monkeypatch):
    plots = load()
    monkeypatch.setattr(plots, "HERE", tmp_path)
    with pytest.raises(SystemExit, match="no noise bench table"):
        plots.noise_copies(tmp_path / "run", ["tt"], "abc1234")


# strike recovery

PERIOD = 1 / 4.8e9
SETTLED = 0.1e-9 + 10 * PERIOD


def strike_log(cycles=3, excursion="6.00"):
    first = SETTLED + 1.25 * PERIOD
    second = SETTLED + 11.75 * PERIOD
    return (f"# 4g8 vbn vbn +5 fC at phase 0.25 ({first * 1e9:.4f} ns): 0 cycles, largest excursion 0.00 ps, "
            "0 edges lost or added, vreg 0.5945 to 0.5997 V, vbn 0.3526 to 0.4100 V\n"
            f"# 4g8 dac iref +5 fC at phase 0.75 ({second * 1e9:.4f} ns): {cycles} cycles, largest excursion "
            f"{excursion} ps, 0 edges lost or added, vreg 0.5941 to 0.6012 V, vbn 0.3267 to 0.3670 V\n"
            "coarse_4g8 = 9\n"
            f"# worst: {cycles} cycles after +5 fC on iref (dac) at phase 0.75, 4.8 GHz\n"
            f"recovery_cycles = {cycles}\n")


def strike_data(late_ps, vdd=0.6):
    """Taps k/8 of a period apart; after the second strike every tap runs late_ps late, ramped in over
    half a period, held to two periods and ramped out by two and a half."""
    at = SETTLED + 11.75 * PERIOD
    t = np.arange(0, at + 11 * PERIOD, 0.5e-12)
    late = late_ps * 1e-12 * np.interp(t, at + PERIOD * np.array([0, 0.5, 2, 2.5]), [0, 1, 1, 0])
    data = {"time": t}
    for tap in range(9):
        phase = np.mod(t - late - tap * PERIOD / 8, PERIOD) / PERIOD
        wave = vdd / 2 * (1 + np.clip(8 * np.sin(2 * np.pi * phase), -1, 1))
        data[f"v(t{tap}p)"], data[f"v(t{tap}n)"] = wave, vdd - wave
    return data


def test_strike_cases_read_every_strike_and_the_worst():
    cases, worst = load().strike_cases(strike_log())
    assert [(case["node"], case["sign"], case["phase"], case["cycles"]) for case in cases] == [
        ("vbn", 1, 0.25, 0), ("iref", 1, 0.75, 3)]
    assert worst is cases[1] and worst["excursion_ps"] == 6.0
    assert worst["at"] == pytest.approx(SETTLED + 11.75 * PERIOD, abs=0.06e-12)


@pytest.mark.parametrize("text", [
    "",
    strike_log().replace("# worst", "# best"),
    strike_log().replace("on iref (dac)", "on t4p (signal)"),
    strike_log().replace("at phase 0.75 (", "at phase x (", 1),
    strike_log() + "# worst: 4 cycles after +5 fC on iref (dac) at phase 0.75, 4.8 GHz\n",
])
def test_strike_cases_refuse_a_missing_or_garbled_log(text):
    with pytest.raises(SystemExit):
        load().strike_cases(text)


@pytest.mark.parametrize("late_ps", [6.0, -6.0])
def test_worst_recovery_gives_each_tap_its_own_deviation(late_ps):
    rows, worst = load().worst_recovery(strike_log(excursion=f"{abs(late_ps):.2f}"), strike_data(late_ps))
    assert worst["node"] == "iref"
    assert {row[0] for row in rows} == set(range(9)) and {row[1] for row in rows} == {"rise", "fall"}
    deviations = np.array([row[3] for row in rows])
    assert deviations[np.argmax(np.abs(deviations))] == pytest.approx(late_ps, abs=0.05)
    held = [row[3] for row in rows if 0.6 < row[2] < 1.9]
    assert held and np.allclose(held, late_ps, atol=0.05)
    assert all(abs(row[3]) < 0.05 for row in rows if row[2] < 0 or row[2] > 2.6)


def test_worst_recovery_refuses_a_record_that_is_not_the_logged_run():
    plots = load()
    with pytest.raises(SystemExit, match="where the log gives 2"):
        plots.worst_recovery(strike_log(cycles=2), strike_data(6.0))
    with pytest.raises(SystemExit, match="where the log gives"):
        plots.worst_recovery(strike_log(excursion="12.00"), strike_data(6.0))


def test_strike_record_writes_the_worst_strike_and_plots_it(tmp_path, monkeypatch):
    plots = load()
    monkeypatch.setattr(plots, "HERE", tmp_path / "plots")
    (tmp_path / "plots").mkdir()
    folder = tmp_path / "run" / "tt"
    (folder / "strike" / "4g8").mkdir(parents=True)
    (folder / "command.log").write_text(strike_log())
    data = strike_data(6.0)
    np.savetxt(folder / "strike" / "4g8" / "strike.dat", np.column_stack(list(data.values())),
               header=" ".join(data), comments="")
    plots.strike_record(tmp_path / "run", ["tt"], "abc1234")
    record = tmp_path / "plots" / "strike_recovery_abc1234.csv"
    assert plots.named_run(record) == "CI run of abc1234"
    figure = plots.strike_recovery(["tt"])
    assert figure.axes[0].get_title() == "tt: +5 fC on iref at phase 0.75, 3 cycles"
    assert (tmp_path / "plots" / "strike_recovery.png").is_file()


def test_strike_record_without_its_run_stops(tmp_path, monkeypatch):
    plots = load()
    monkeypatch.setattr(plots, "HERE", tmp_path)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text(strike_log())
    with pytest.raises(SystemExit):
        plots.strike_record(tmp_path, ["tt"], "abc1234")
