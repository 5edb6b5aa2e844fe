import stat
from pathlib import Path

import numpy as np
import pytest

from dllbench import ngspice
from dllbench.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"

ENVIRON = {
    "SIGNOFF_HEADER": "/run/tt/header.spice",
    "SIGNOFF_NETLIST": "/run/tt/cells.spice",
    "SIGNOFF_DIR": "/run/tt",
    "SIGNOFF_CORNER": "tt",
    "SIGNOFF_PROCESS": "tt",
    "SIGNOFF_VDD": "0.7",
    "SIGNOFF_TEMP": "-40",
    "SIGNOFF_CFAC": "1.1",
    "SIGNOFF_VT_SIGMA": "0.012",
    "SIGNOFF_SEED": "",
    "SIGNOFF_RES": "None",
    "HOME": "/root",
}


# corner

def test_corner_reads_environment():
    corner = ngspice.corner(ENVIRON)
    assert corner.name == "tt"
    assert corner.vdd == 0.7
    assert corner.temp == -40.0
    assert corner.params == {"cfac": 1.1, "vt_sigma": 0.012}
    assert corner.folder == Path("/run/tt")


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_corner_missing_file_raises(key):
    environ = {name: value for name, value in ENVIRON.items() if name != key}
    with pytest.raises(SimulationError, match=key):
        ngspice.corner(environ)


def test_corner_garbled_param_raises():
    with pytest.raises(SimulationError, match="SIGNOFF_CFAC"):
        ngspice.corner(ENVIRON | {"SIGNOFF_CFAC": "1.1x"})
    with pytest.raises(SimulationError, match="SIGNOFF_VDD"):
        ngspice.corner(ENVIRON | {"SIGNOFF_VDD": "nan"})


def test_header_lines():
    assert ngspice.header_lines(ENVIRON) == [".include '/run/tt/header.spice'", ".include '/run/tt/cells.spice'"]
    with pytest.raises(SimulationError):
        ngspice.header_lines({"SIGNOFF_HEADER": "/run/tt/header.spice"})


# logs

def test_read_measures_real_log():
    values = ngspice.read_measures(CASES / "rc_sample.log", ["delay", "PEAK"])
    assert values == {"delay": pytest.approx(6.922761e-11, rel=1e-9), "peak": pytest.approx(0.9827943, rel=1e-9)}


def test_read_measures_failed_measure_raises():
    with pytest.raises(SimulationError, match="late"):
        ngspice.read_measures(CASES / "measure_failed.log")


def test_read_measures_garbled_and_missing(tmp_path):
    log = tmp_path / "garbled.log"
    log.write_text("No. of Data Rows : 10\ndelay               =  6.9227x1e-11 targ=  1.7e-10\n")
    with pytest.raises(SimulationError, match="garbled"):
        ngspice.read_measures(log)

    log.write_text("No. of Data Rows : 10\nStack = 0 bytes.\n")
    with pytest.raises(SimulationError, match="no measures"):
        ngspice.read_measures(log)

    with pytest.raises(SimulationError, match="no measure width"):
        ngspice.read_measures(CASES / "rc_sample.log", ["width"])
    with pytest.raises(SimulationError, match="no log"):
        ngspice.read_measures(tmp_path / "absent.log")


def test_read_measures_complex_value(tmp_path):
    log = tmp_path / "ac.log"
    log.write_text("gain                =  -3.010300e+00,0.000000e+00\n")
    assert ngspice.read_measures(log) == {"gain": pytest.approx(-3.0103)}
    log.write_text("gain                =  -3.010300e+00,1.000000e+00\n")
    with pytest.raises(SimulationError):
        ngspice.read_measures(log)


def test_asap7_log_is_clean():
    assert ngspice.log_problems((CASES / "asap7_inverter.log").read_text()) == []
    assert ngspice.read_measures(CASES / "asap7_inverter.log", ["tpd"])["tpd"] == pytest.approx(7.05816e-12)


def test_log_problems():
    assert ngspice.log_problems((CASES / "rc_sample.log").read_text()) == []
    aborted = ngspice.log_problems((CASES / "abort_sample.log").read_text())
    assert any("Timestep too small" in line for line in aborted)
    assert "an analysis stopped with no data" in aborted
    assert any("failed!" in line for line in ngspice.log_problems((CASES / "measure_failed.log").read_text()))
    assert ngspice.log_problems("Circuit: error budget\nNo. of Data Rows : 5\n") == []
    assert ngspice.log_problems("Circuit: rc\n") == ["no analysis finished"]
    assert ngspice.log_problems("No. of Data Rows : 5\nERROR: fatal error in ngspice, exit(1)\n") != []


# wrdata

def test_read_wrdata_real_sample():
    data = ngspice.read_wrdata(CASES / "rc_sample.dat", ["v(in)", "out"])
    assert set(data) == {"time", "v(in)", "out"}
    assert data["time"].size == data["out"].size == 74
    assert data["time"][-1] == pytest.approx(1e-9)
    assert data["v(in)"].max() == 1.0
    assert np.all(np.diff(data["time"]) > 0)


def test_read_wrdata_names_as_typed():
    data = ngspice.read_wrdata(CASES / "names_sample.dat", ["v(in)", "out", "i(v1)", "v(in)-v(out)"])
    assert data["v(in)-v(out)"] == pytest.approx(data["v(in)"] - data["out"], abs=1e-7)
    assert data["i(v1)"].min() < 0
    with pytest.raises(SimulationError, match="no vector"):
        ngspice.read_wrdata(CASES / "names_sample.dat", ["v(out)-v(in)"])


@pytest.mark.parametrize("text, match", [
    ("", "fewer than two rows"),
    (" time v(out)\n", "fewer than two rows"),
    (" 0 1\n 1 2\n 2 3\n", "header"),
    (" time v(in)\n 0 1\n 1 2\n", "no vector out"),
    (" time v(out)\n 0 1\n 1 2 3\n", "columns"),
    (" time v(out)\n 0 1\n 1 abc\n", "not a number"),
    (" time v(out)\n 0 1\n 1 nan\n", "nan"),
    (" time v(out)\n 0 1\n 2 2\n 1 3\n", "does not increase"),
    (" time v(out)\n 0 1\n 1 2\n time v(out)\n 0 1\n", "not a number"),
])
def test_read_wrdata_bad_files_raise(tmp_path, text, match):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(SimulationError, match=match):
        ngspice.read_wrdata(path, ["out"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="no wrdata"):
        ngspice.read_wrdata(tmp_path / "absent.dat", ["out"])


def test_print_figure(capsys):
    ngspice.print_figure("f_low_ghz", 3.125)
    ngspice.print_figure("cpu_s", np.float64(12.5))
    assert capsys.readouterr().out == "f_low_ghz = 3.125\ncpu_s = 12.5\n"
    for name, value in [("f low", 1.0), ("f_low", np.nan), ("f_low", "3 GHz"), ("f_low", None)]:
        with pytest.raises(SimulationError):
            ngspice.print_figure(name, value)
    assert capsys.readouterr().out == ""


# running

def _fake_ngspice(tmp_path, monkeypatch, log, code):
    script = tmp_path / "fake_ngspice"
    copy = f"cp '{log}' \"$4\"\n" if log else ""
    script.write_text(f"#!/bin/sh\n{copy}exit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(ngspice, "NGSPICE", str(script))


def test_run_deck_catches_abort_with_exit_zero(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, CASES / "abort_sample.log", 0)
    with pytest.raises(SimulationError, match="(?i)timestep too small"):
        ngspice.run_deck("abort\n.end\n", "abort", tmp_path / "run")


def test_run_deck_catches_failed_measure(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, CASES / "measure_failed.log", 0)
    with pytest.raises(SimulationError, match="failed"):
        ngspice.run_deck("late\n.end\n", "late", tmp_path / "run")


def test_run_deck_catches_exit_code(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, CASES / "rc_sample.log", 1)
    with pytest.raises(SimulationError, match="exited with 1"):
        ngspice.run_deck("rc\n.end\n", "rc", tmp_path / "run")


def test_run_deck_without_log_raises(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, None, 0)
    with pytest.raises(SimulationError, match="no log"):
        ngspice.run_deck("rc\n.end\n", "rc", tmp_path / "run")


RC_DECK = """\
RC step for run_deck
v1 in 0 pulse(0 1 100p 10p 10p 400p 1n)
r1 in out 1k
c1 out 0 100f
.tran 20p 1n
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc.dat v(in) v(out)
quit
.endc
.end
"""


def test_run_deck_end_to_end(tmp_path):
    before = ngspice.cpu_seconds()
    log = ngspice.run_deck(RC_DECK, "rc", tmp_path)
    assert log == tmp_path / "rc.log"
    assert (tmp_path / "rc.sp").read_text() == RC_DECK
    assert ngspice.cpu_seconds() > before

    # The 50% delay of a 100 ps RC on a 10 ps ramp is near ln(2) RC.
    delay = ngspice.read_measures(log, ["delay"])["delay"]
    assert delay == pytest.approx(np.log(2) * 100e-12, rel=0.1)

    data = ngspice.read_wrdata(tmp_path / "rc.dat", ["in", "out"])
    assert data["time"][-1] == pytest.approx(1e-9)


def test_a_run_paused_on_its_own_stop_condition_is_finished():
    text = (CASES / "stop_when_paused.log").read_text()
    assert ngspice.log_problems(text, "v(a) > 0.5") == []


def test_a_pause_on_another_condition_is_not_finished():
    text = (CASES / "stop_when_paused.log").read_text()
    assert "no analysis finished" in ngspice.log_problems(text, "v(b) > 0.5")
    assert ngspice.log_problems(text)


def test_run_bench_exits_1_on_a_named_failure_and_passes_others(capsys):
    def failing():
        raise ngspice.SimulationError("no edges")

    with pytest.raises(SystemExit) as stop:
        ngspice.run_bench(failing, "demo")
    assert stop.value.code == 1
    assert "demo bench failed: no edges" in capsys.readouterr().err

    def crashing():
        raise ZeroDivisionError

    with pytest.raises(ZeroDivisionError):
        ngspice.run_bench(crashing, "demo")
    ngspice.run_bench(lambda: None, "demo")


def test_a_run_paused_by_its_own_script_is_finished_with_that_many_pauses():
    text = (CASES / "bisection_paused.log").read_text()
    assert ngspice.log_problems(text, pauses=37) == []
    assert ngspice.log_problems(text, pauses=36)
    assert ngspice.log_problems(text, pauses=38)
    assert ngspice.log_problems(text)
