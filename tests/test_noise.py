import importlib.util
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dllbench import lockfind, noise
from dllbench.measure import MeasureError
from sessionfake import FakeSession

BAND = (1e4, 1e8)
PERIOD = 1 / 4.8e9


# band integration

def dense_grid(low=1e4, high=1e8, per_decade=400):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def test_white_density_integrates_to_density_squared_times_band():
    frequencies = dense_grid()
    density = np.full(frequencies.size, 2e-15)
    variance = noise.band_variance(frequencies, density, BAND)
    assert variance == pytest.approx(4e-30 * (1e8 - 1e4), rel=1e-4)


def test_flicker_density_integrates_to_log_of_band():
    frequencies = dense_grid(1e3, 1e9, per_decade=10)
    density = np.sqrt(3e-24 / frequencies)
    assert noise.band_variance(frequencies, density, BAND) == pytest.approx(3e-24 * math.log(1e4), rel=1e-9)


def test_band_outside_the_analysis_fails():
    frequencies = dense_grid(1e5, 1e8)
    with pytest.raises(MeasureError):
        noise.band_variance(frequencies, np.ones(frequencies.size), BAND)


@pytest.mark.parametrize("band", [(1e8, 1e4), (0, 1e8), ("a", 1e8), (1e4,)])
def test_garbled_band_fails(band):
    with pytest.raises(MeasureError):
        noise.band_variance(dense_grid(), np.ones(dense_grid().size), band)


def test_garbled_density_fails():
    frequencies = dense_grid()
    density = np.ones(frequencies.size)
    density[3] = np.nan
    with pytest.raises(MeasureError):
        noise.band_variance(frequencies, density, BAND)
    with pytest.raises(MeasureError):
        noise.band_variance(frequencies[::-1], density, BAND)


# jitter of one device over its cycle

def one_point(value, points=20):
    array = np.zeros(points)
    array[7] = value
    return array


def test_white_noise_on_one_point():
    step = PERIOD / 20
    h, white = 1e3 / 1e-15, 1e-22
    variance = noise.stage_jitter(one_point(h), one_point(white), np.zeros(20), step, BAND, 4.8e9)
    expected = h ** 2 * white / 2 * step * 2 * (1e8 - 1e4) / 4.8e9
    assert variance == pytest.approx(expected, rel=1e-12)


def test_flicker_adds_coherently_over_the_cycle():
    step = PERIOD / 20
    h = np.zeros(20)
    h[3], h[4] = 2e14, 1e14
    flicker = np.full(20, 4e-18)
    variance = noise.stage_jitter(h, np.zeros(20), flicker, step, BAND, 4.8e9)
    assert variance == pytest.approx((3e14 * 2e-9 * step) ** 2 * math.log(1e4), rel=1e-12)


def test_opposite_signs_cancel_flicker_but_not_white():
    step = PERIOD / 20
    h = np.zeros(20)
    h[3], h[4] = 2e14, -2e14
    assert noise.stage_jitter(h, np.zeros(20), np.full(20, 4e-18), step, BAND, 4.8e9) == pytest.approx(0, abs=1e-40)
    assert noise.stage_jitter(h, np.full(20, 1e-22), np.zeros(20), step, BAND, 4.8e9) > 0


def test_twice_the_sensitivity_gives_twice_the_jitter():
    step = PERIOD / 20
    h = np.linspace(-1e14, 3e14, 20)
    white, flicker = np.full(20, 1e-22), np.full(20, 1e-18)
    single = noise.stage_jitter(h, white, flicker, step, BAND, 4.8e9)
    double = noise.stage_jitter(2 * h, white, flicker, step, BAND, 4.8e9)
    assert math.sqrt(double) == pytest.approx(2 * math.sqrt(single), rel=1e-12)


def test_stage_jitter_rejects_bad_input():
    step = PERIOD / 20
    with pytest.raises(MeasureError):
        noise.stage_jitter(np.ones(20), np.ones(19), np.ones(20), step, BAND, 4.8e9)
    with pytest.raises(MeasureError):
        noise.stage_jitter(np.ones(20), -np.ones(20), np.ones(20), step, BAND, 4.8e9)
    with pytest.raises(MeasureError):
        noise.stage_jitter(np.ones(20), np.ones(20), np.ones(20), step, (1e4, 3e9), 4.8e9)


# white and flicker from two frequencies

def test_split_recovers_white_and_flicker():
    white, flicker = np.array([1e-22, 3e-23]), np.array([5e-17, 0.0])
    low = white + flicker / 1e5
    high = white + flicker / 1e9
    found_white, found_flicker = noise.white_and_flicker(low, high, 1e5, 1e9)
    assert found_white == pytest.approx(white, rel=1e-9)
    assert found_flicker == pytest.approx(flicker, rel=1e-9, abs=1e-30)


def test_split_needs_rising_frequencies_and_clean_values():
    with pytest.raises(MeasureError):
        noise.white_and_flicker([1.0], [2.0], 1e9, 1e5)
    with pytest.raises(MeasureError):
        noise.white_and_flicker([np.nan], [2.0], 1e5, 1e9)
    with pytest.raises(MeasureError):
        noise.white_and_flicker([-1.0], [2.0], 1e5, 1e9)


# bias sensitivity

def test_bias_fit_recovers_both_slopes_and_signs():
    rng = np.random.default_rng(3)
    vbn = 0.35 + 0.004 * rng.random(40)
    vreg = 0.6 + 0.003 * rng.random(40)
    groups = ["rise", "fall"] * 20
    offsets = {"rise": 40e-12, "fall": 45e-12}
    delays = np.array([offsets[group] for group in groups]) - 0.8e-9 * vbn + 0.3e-9 * vreg
    kb, kr, found, residual = noise.fit_bias(delays, groups, vbn, vreg)
    assert kb == pytest.approx(-0.8e-9, rel=1e-6)
    assert kr == pytest.approx(0.3e-9, rel=1e-6)
    assert found["fall"] - found["rise"] == pytest.approx(5e-12, rel=1e-6)
    assert residual < 1e-18


def test_bias_fit_fails_when_the_nodes_move_together():
    vbn = np.linspace(0.35, 0.36, 10)
    with pytest.raises(MeasureError):
        noise.fit_bias(vbn * 1e-9, ["rise"] * 10, vbn, 2 * vbn)
    with pytest.raises(MeasureError):
        noise.fit_bias(vbn[:9], ["rise"] * 10, vbn, vbn)


# kicks and edges

def test_each_kick_finds_the_tap_edge_of_its_stage_edge():
    stage = 1e-9 + np.arange(10) * PERIOD
    tap = stage + 0.45 * PERIOD
    kicks = np.array([stage[2] - 0.3 * PERIOD, stage[5] + 0.2 * PERIOD, stage[9] + 0.6 * PERIOD])
    phases, indices = noise.kick_targets(kicks, stage, tap, PERIOD)
    assert phases == pytest.approx([-0.3 * PERIOD, 0.2 * PERIOD])
    assert list(indices) == [2, 5]


def test_kick_with_no_edge_in_reach_fails():
    stage = 1e-9 + np.arange(5) * PERIOD
    with pytest.raises(MeasureError):
        noise.kick_targets([10e-9], stage, stage + 0.4 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_targets([], stage, stage + 0.4 * PERIOD, PERIOD)


def test_train_times_step_by_a_fraction_of_the_period():
    times = noise.train_times(2e-9, PERIOD, 4, 20)
    assert np.diff(times) == pytest.approx([PERIOD * 1.05] * 3)
    assert times[0] == pytest.approx(2e-9 + 1e-12)


def test_periodic_resample_wraps_round_the_cycle():
    phases = np.array([-0.4, -0.1, 0.2, 0.45]) * PERIOD
    values = np.array([1.0, 4.0, -2.0, 3.0])
    grid = np.array([-0.25, 0.5, -0.475]) * PERIOD
    found = noise.periodic_resample(phases, values, grid, PERIOD)
    assert found[0] == pytest.approx(2.5)
    # between 0.45 and 0.6 (that is -0.4) of the period
    assert found[1] == pytest.approx(3.0 + (1.0 - 3.0) / 0.15 * 0.05)
    assert found[2] == pytest.approx(2.0)


def test_delays_unwrap_across_the_period():
    crossings = 5e-9 + np.arange(4) * PERIOD + np.array([0.99, 1.01, 0.98, 1.02]) * PERIOD
    delays = noise.unwrapped_delays(crossings, 5e-9, PERIOD)
    assert np.ptp(delays) == pytest.approx(0.04 * PERIOD, rel=1e-6)


# contributors

def test_largest_ranks_in_either_order():
    first = noise.largest({"a": 1.0, "b": 3.0, "c": 2.0}, count=2)
    second = noise.largest({"c": 2.0, "b": 3.0, "a": 1.0}, count=2)
    assert first == second
    assert [name for name, _, _ in first] == ["b", "c"]
    assert first[0][2] == pytest.approx(0.5)


@pytest.mark.parametrize("contributions", [{}, {"a": 0.0}, {"a": -1.0, "b": 2.0}, {"a": float("nan")}])
def test_largest_rejects_empty_or_bad(contributions):
    with pytest.raises(MeasureError):
        noise.largest(contributions)


# codes and files

RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.x.m1\tvoltage-density
\t2\tonoise_n.x.m1_1overf\tvoltage-density
\t3\tonoise_spectrum\tvoltage-density
Values:
 0\t1e5
\t2e-9
\t1e-9
\t2e-9

 1\t1e9
\t1e-9
\t0
\t1e-9
"""


def test_raw_file_reads_devices(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = noise.read_ascii_raw(path)
    assert list(vectors["frequency"]) == [1e5, 1e9]
    assert list(noise.device_densities(vectors)) == ["n.x.m1"]
    assert noise.device_densities(vectors)["n.x.m1"] == pytest.approx([2e-9, 1e-9])


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_ascii_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text(RAW.rstrip().rsplit("\n", 1)[0])
    with pytest.raises(MeasureError):
        noise.read_ascii_raw(path)
    path.write_text(RAW.replace("2e-9", "two", 1))
    with pytest.raises(MeasureError):
        noise.read_ascii_raw(path)
    with pytest.raises(MeasureError):
        noise.device_densities({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_channel_terminals_of_a_stage():
    text = """.subckt cell a b out vdd vss
Nn out a mid vss nmos_lvt l=20n nfin=4 ; comment
Np out b vdd vdd pmos_lvt l=20n nfin=4
Cx out vss 1f
.ends cell"""
    assert noise.channel_terminals(text, "cell") == {"nn": ("out", "mid"), "np": ("out", "vdd")}
    with pytest.raises(MeasureError):
        noise.channel_terminals(text, "other")


# kicks placed after the lock finder

BENCH = Path(__file__).resolve().parents[1] / "benches" / "noise.py"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def load_bench():
    spec = importlib.util.spec_from_file_location("noise_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def spice_value(word, params):
    if word.startswith("{"):
        expression = re.sub(r"(\d+(?:\.\d*)?)([fpnum])\b", lambda found: f"({found[1]}*{SUFFIX[found[2]]})", word[1:-1])
        return float(eval(expression, {}, dict(params)))
    found = re.fullmatch(r"([-+.\deE]+)([fpnum]?)", word)
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def deck_sources(params):
    """Each kick and step source of benches/noise.sp as its function and numbers at params."""
    sources = {}
    for line in BENCH.with_name("noise.sp").read_text().splitlines():
        found = re.match(r"^(ikick_\w+|istep_\w+) \S+ \S+ (pulse|pwl)\((.*)\)\s*$", line)
        if found:
            sources[found[1]] = (found[2], [spice_value(word, params) for word in found[3].split()])
    return sources


def alter_vectors(lines):
    vectors = {}
    for line in lines:
        found = re.fullmatch(r"@(\w+)\[(pulse|pwl)\] = \[ (.*) \]", line)
        assert found, line
        vectors[found[1]] = (found[2], [float(word) for word in found[3].split()])
    return vectors


def test_kick_alters_place_the_sources_as_the_deck_does():
    bench = load_bench()
    period = 1 / 3.2e9
    times = bench.schedule(period, 13.7e-9)
    params = {"per": period, "kick_q": bench.KICK_Q, "kick_count": bench.KICK_COUNT, "outp_at": times["outp_at"],
              "tail_at": times["tail_at"], "check_at": times["check_at"],
              "check_gap": (times["check_second"] - times["check_at"]) / period, "step_at": times["step_at"],
              "vbn_step": bench.VBN_STEP, "vreg_step": bench.VREG_STEP}
    params["kick_peak"] = params["kick_q"] / 1.01e-12
    expected = deck_sources(params)
    assert set(expected) == {"ikick_outp", "ikick_tail", "ikick_check", "istep_vbn", "istep_vreg"}
    found = alter_vectors(noise.kick_alters(times, period, bench.KICK_Q, bench.KICK_COUNT, bench.VBN_STEP,
                                            bench.VREG_STEP))
    assert set(found) == set(expected)
    for name, (kind, values) in expected.items():
        assert found[name][0] == kind
        assert found[name][1] == pytest.approx(values, rel=1e-9, abs=1e-21), name


def test_kick_alters_need_every_time_in_order():
    times = {"outp_at": 14e-9, "tail_at": 20e-9, "check_at": 25e-9, "check_second": 26e-9, "step_at": 27e-9}
    assert len(noise.kick_alters(times, 1 / 4.8e9, 0.5e-15, 20, 1e-6, 30e-6)) == 5
    with pytest.raises(MeasureError):
        noise.kick_alters({**times, "check_second": 24e-9}, 1 / 4.8e9, 0.5e-15, 20, 1e-6, 30e-6)
    missing = dict(times)
    del missing["step_at"]
    with pytest.raises(MeasureError):
        noise.kick_alters(missing, 1 / 4.8e9, 0.5e-15, 20, 1e-6, 30e-6)


def test_schedule_starts_the_kicks_clean_cycles_after_the_settled_edge():
    bench = load_bench()
    period = 1 / 4.8e9
    times = bench.schedule(period, 10.3e-9)
    edges = (times["settled"] - bench.SOURCE_START) / period
    assert edges == pytest.approx(round(edges), abs=1e-6)
    assert 10.3e-9 <= times["settled"] < 10.3e-9 + period
    assert times["outp_at"] == pytest.approx(times["settled"] + bench.CLEAN_CYCLES * period)
    assert times["outp_at"] < times["tail_at"] < times["check_at"] < times["check_second"] < times["step_at"]


class Corner:
    name = "ss"
    vdd = 0.665


def patched_run(monkeypatch, tmp_path, found):
    bench = load_bench()
    sessions = []

    def session(*args):
        sessions.append(FakeSession(*args))
        return sessions[-1]

    def finder(reader, coarse, fine, lsb):
        reader.session.run_to(12.4e-9)
        if isinstance(found, Exception):
            raise found
        return lockfind.Lock(*found, 0.3e-12, [(coarse, fine, -8.7e-12), (*found, 0.3e-12)], 0)

    monkeypatch.setattr(bench, "Session", session)
    monkeypatch.setattr(bench.regulator, "operating_point", lambda *args: {})
    monkeypatch.setattr(bench.regulator, "line_current_vectors", lambda netlist: ["@n.main[id]"])
    monkeypatch.setattr(bench.fixed, "state_params", lambda op: {})
    monkeypatch.setattr(bench.ngspice, "header_lines", lambda: ["* header"])
    monkeypatch.setattr(bench.lockfind, "find_lock", finder)
    monkeypatch.setattr(bench.fixed, "first_guess", lambda name, frequency: (3, 32, 0.6e-12))
    monkeypatch.setattr(bench.lockfind.LineReader, "settle",
                        lambda reader: reader.session.run_to(reader.session.time + 4 * reader.period) or 0.0)
    owner = SimpleNamespace(corner=Corner(), folder=tmp_path, netlist="")
    return bench, bench.Frequency(owner, "3g2", 3.2e9), sessions


def test_transient_places_the_kicks_after_the_found_codes_settle(monkeypatch, tmp_path):
    bench, run, sessions = patched_run(monkeypatch, tmp_path, (3, 47))
    assert (run.coarse, run.fine) == (3, 32)
    run.transient()
    assert (run.coarse, run.fine) == (3, 47)
    session = sessions[0]
    assert ".control" not in session.text
    assert set(lockfind.VECTORS) <= set(run.saved)
    assert session.stop > run.times["stop"]

    # fine 32 to 47: bits 0 to 3 set, then the step's wait and the settle, then the kicks
    kinds = [entry for entry in session.sent if entry[0] == "alter"]
    assert kinds[:4] == [("alter", f"ef{bit} gain=1") for bit in range(4)]
    kicks = [index for index, entry in enumerate(session.sent) if entry[0] == "alter" and entry[1].startswith("@")]
    assert len(kicks) == 5
    held = session.sent[kicks[0] - 1]
    assert held[0] == "run_to" and held[1] <= run.times["settled"] < run.times["outp_at"]
    assert session.sent[kicks[-1] + 1] == ("run_to", run.times["stop"])
    assert session.sent[-1][0] == "read"


def test_bias_run_takes_the_found_coarse_code_at_the_operating_point_fine(monkeypatch, tmp_path):
    bench, run, _ = patched_run(monkeypatch, tmp_path, (3, 47))
    run.transient()
    taken = {}

    def op_deck(vdd, coarse, fine, *args, **kwargs):
        taken["codes"] = coarse, fine
        return "* bias\n.control\n.endc\n"

    monkeypatch.setattr(bench.regulator, "op_deck", op_deck)
    run.op = {"vreg": 0.6}
    run.line_current, run.replica_current, run.vreg, run.vrep = 0.5e-3, 0.1e-3, 0.6, 0.6
    run.kb, run.kr = -4e-9, 1e-10
    run.bias_deck(None)
    assert taken["codes"] == (3, bench.regulator.OP_FINE) != (3, 47)


def test_transient_fails_when_the_finder_fails(monkeypatch, tmp_path):
    bench, run, sessions = patched_run(monkeypatch, tmp_path, lockfind.LockError("the line misses one period"))
    with pytest.raises(lockfind.LockError):
        run.transient()
    assert not any(kind == "alter" for kind, _ in sessions[0].sent)
