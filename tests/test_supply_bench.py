import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dllbench import fixed, lockfind
from dllbench.measure import MeasureError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "supply.py"
spec = importlib.util.spec_from_file_location("supply_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_ripple_line_starts_the_sine_at_the_given_time():
    line = bench.ripple_line(0.7, 0.02, 100e6, 23.456789e-9)
    assert line == "@vrail[sin] = [ 0.7 0.01 100000000 2.3456789e-08 0 0 ]"


def test_deck_holds_the_ripple_off_and_has_no_control(monkeypatch):
    monkeypatch.setattr(bench.ngspice, "header_lines", lambda: [".include 'header.spice'"])
    start = {node: 0.4 for node in fixed.state_names().values()}
    text = bench.deck("title", 9, 17, 208e-12, start, ("ck", "dac"))
    assert ".control" not in text
    assert "ripple_start=1 " in text
    assert "ripple_ck=1 ripple_line=0 ripple_dac=1 ripple_dig=0" in text
    assert "coarse=9 fine=17 " in text


def test_run_length_covers_the_search_and_one_ripple_period():
    period, ripple = 1 / 3.2e9, 10e-9
    searched = bench.run_length(period, ripple, True)
    given = bench.run_length(period, ripple, False)
    assert given < searched
    assert given > bench.FIRST_SETTLE + bench.CLEAN + ripple + bench.TAIL
    bound = lockfind.most_time(period, bench.FIRST_SETTLE) + lockfind.longest_settle(period)
    assert searched == pytest.approx(bound + bench.CLEAN + ripple + bench.TAIL + 2 * period)


def crossings_deck(period, delay, count=40):
    """Clean differential taps: tap 8 a period plus delay after tap 0, sampled at 1 ps."""
    t = np.arange(0, count * period, 1e-12)
    tap0 = np.sin(2 * np.pi * t / period)
    tap8 = np.sin(2 * np.pi * (t - period - delay) / period)
    return {"time": t, "v(t0p)": tap0, "v(t0n)": -tap0, "v(t8p)": tap8, "v(t8n)": -tap8}


@pytest.mark.parametrize("delay_ps", [-3.0, 1.5])
def test_phase_error_known_answer(delay_ps):
    period = 1 / 4.8e9
    data = crossings_deck(period, delay_ps * 1e-12)
    assert lockfind.tap8_error(data, period, 5e-9, 7e-9, least=2) * 1e12 == pytest.approx(delay_ps, abs=0.02)


def test_phase_error_swapped_taps_flip_the_sign():
    period = 1 / 4.8e9
    data = crossings_deck(period, 2e-12)
    data["v(t0p)"], data["v(t8p)"] = data["v(t8p)"], data["v(t0p)"]
    data["v(t0n)"], data["v(t8n)"] = data["v(t8n)"], data["v(t0n)"]
    assert lockfind.tap8_error(data, period, 5e-9, 7e-9, least=2) * 1e12 == pytest.approx(-2.0, abs=0.02)


def test_phase_error_without_edges_in_the_window_fails():
    period = 1 / 4.8e9
    with pytest.raises(MeasureError):
        lockfind.tap8_error(crossings_deck(period, 0.0), period, 50e-9, 60e-9, least=2)


def test_phase_error_with_one_edge_of_a_polarity_fails():
    period = 1 / 4.8e9
    data = crossings_deck(period, 0.0, count=12)
    # the window [9.5, 10.5) periods launches one edge of each polarity
    with pytest.raises(MeasureError):
        lockfind.tap8_error(data, period, 9.5 * period, 10.5 * period, least=2)
    assert lockfind.tap8_error(data, period, 9.5 * period, 10.5 * period) == pytest.approx(0.0, abs=0.02e-12)


def test_deck_saves_what_the_finder_and_the_bench_read():
    saved = [line for line in bench.DECK.read_text().splitlines() if line.startswith(".save")]
    assert len(saved) == 1
    assert set(saved[0].split()[1:]) == set(lockfind.VECTORS) | set(bench.SAVED)
