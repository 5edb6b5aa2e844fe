import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dllbench import lockfind, strike
from dllbench.measure import MeasureError
from dllbench.ngspice import SimulationError
from sessionfake import FakeSession

PERIOD = 1 / 4.8e9
CYCLES = 9
STRIKE = 0.3e-9


# synthetic edge records

def reference_edges(taps=strike.TAPS, cycles=14):
    """Rising edges every period and falling edges half a period later, tap k 26 ps after tap k - 1."""
    edges = {}
    for tap in range(taps):
        rise = 0.05e-9 + tap * 26e-12 + PERIOD * np.arange(cycles)
        edges[(tap, "rise")] = rise
        edges[(tap, "fall")] = rise + PERIOD / 2
    return edges


def moved(edges, shift):
    """A copy of edges with shift(tap, edge, time) added to every edge."""
    return {key: np.array([time + shift(key[0], key[1], time) for time in times]) for key, times in edges.items()}


def judge(struck, reference):
    found = strike.deviations(reference, struck, PERIOD, STRIKE, STRIKE + CYCLES * PERIOD)
    return strike.recovery(found, STRIKE, PERIOD, CYCLES)


def test_untouched_run_recovers_at_once():
    reference = reference_edges()
    assert judge(moved(reference, lambda *_: 0.0), reference) == (0, 0.0)


def test_recovers_at_cycle_three():
    reference = reference_edges()

    # tap 4 late by 10 ps for two and a half cycles, then 1 ps
    def shift(tap, edge, time):
        if tap != 4 or time < STRIKE:
            return 0.0
        return 10e-12 if time < STRIKE + 2.5 * PERIOD else 1e-12

    cycles, excursion = judge(moved(reference, shift), reference)
    assert cycles == 3
    assert excursion == pytest.approx(10e-12)


def test_early_edges_count_as_well_as_late_ones():
    reference = reference_edges()
    shift = lambda tap, edge, time: -69e-12 if tap == 8 and STRIKE < time < STRIKE + 1.6 * PERIOD else 0.0
    cycles, excursion = judge(moved(reference, shift), reference)
    assert cycles == 2
    assert excursion == pytest.approx(69e-12)


def test_never_recovers_reads_more_than_cycles():
    reference = reference_edges()
    shift = lambda tap, edge, time: 5e-12 if time > STRIKE else 0.0
    cycles, excursion = judge(moved(reference, shift), reference)
    assert cycles == CYCLES + 1
    assert excursion == pytest.approx(5e-12)


def test_late_excursion_after_recovery_resets_the_count():
    reference = reference_edges()

    def shift(tap, edge, time):
        if STRIKE < time < STRIKE + PERIOD:
            return 20e-12
        if tap == 2 and edge == "fall" and STRIKE + 5.2 * PERIOD < time < STRIKE + 5.8 * PERIOD:
            return 3e-12
        return 0.0

    assert judge(moved(reference, shift), reference)[0] == 6


def test_just_within_tolerance_counts_as_recovered():
    reference = reference_edges()
    shift = lambda tap, edge, time: 1.9e-12 if time > STRIKE else 0.0
    assert judge(moved(reference, shift), reference)[0] == 0


def test_lost_edge_is_out_of_tolerance():
    reference = reference_edges()
    struck = dict(reference)
    rise = reference[(5, "rise")]
    struck[(5, "rise")] = np.delete(rise, np.flatnonzero(rise > STRIKE + 3.1 * PERIOD)[0])
    found = strike.deviations(reference, struck, PERIOD, STRIKE, STRIKE + CYCLES * PERIOD)
    assert sum(math.isinf(deviation) for _, deviation in found) == 1
    assert strike.recovery(found, STRIKE, PERIOD, CYCLES)[0] == 4


def test_added_edge_is_out_of_tolerance():
    reference = reference_edges()
    struck = dict(reference)

    # a glitch of tap 1: an extra rise and fall a quarter period after its edges in cycle 1
    for edge in ("rise", "fall"):
        times = reference[(1, edge)]
        first = times[times > STRIKE][0]
        struck[(1, edge)] = np.sort(np.append(times, first + 0.3 * PERIOD))
    cycles, _ = judge(struck, reference)
    assert cycles == 1


def test_deviations_need_the_same_taps_and_edges_in_the_window():
    reference = reference_edges()
    struck = dict(reference)
    del struck[(3, "fall")]
    with pytest.raises(MeasureError):
        strike.deviations(reference, struck, PERIOD, STRIKE, STRIKE + CYCLES * PERIOD)
    with pytest.raises(MeasureError):
        strike.deviations(reference, reference, PERIOD, 10e-9, 12e-9)
    with pytest.raises(MeasureError):
        strike.deviations({}, {}, PERIOD, STRIKE, STRIKE + 1e-9)


def test_recovery_needs_edges():
    with pytest.raises(MeasureError):
        strike.recovery([], STRIKE, PERIOD, CYCLES)
    with pytest.raises(MeasureError):
        strike.recovery([(STRIKE, 0.0)], STRIKE, 0.0, CYCLES)


# worst case

def test_worst_in_both_orders():
    first = {("vbn", -1, 0.25): (3, 69e-12), ("vreg", 1, 0.75): (1, 1.1e-12)}
    second = dict(reversed(list(first.items())))
    assert strike.worst(first) == strike.worst(second) == ("vbn", -1, 0.25)


def test_worst_breaks_a_tie_on_the_excursion_in_both_orders():
    first = {"t1p": (2, 30e-12), "tail1": (2, 45e-12)}
    second = dict(reversed(list(first.items())))
    assert strike.worst(first) == strike.worst(second) == "tail1"


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        strike.worst({})


# the pulse

def test_pulse_carries_the_charge():
    amplitude = strike.amplitude(5e-15, 2e-12, 20e-12)
    time = np.linspace(0, 1e-9, 200001)
    current = strike.exp_source(time, 0, amplitude, 0.1e-9, 2e-12, 0.1e-9, 20e-12)
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time))
    assert charge == pytest.approx(5e-15, rel=1e-3)

    # peak about 0.19 mA, 5 ps after the start
    assert np.max(current) == pytest.approx(0.194e-3, rel=0.02)
    assert time[np.argmax(current)] - 0.1e-9 == pytest.approx(5.1e-12, abs=0.2e-12)


def test_pulse_sign_follows_the_charge():
    assert strike.amplitude(-5e-15, 2e-12, 20e-12) == pytest.approx(-5e-15 / 18e-12)


@pytest.mark.parametrize("rise, fall", [(20e-12, 2e-12), (0.0, 20e-12), (2e-12, 2e-12), (2e-12, math.nan)])
def test_pulse_needs_rise_before_fall(rise, fall):
    with pytest.raises(MeasureError):
        strike.amplitude(5e-15, rise, fall)


def deck_sources():
    sources = {}
    for line in strike.DECK.read_text().splitlines():
        words = line.split(None, 3)
        if words and words[0].lower().startswith("is_"):
            sources[words[0].lower()[3:]] = (words[1], words[2], words[3])
    return sources


def test_every_struck_node_has_its_source_in_the_deck():
    sources = deck_sources()
    for table in (strike.CI_NODES, strike.SWEEP_NODES):
        for nodes in table.values():
            for label, node in nodes:
                assert label in sources, label
                plus, minus, value = sources[label]
                assert (plus, minus) == ("0", node)
                assert value == (f"exp(0 {{a_{label}}} {{strike_at}} {{strike_rise}} {{strike_at}} {{strike_fall}})")


def test_deck_sources_put_the_charge_on_capacitors_when_armed_in_turn(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    sources = deck_sources()
    charge = 5e-15
    strikes = [(40e-12, "vbn", 50e-12, strike.amplitude(-charge, 2e-12, 20e-12)),
               (400e-12, "vreg", 450e-12, strike.amplitude(charge, 2e-12, 20e-12))]
    lines = ["* pulses on capacitors", ".param strike_rise=2p strike_fall=20p strike_at=0 a_vbn=0 a_vreg=0"]
    for label in ("vbn", "vreg"):
        plus, minus, value = sources[label]
        lines += [f"is_{label} {plus} {minus} {value}", f"c_{label} {minus} 0 1p"]
    lines += [".ic v(vbn)=0 v(vreg)=0", ".control", *strike.control(strikes, 900e-12, 2e-12, 20e-12),
              "meas tran vbn_end find v(vbn) at=900p", "meas tran vreg_mid find v(vreg) at=400p",
              "meas tran vreg_end find v(vreg) at=900p", ".endc", ".end"]
    (tmp_path / "pulse.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    assert {"vbn_end", "vreg_mid", "vreg_end"} <= set(found), done.stdout[-500:]

    # 5 fC on 1 pF is 5 mV, and vbn's source is idle by the time vreg's strikes
    assert float(found["vbn_end"]) == pytest.approx(-5e-3, rel=0.01)
    assert abs(float(found["vreg_mid"])) < 1e-5
    assert float(found["vreg_end"]) == pytest.approx(5e-3, rel=0.01)


# run deck and locked phase

def test_control_arms_each_strike_and_idles_the_one_before():
    lines = strike.control([(1e-9, "vbn", 1.2e-9, -2.7e-4), (3e-9, "t4p", 3.1e-9, 2.7e-4)], 5e-9, 2e-12, 20e-12)
    assert lines[:3] == ["stop when time > 1.000000e-09", "tran 0.5p 5.000000e-09 0 1p uic", "delete all"]
    assert lines[3] == "alter @is_vbn[exp] = [ 0 -2.700000e-04 1.200000e-09 2.0000e-12 1.200000e-09 2.0000e-11 ]"
    assert "alter @is_vbn[exp] = [ 0 0 1.200000e-09 2.0000e-12 1.200000e-09 2.0000e-11 ]" in lines[4:]
    assert lines[-1] == "resume" and lines.count("resume") == 2
    with pytest.raises(SimulationError):
        strike.control([(1e-9, "vbn", 0.9e-9, 1e-4)], 5e-9, 2e-12, 20e-12)


def test_locked_edges_repeat_the_settled_cycles():
    reference = reference_edges(cycles=6)
    locked = strike.locked_edges(reference, PERIOD, 0, 1.3e-9, 3e-9)
    assert np.allclose(locked[(4, "fall")][:6], reference[(4, "fall")])
    assert locked[(4, "fall")][-1] >= 3e-9 - PERIOD
    with pytest.raises(MeasureError):
        strike.locked_edges(reference, PERIOD, 2e-9, 3e-9, 4e-9)
    garbled = dict(reference)
    garbled[(2, "rise")] = reference[(2, "rise")] * 1.5
    with pytest.raises(MeasureError):
        strike.locked_edges(garbled, PERIOD, 0, 1.3e-9, 3e-9)


# node tables and sweep jobs

def test_ci_strikes_the_regulator_and_dac_nodes_that_the_sweep_found():
    assert strike.CI_NODES["regulator"] == [("ldo_dref", "xldo.dref")]
    assert strike.CI_NODES["dac"] == [("iref", "iref")]
    for family in ("regulator", "dac"):
        assert set(strike.CI_NODES[family]) <= set(strike.SWEEP_NODES[family])


def test_parts_interleave_the_cases_and_cover_them_once():
    cases = [(sign, phase / 20) for sign in (1, -1) for phase in range(20)]
    parts = [strike.share(cases, f"{index}/4") for index in range(1, 5)]
    assert [len(part) for part in parts] == [10] * 4
    assert sorted(case for part in parts for case in part) == sorted(cases)
    assert parts[1][:3] == [(1, 0.05), (1, 0.25), (1, 0.45)]
    assert {sign for sign, _ in parts[3]} == {1, -1}
    assert strike.share(cases, "") == cases
    assert strike.share(cases, "1/1") == cases


@pytest.mark.parametrize("part", ["x", "2", "0/4", "5/4", "1/0", "1/2/3", "a/b"])
def test_garbled_parts_fail(part):
    with pytest.raises(SimulationError):
        strike.share([(1, 0.0), (-1, 0.0)], part)


def test_part_with_no_case_fails():
    with pytest.raises(SimulationError):
        strike.share([(1, 0.0)], "2/2")


def test_makefile_dac_jobs_cover_every_dac_node_once():
    makefile = strike.DECK.parents[1] / "Makefile"
    lines = [line for line in makefile.read_text().splitlines() if line.startswith("DAC_JOBS :=")]
    assert len(lines) == 1
    jobs = [word.split(",") for word in lines[0].split(":=", 1)[1].split()]
    labels = [label for job in jobs for label in job]
    assert sorted(labels) == sorted(label for label, _ in strike.SWEEP_NODES["dac"])
    assert max(len(job) for job in jobs) <= 4


# the bench's one session: lock finder, hold, strikes

class StrikeSession(FakeSession):
    """Stops the bench at its one read, before it judges the run."""

    def read(self, vectors, name=None):
        super().read(vectors, name)
        raise Stopped


class Stopped(Exception):
    pass


def load_bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "strike.py"
    spec = importlib.util.spec_from_file_location("strike_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_strike_in_pauses_before_each_strike_and_arms_it_in_turn():
    session = FakeSession(stop=1.0)
    strikes = [(1e-9, "vbn", 1.2e-9, -2.7e-4), (3e-9, "t4p", 3.1e-9, 2.7e-4)]
    strike.strike_in(session, strikes, 5e-9, 2e-12, 20e-12)
    assert session.sent == [
        ("run_to", 1e-9),
        ("alter", "@is_vbn[exp] = [ 0 -2.700000e-04 1.200000e-09 2.0000e-12 1.200000e-09 2.0000e-11 ]"),
        ("run_to", 3e-9),
        ("alter", "@is_vbn[exp] = [ 0 0 1.200000e-09 2.0000e-12 1.200000e-09 2.0000e-11 ]"),
        ("alter", "@is_t4p[exp] = [ 0 2.700000e-04 3.100000e-09 2.0000e-12 3.100000e-09 2.0000e-11 ]"),
        ("run_to", 5e-9)]
    with pytest.raises(SimulationError):
        strike.strike_in(FakeSession(), strikes[::-1], 5e-9, 2e-12, 20e-12)


def test_session_deck_has_no_control_and_the_run_deck_adds_it(monkeypatch):
    monkeypatch.setattr(strike.ngspice, "header_lines", lambda: ["* header"])
    saved = ["v(t0p)", "v(vbn)"]
    text = strike.session_deck({"coarse": 11, "fine": 31}, saved)
    assert ".control" not in text
    assert ".param coarse=11" in text and ".param fine=31" in text
    assert text.splitlines()[-1] == ".save v(t0p) v(vbn)"
    full = strike.deck({"coarse": 11, "fine": 31}, saved, [(1e-9, "vbn", 1.2e-9, 1e-4)], 2e-9, 2e-12, 20e-12)
    assert full.startswith(text + "\n.control\n")


class Corner:
    name = "ss"
    params = {"strike_charge": 5e-15, "strike_rise": 2e-12, "strike_fall": 20e-12}


def patched_clock(monkeypatch, tmp_path, found):
    bench = load_bench()
    sessions = []

    def session(*args, **kwargs):
        sessions.append(StrikeSession(*args, **kwargs))
        return sessions[-1]

    def finder(reader, coarse, fine, lsb):
        reader.session.run_to(9.3e-9)
        if isinstance(found, Exception):
            raise found
        return lockfind.Lock(*found, 0.2e-12, [(coarse, fine, 3e-12), (*found, 0.2e-12)], 0)

    monkeypatch.setattr(bench, "Session", session)
    monkeypatch.setattr(bench.regulator, "operating_point", lambda *args: {})
    monkeypatch.setattr(bench.fixed, "state_params", lambda op: {})
    monkeypatch.setattr(bench.ngspice, "header_lines", lambda: ["* header"])
    monkeypatch.setattr(bench.lockfind, "find_lock", finder)
    monkeypatch.setattr(bench.fixed, "first_guess", lambda name, frequency: (11, 36, 0.45e-12))
    monkeypatch.setattr(bench.lockfind.LineReader, "settle",
                        lambda reader: reader.session.run_to(reader.session.time + 4 * reader.period) or 0.0)
    return bench.Clock(Corner(), 4.8e9, tmp_path), sessions


def test_clock_holds_the_found_codes_and_then_strikes(monkeypatch, tmp_path):
    clock, sessions = patched_clock(monkeypatch, tmp_path, (11, 31))
    assert (clock.coarse, clock.fine) == (11, 36)
    cases = [("vbn", "vbn", "vbn", 1, 0.25), ("signal", "t4p", "t4p", -1, 0.75)]
    with pytest.raises(Stopped):
        clock.run(cases)
    sent = sessions[0].sent
    assert ".control" not in sessions[0].text

    # fine 36 to 31 changes every bit but bit 2, then the hold waits out the step and settles
    assert sent[1:6] == [("alter", "ef0 gain=1"), ("alter", "ef1 gain=1"), ("alter", "ef3 gain=1"),
                         ("alter", "ef4 gain=1"), ("alter", "ef5 gain=0")]
    assert sent[6] == ("run_to", pytest.approx(9.3e-9 + lockfind.FINE_SETTLE))
    settled_at = sent[7][1]
    period = 1 / 4.8e9

    # the first slot opens on the first clock edge after the hold, its strike a quarter period into the next cycle
    pause = sent[8][1]
    assert pause >= settled_at
    edges = (pause - 0.5 * period - bench_clock_delay()) / period
    assert edges == pytest.approx(round(edges), abs=1e-6)
    assert sent[9][0] == "alter" and sent[9][1].startswith("@is_vbn[exp] = [ 0 ")
    assert sent[10][0] == "run_to" and sent[10][1] == pytest.approx(pause + strike_slot() * period)
    assert [kind for kind, _ in sent[11:]] == ["alter", "alter", "run_to", "read"]
    assert sent[11][1].startswith("@is_vbn[exp] = [ 0 0 ") and sent[12][1].startswith("@is_t4p[exp] = [ 0 -")


def bench_clock_delay():
    return load_bench().CLOCK_DELAY


def strike_slot():
    return load_bench().SLOT


def test_clock_fails_when_the_finder_fails(monkeypatch, tmp_path):
    clock, sessions = patched_clock(monkeypatch, tmp_path, lockfind.LockError("the line misses one period"))
    with pytest.raises(lockfind.LockError):
        clock.run([("vbn", "vbn", "vbn", 1, 0.25)])
    assert not any(kind == "alter" for kind, _ in sessions[0].sent)


def test_bound_covers_the_finder_and_every_slot(tmp_path):
    bench = load_bench()
    clock = bench.Clock(Corner(), 4.8e9, tmp_path)
    cases = [("vbn", "vbn", "vbn", 1, 0.25)] * 32
    slots = 32 * bench.SLOT / 4.8e9
    finder = (bench.FIRST_SETTLE + 3 * lockfind.MOST_HOLDS * lockfind.SETTLE_CYCLES / 4.8e9)
    assert clock.bound(cases) > slots + finder
