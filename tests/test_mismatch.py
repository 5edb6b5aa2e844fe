import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from dllbench import mismatch
from dllbench.measure import MeasureError
from dllbench.ngspice import SimulationError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "mismatch.py"
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 4.8e9
STEP = PERIOD / 8


def load():
    spec = importlib.util.spec_from_file_location("mismatch_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def wave(rise_spacings, fall_spacings=None, periods=6, start=20e-12):
    """Tap waveforms whose rising and falling crossings follow the given spacings (s), tap 0's edges
    a half period apart. Each side ramps linearly over 8 ps through its crossing."""
    fall_spacings = rise_spacings if fall_spacings is None else fall_spacings
    time = np.arange(0, (periods + 2) * PERIOD, 0.1e-12)
    taps = {}
    for k in range(mismatch.TAPS + 1):
        rise = start + sum(rise_spacings[:k])
        fall = start + PERIOD / 2 + sum(fall_spacings[:k])
        points, levels = [0.0], [-1.0]
        for n in range(periods + 1):
            for edge, level in ((rise + n * PERIOD, 1.0), (fall + n * PERIOD, -1.0)):
                points += [edge - 4e-12, edge + 4e-12]
                levels += [-level, level]
        difference = np.interp(time, points, levels)
        taps[k] = (time, 0.3 + difference / 2, 0.3 - difference / 2)
    return taps


# spacings

def test_one_long_spacing_is_found_with_its_sign():
    spacings = [STEP] * 8
    spacings[2] += 3e-12
    spacings[5] -= 1e-12
    found = mismatch.spacings_ps(mismatch.wavefront_spacings(wave(spacings), PERIOD, PERIOD, 3))
    errors = mismatch.spacing_errors_ps(found, PERIOD)
    assert errors == pytest.approx([0, 0, 3, 0, 0, -1, 0, 0], abs=0.01)


def test_spacing_is_the_mean_of_both_edges():
    rise = [STEP] * 8
    fall = [STEP] * 8
    rise[0] += 2e-12
    fall[7] -= 4e-12
    found = mismatch.spacings_ps(mismatch.wavefront_spacings(wave(rise, fall), PERIOD, PERIOD, 3))
    assert mismatch.spacing_errors_ps(found, PERIOD) == pytest.approx([1, 0, 0, 0, 0, 0, 0, -2], abs=0.01)


def test_spacing_follows_a_wavefront_across_a_late_tap():
    # Tap 8 crosses more than a period after tap 0, so the edges must be paired down the line.
    spacings = [STEP + 4e-12] * 8
    found = mismatch.spacings_ps(mismatch.wavefront_spacings(wave(spacings), PERIOD, PERIOD, 3))
    assert found == pytest.approx([STEP * 1e12 + 4] * 8, abs=0.01)


def test_follow_pairs_each_tap_with_the_next_crossing():
    edges = [np.array([10.0, 20.0]) + 0.5 * k for k in range(9)]
    rows = mismatch.follow(edges, 10.0, 0.0, 2)
    assert rows.shape == (2, 9)
    assert mismatch.follow(edges, 10.0, 15.0, 1)[0, 0] == 20.0
    assert np.diff(rows, axis=1) == pytest.approx(np.full((2, 8), 0.5))


def test_follow_fails_on_a_missing_crossing():
    edges = [np.array([10.0, 20.0]) + 0.5 * k for k in range(9)]
    edges[4] = np.array([12.0])
    with pytest.raises(MeasureError):
        mismatch.follow(edges, 10.0, 0.0, 2)


def test_follow_fails_on_a_stage_longer_than_half_a_period():
    edges = [np.array([10.0, 20.0]) + 0.5 * k for k in range(9)]
    edges[8] = edges[7] + 6.0
    with pytest.raises(MeasureError):
        mismatch.follow(edges, 10.0, 0.0, 2)


def test_follow_fails_without_a_launch_in_the_window():
    edges = [np.array([10.0, 20.0]) + 0.5 * k for k in range(9)]
    with pytest.raises(MeasureError):
        mismatch.follow(edges, 10.0, 15.0, 2)


def test_spacings_fail_on_missing_or_garbled_taps():
    taps = wave([STEP] * 8)
    del taps[3]
    with pytest.raises(MeasureError):
        mismatch.wavefront_spacings(taps, PERIOD, PERIOD, 3)
    taps = wave([STEP] * 8)
    time, vp, vn = taps[6]
    vp = vp.copy()
    vp[100] = np.nan
    taps[6] = (time, vp, vn)
    with pytest.raises(MeasureError):
        mismatch.wavefront_spacings(taps, PERIOD, PERIOD, 3)


def test_drift_is_the_change_from_the_first_wavefront_to_the_last():
    rows = {"rise": np.full((3, 8), STEP), "fall": np.full((3, 8), STEP)}
    rows["fall"][2, 4] += 0.3e-12
    rows["rise"][0, 1] -= 0.1e-12
    assert mismatch.drift_ps(rows) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        mismatch.drift_ps({"rise": rows["rise"][:1], "fall": rows["fall"]})


def test_spacing_errors_need_eight_spacings_and_a_period():
    with pytest.raises(MeasureError):
        mismatch.spacing_errors_ps([26.0] * 7, PERIOD)
    with pytest.raises(MeasureError):
        mismatch.spacing_errors_ps([26.0] * 8, 0.0)


# worst

def test_worst_is_the_largest_magnitude_in_either_order():
    first = {1: [0.5, -3.5, 0, 0, 0, 0, 0, 1.0], 2: [0, 0, 0, 0, 2.0, 0, 0, 0]}
    second = dict(reversed(list(first.items())))
    assert mismatch.worst(first) == (3.5, 1, 2)
    assert mismatch.worst(second) == (3.5, 1, 2)
    assert mismatch.worst({4: [0] * 7 + [-0.7], 3: [0.2] * 8}) == pytest.approx((0.7, 4, 8))
    assert mismatch.worst({3: [0.2] * 8, 4: [0] * 7 + [-0.7]}) == pytest.approx((0.7, 4, 8))



# own lock

def test_eight_ps_long_line_moves_every_spacing_by_one_ps():
    spacings = [STEP * 1e12 + 1.0] * 8
    spacings[3] += 2.0
    spacings[6] -= 2.0
    assert mismatch.line_error_ps(spacings, PERIOD) == pytest.approx(8.0)
    found = mismatch.own_lock_errors_ps(spacings, PERIOD)
    fixed = mismatch.spacing_errors_ps(spacings, PERIOD)
    assert [before - after for before, after in zip(fixed, found)] == pytest.approx([1.0] * 8)
    assert found == pytest.approx([0, 0, 0, 2, 0, 0, -2, 0], abs=1e-9)


def test_short_line_lengthens_every_spacing():
    spacings = [STEP * 1e12 - 0.5] * 8
    spacings[1] -= 1.2
    assert mismatch.line_error_ps(spacings, PERIOD) == pytest.approx(-5.2)
    found = mismatch.own_lock_errors_ps(spacings, PERIOD)
    assert found[0] == pytest.approx(0.15) and found[1] == pytest.approx(-1.05)
    assert sum(found) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [(3, 7, 11), (11, 7, 3)])
def test_worst_two_seeds_in_either_order(order):
    rows = {3: [0.2, -3.1, 0, 0, 0, 0, 0, 0], 7: [0, 0, 0, 0, 0, 0, 2.5, 0], 11: [0, 0, 0, 1, 0, -0.4, 0, 0]}
    errors = {seed: rows[seed] for seed in order}
    found = mismatch.worst_seeds(errors, list(order))
    assert found == [pytest.approx((3.1, 3, 2)), pytest.approx((2.5, 7, 7))]


@pytest.mark.parametrize("record", [None, [0.1] * 7, [0.1] * 7 + [float("nan")], "garbled"])
def test_worst_seeds_fail_on_a_garbled_record(record):
    errors = {1: [0.5] * 8, 2: record, 3: [0.2] * 8}
    with pytest.raises(MeasureError):
        mismatch.worst_seeds(errors, [1, 2, 3])


def test_worst_seeds_fail_on_a_missing_seed():
    with pytest.raises(MeasureError):
        mismatch.worst_seeds({1: [0.5] * 8, 3: [0.2] * 8}, [1, 2, 3])
    with pytest.raises(MeasureError):
        mismatch.worst_seeds({1: [0.5] * 8}, [1])


@pytest.mark.parametrize("order", [(2, 5, 9), (9, 5, 2)])
def test_longest_line_in_either_order(order):
    lines = {2: 4.1, 5: -6.3, 9: 0.2}
    assert mismatch.longest_line({seed: lines[seed] for seed in order}, list(order)) == 5


@pytest.mark.parametrize("lines", [{2: 4.1, 9: 0.2}, {2: 4.1, 5: float("nan"), 9: 0.2}, {2: 4.1, 5: None, 9: 0.2}])
def test_longest_line_fails_on_a_missing_or_garbled_seed(lines):
    with pytest.raises(MeasureError):
        mismatch.longest_line(lines, [2, 5, 9])


def test_own_fine_trims_the_line_by_the_measured_lsb():
    assert mismatch.own_fine(31, 4.6e-12, 0.45e-12) == 21
    assert mismatch.own_fine(31, -2.0e-12, 0.45e-12) == 35
    assert mismatch.own_fine(31, 4.6e-12, -0.45e-12) == 41
    with pytest.raises(MeasureError):
        mismatch.own_fine(5, 4.6e-12, 0.45e-12)
    with pytest.raises(MeasureError):
        mismatch.own_fine(31, 1e-12, 0.0)


def test_own_lock_errors_fail_on_a_garbled_seed():
    with pytest.raises(MeasureError):
        mismatch.own_lock_errors_ps([26.0] * 7, PERIOD)
    with pytest.raises(MeasureError):
        mismatch.own_lock_errors_ps([26.0] * 7 + [float("nan")], PERIOD)

def test_worst_fails_on_no_seeds_or_short_rows():
    with pytest.raises(MeasureError):
        mismatch.worst({})
    with pytest.raises(MeasureError):
        mismatch.worst({1: [0.1] * 8, 2: [0.1] * 6})
    with pytest.raises(MeasureError):
        mismatch.worst({1: [0.1] * 7 + [float("nan")]})


# draw

FINS = [("xline.xs1.nin_p", 64), ("xline.xf1.nc0", 1), ("xline.xs1.nload_p", 16), ("xline.xf1.nc2p", 2)]


def test_draw_is_seeded_and_scales_with_fins():
    first = mismatch.draw(FINS, 7, 0.015)
    assert mismatch.draw(FINS, 7, 0.015) == first
    assert mismatch.draw(FINS, 8, 0.015) != first
    unit = np.random.default_rng(7).standard_normal(len(FINS))
    expected = [value * 0.015 / np.sqrt(count) for value, (_, count) in zip(unit, FINS)]
    assert list(first.values()) == pytest.approx(expected, rel=1e-12)
    assert list(first) == [path for path, _ in FINS]


def test_draw_sigma_follows_one_over_root_fins():
    many = [(f"a{k}", 1) for k in range(4000)] + [(f"b{k}", 16) for k in range(4000)]
    shifts = mismatch.draw(many, 3, 0.015)
    one = np.std([shifts[f"a{k}"] for k in range(4000)])
    sixteen = np.std([shifts[f"b{k}"] for k in range(4000)])
    assert one == pytest.approx(0.015, rel=0.05)
    assert sixteen == pytest.approx(0.015 / 4, rel=0.05)


def test_seed_zero_is_nominal():
    assert set(mismatch.draw(FINS, 0, 0.015).values()) == {0.0}


def test_draw_fails_on_bad_inputs():
    with pytest.raises(SimulationError):
        mismatch.draw(FINS, -1, 0.015)
    with pytest.raises(SimulationError):
        mismatch.draw(FINS, 1.5, 0.015)
    with pytest.raises(SimulationError):
        mismatch.draw(FINS, 1, 0.0)
    with pytest.raises(SimulationError):
        mismatch.draw(FINS, 1, float("nan"))
    with pytest.raises(SimulationError):
        mismatch.draw([], 1, 0.015)
    with pytest.raises(SimulationError):
        mismatch.draw([("xline.n0", 0)], 1, 0.015)


def test_alter_lines_name_the_flattened_device():
    assert mismatch.alter_lines({"xline.xs1.nin_p": 1e-3}) == ["alter @n.xline.xs1.nin_p[delvtrand] = 1.000000e-03"]


# devices

NETLIST = """
.subckt top a b
xleaf a b leaf
Ntop a b 0 0 nmos_lvt l=20n nfin=4
Cw a 0 1f
.ends top
.subckt leaf a b
NM0 a b 0 0 nmos_lvt l=2e-08 nfin=3 ; a comment with nfin=9
+ m=1
Nc1 b a b b pmos_lvt l=20n
+ nfin=2
xinv a b inv params: w=1
.ends leaf
.subckt inv a y
NM1 y a 0 0 nmos_lvt l=2e-08 nfin=1
.ends inv
"""


def test_devices_walk_every_level():
    found = mismatch.devices("top", NETLIST, "xline")
    assert found == [("xline.xleaf.nm0", 3), ("xline.xleaf.nc1", 2), ("xline.xleaf.xinv.nm1", 1), ("xline.ntop", 4)]


def test_devices_fail_on_a_missing_cell_or_fins():
    with pytest.raises(SimulationError):
        mismatch.devices("top", NETLIST.replace(".subckt inv", ".subckt other"), "xline")
    with pytest.raises(SimulationError):
        mismatch.devices("top", NETLIST.replace("nfin=4", ""), "xline")
    with pytest.raises(SimulationError):
        mismatch.devices("absent", NETLIST, "xline")


def test_line_devices_cover_the_stages_banks_and_loads():
    cells = "\n".join(path.read_text() for path in (Path(mismatch.SPICE).glob("dll_*.sp")))
    kit = (CASES / "mismatch_kit_cells.sp").read_text()
    found = dict(mismatch.line_devices(cells + kit))
    assert found["xline.xs0.ntail"] == 64
    assert found["xline.xs9.nin_p"] == 64
    assert found["xline.xf8.nc0"] == 1
    assert found["xline.xd9p.nin_n"] == 3
    assert found["xline.xfd5.nm3"] == 3
    assert sum(1 for path in found if re.match(r"xline\.xs\d\.", path)) == 70
    assert len(found) == 267
    assert not any(path.startswith("xline.xldo") for path in found)


# bench

def test_start_params_cover_the_shared_deck():
    bench = load()
    text = bench.SHARED.read_text()
    names = [word.split("=")[0] for word in next(line for line in text.splitlines() if line.startswith(".param ic_")).split()[1:]]
    op = {"xldo.gate": 0.45, "xdac.vddf": 0.69, "vreg": 0.6, "vbn": 0.35, "iref": 0.34, "vdd": 0.7, "xldo.copyn": 0.6}
    op |= {f"x{name[3:6]}.{name[7:]}": 0.1 for name in names if name[3:].startswith(("ldo_", "dac_")) and
           f"x{name[3:6]}.{name[7:]}" not in op}
    params, rest = bench.start_params(op)
    assert set(params) == set(names)
    assert params["ic_ldo_gate"] == 0.45 and params["ic_vreg"] == 0.6
    assert rest == {"xldo.copyn": 0.6}
    del op["xldo.gate"]
    with pytest.raises(SimulationError):
        bench.start_params(op)


def test_seed_deck_runs_each_seed_from_the_held_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    bench = load()
    draws = {0: mismatch.draw(FINS, 0, 0.015), 5: mismatch.draw(FINS, 5, 0.015)}
    text, stop = bench.seed_deck(9, 24, {"vreg": 0.597, "t0p": 0.0}, draws, 52e-12, bench.SKIP_PERIODS)
    lines = text.splitlines()
    runs = [line for line in lines if line.startswith("tran ")]
    assert len(runs) == 2 and not any("uic" in line for line in runs)
    assert ".ic v(vreg)=0.597 v(t0p)=0" in lines
    assert lines.index(".param delay=5.200000000e-11") > lines.index(f".include '{bench.DECK}'")
    assert sum(line.startswith("alter @n.") for line in lines) == 2 * len(FINS)
    assert not any(line.startswith("alter ef") for line in lines)
    assert f"alter @n.xline.xf1.nc0[delvtrand] = {draws[5]['xline.xf1.nc0']:.6e}" in lines
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["seed_0.dat", "seed_5.dat"]
    assert stop == pytest.approx(52e-12 + (bench.SKIP_PERIODS + bench.WAVEFRONTS + bench.TAIL_PERIODS) / 4.8e9)


def test_check_deck_sets_each_seed_at_its_own_fine_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    bench = load()
    draws = {3: mismatch.draw(FINS, 3, 0.015), 8: mismatch.draw(FINS, 8, 0.015)}
    text, _ = bench.seed_deck(8, 31, {"vreg": 0.6}, draws, 52e-12, bench.CHECK_SKIP_PERIODS, {3: 21, 8: 40})
    lines = text.splitlines()
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    first = lines[:runs[0]]
    second = lines[runs[0]:runs[1]]
    # 21 is 010101 and 40 is 101000
    assert [line for line in first if line.startswith("alter ef")] == [
        f"alter ef{bit} gain={21 >> bit & 1}" for bit in range(6)]
    assert [line for line in second if line.startswith("alter ef")] == [
        f"alter ef{bit} gain={40 >> bit & 1}" for bit in range(6)]
    assert [line for line in second if line.startswith("alter ec")] == [
        f"alter ec{bit} gain={8 >> bit & 1}" for bit in range(5)]


def test_pause_falls_where_the_clock_is_flat():
    bench = load()
    for now in (3.0e-9, 3.05e-9, 7.7123e-9, bench.CLOCK_DELAY + 20 * PERIOD):
        pause = bench.pause_time(now)
        assert now < pause <= now + PERIOD
        assert ((pause - bench.CLOCK_DELAY) / PERIOD) % 1 == pytest.approx(bench.PAUSE_PHASE)
        # a step of 0.6 ps past the pause still restarts on the next rising edge
        delay = bench.restart_delay(pause + 0.6e-12)
        assert delay == pytest.approx(PERIOD / 4 - 0.6e-12, abs=1e-15)
        assert ((pause + 0.6e-12 + delay - bench.CLOCK_DELAY) / PERIOD) % 1 == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("phase", [0.0, 0.1, 0.5, 0.52])
def test_restart_on_a_clock_edge_fails(phase):
    bench = load()
    with pytest.raises(SimulationError):
        bench.restart_delay(bench.CLOCK_DELAY + (12 + phase) * PERIOD)


def test_session_stop_covers_every_hold_and_reading():
    bench = load()
    from dllbench import lockfind
    holds = 4 * lockfind.MOST_HOLDS * lockfind.SETTLE_CYCLES * PERIOD
    assert bench.session_stop() > bench.FIRST_SETTLE + holds + 40 * 3 * PERIOD


class Printing:
    """A session whose print answers as ngspice does, from a table of values."""

    def __init__(self, values):
        self.values = values
        self.log_path = "lock.log"
        self.sent = []

    def command(self, line):
        self.sent.append(line)
        if not line.startswith("print "):
            return ""
        found = []
        for word in line.split()[1:]:
            name = word.removesuffix("[statepoint]")
            if name in self.values:
                found.append(f"{name}[statepoint] = {self.values[name]:.12e}")
        return "\n".join(found) + "\n"


def test_state_is_read_at_the_pause():
    bench = load()
    nodes = [f"xline.n{k}" for k in range(90)] + ["vreg"]
    values = {"time": 7.8123e-9, "v(vreg)": 0.5973} | {f"v(xline.n{k})": 0.01 * k for k in range(90)}
    time, state = bench.read_state(Printing(values), nodes)
    assert time == pytest.approx(7.8123e-9)
    assert state["vreg"] == pytest.approx(0.5973) and state["xline.n42"] == pytest.approx(0.42)
    assert list(state) == nodes
    del values["v(xline.n57)"]
    with pytest.raises(SimulationError):
        bench.read_state(Printing(values), nodes)


# own-code runs of every seed, once the correction's check misses

def bank(fine, lock=9.0, lsb=0.92e-12):
    """A seed's line error (s) at fine on a bank of lsb a code that trims it to one period at lock."""
    return (fine - lock) * lsb


def search(start, lock, lsb, first_lsb, rounds=4):
    runs = {start: bank(start, lock, lsb)}
    for _ in range(rounds):
        code = mismatch.next_own_fine(runs, first_lsb)
        if code is None:
            return runs
        runs[code] = bank(code, lock, lsb)
    raise AssertionError(f"no lock after {rounds} rounds: {runs}")


def test_next_own_fine_uses_the_secant_once_the_first_guess_misses():
    # the measured LSB (1.163 ps, across a carry) overshoots a bank of 0.923 ps a code
    runs = search(16, 7.0, 0.923e-12, 1.163e-12)
    assert mismatch.nearest_run(runs) == 7
    assert len(runs) == 3


def test_next_own_fine_stops_at_once_within_half_a_step():
    assert mismatch.next_own_fine({20: 0.4e-12}, 1.0e-12) is None
    assert mismatch.next_own_fine({20: 0.6e-12}, 1.0e-12) == 19


def test_next_own_fine_moves_either_way():
    assert mismatch.nearest_run(search(30, 38.0, 0.5e-12, 0.45e-12)) == 38
    assert mismatch.nearest_run(search(30, 22.0, 0.5e-12, 0.45e-12)) == 22


def test_next_own_fine_judges_half_a_step_on_the_local_step():
    # a carry of 2 ps between fine 15 and 16: fine 15, 0.7 ps short, is the nearest the bank gets
    runs = {15: -0.7e-12, 16: 1.3e-12}
    assert mismatch.next_own_fine(runs, 0.5e-12) is None
    assert mismatch.nearest_run(runs) == 15


def test_next_own_fine_refuses_a_bank_that_moves_the_wrong_way():
    with pytest.raises(MeasureError):
        mismatch.next_own_fine({10: 1.0e-12, 12: 3.0e-12}, -1.0e-12)


def test_next_own_fine_refuses_a_lock_outside_the_bank_and_garbled_runs():
    with pytest.raises(MeasureError):
        mismatch.next_own_fine({60: 10e-12}, -1.0e-12)
    with pytest.raises(MeasureError):
        mismatch.next_own_fine({}, 1.0e-12)
    with pytest.raises(MeasureError):
        mismatch.next_own_fine({10: float("nan")}, 1.0e-12)
    with pytest.raises(MeasureError):
        mismatch.nearest_run({})
