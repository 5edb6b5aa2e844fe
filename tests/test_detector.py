"""Detector check: the row's limit, the verdict on the cold starts and the fit on the guessed line."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detector  # noqa: E402
from dllbench import line, measure  # noqa: E402

LIMITS = """
kind = "models"

[[spec]]
name = "lock_typical"
figure = "loop.locked"
min = 1

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 2
"""


def test_row_limit_reads_the_locked_bound(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    assert detector.row_limit("lock_time", path) == 2.0
    assert detector.row_limit("lock_time") == 2.0
    assert detector.row_limit("fine_step") == 1.5


@pytest.mark.parametrize("text", [LIMITS.replace('name = "lock_time"', 'name = "lock_times"'),
                                  LIMITS.replace("max = 2", "min = 2"),
                                  LIMITS.replace("max = 2", "max = ")])
def test_row_limit_refuses_a_missing_or_garbled_row(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        detector.row_limit("lock_time", path)


def test_row_limit_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        detector.row_limit("lock_time", tmp_path / "none.toml")


def test_verdict_takes_the_worst_cold_start():
    assert detector.verdict({3.2: 0.61, 4.0: 0.66, 4.8: 0.51}, 2.0) == (0.66, True)
    assert detector.verdict({3.2: 0.61, 4.0: 2.4, 4.8: 0.51}, 2.0) == (2.4, False)


def test_verdict_fails_a_cold_start_that_did_not_lock():
    assert detector.verdict({3.2: 0.61, 4.8: 0.51}, 2.0) == (None, False)
    assert detector.verdict({}, 2.0) == (None, False)


def test_guessed_params_carry_the_detector_and_the_guessed_line():
    params = detector.guessed_params("tt", 0.7, 1.5, 6.0)
    assert params.bbpd_offset_ps == 1.5
    assert params.bbpd_window_ps == 6.0
    assert params.vdd0_v == 0.7
    ends = line.first_guesses("tt")
    for coarse in (0, 9, 31):
        assert params.bands.delay_ps(coarse, 0) == pytest.approx(ends[coarse][0], abs=1e-6)
        assert params.bands.delay_ps(coarse, 63) == pytest.approx(ends[coarse][1], abs=1e-6)


def test_guessed_params_refuse_a_negative_window():
    with pytest.raises(measure.MeasureError):
        detector.guessed_params("tt", 0.7, 1.5, -1.0)


@pytest.fixture
def faked(monkeypatch, tmp_path):
    """detector.main with the bisection and the cold starts replaced; returns the params it fitted."""
    from dllbench import ngspice, regulator

    fitted = []

    def apply(offset, window, lock_times):
        monkeypatch.setattr(ngspice, "corner", lambda: ngspice.Corner("ss", 0.665, 125.0, params={}, folder=tmp_path))
        monkeypatch.setattr(regulator, "operating_point", lambda *args, **kwargs: {"vreg": 0.6})
        monkeypatch.setattr(detector.loop, "bbpd_bisection", lambda *args, **kwargs: (offset, window))

        def cold_starts(params, folder):
            fitted.append(params)
            figures = {f"cold_{ghz}": {"ghz": ghz, "lock_time_us": time} for ghz, time in lock_times.items()}
            return detector.logic_bench.Results({name: True for name in figures}, figures)

        monkeypatch.setattr(detector.loop, "cold_starts", cold_starts)
    return apply, fitted


def test_main_passes_a_detector_that_locks_in_time(faked, capsys):
    apply, fitted = faked
    apply(2.1, -0.008, {3.2: 0.75, 4.0: 0.64, 4.8: 0.43})
    detector.main()
    out = capsys.readouterr().out
    assert "lock_time_us = 0.75" in out and "missed" not in out
    assert fitted[0].bbpd_offset_ps == 2.1 and fitted[0].bbpd_window_ps == 0.0


def test_main_fails_a_cold_start_that_did_not_lock(faked, capsys):
    apply, fitted = faked
    apply(9.9, 4.0, {3.2: 1.6, 4.8: 1.06})
    with pytest.raises(SystemExit) as stopped:
        detector.main()
    assert stopped.value.code == 1
    out = capsys.readouterr().out
    assert "lock_time missed on a cold start that did not lock against 2" in out
    assert fitted[0].bbpd_window_ps == 4.0
