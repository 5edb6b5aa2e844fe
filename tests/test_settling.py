"""Settling deck: front end at fixed codes, line scale, warm start and the controller's trace."""

import types

import numpy as np
import pytest

from dllbench import measure, ngspice, settling
from dllbench.behaviour import LineFit, line_netlist

VDD = 0.7
PERIOD = 1 / 4.8e9
CORNER = types.SimpleNamespace(vdd=VDD)


def fitted(scale=1.0):
    return LineFit(coarse0=8, d0_ps=200.0, weights_ps=[0.5 * (1 << j) for j in range(6)], band_step_ps=8.0,
                   vreg0=0.6, scale=scale)


def setup(**changes):
    values = dict(frequency=4.8e9, preset_coarse=8, preset_fine=20, transistors={"clkin", "drivers", "dac", "ldo", "bbpd", "stage8"},
                  presets={"vreg": 0.605, "vbn": 0.35})
    values |= changes
    return settling.Setup(**values)


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / key.lower()
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))


def edges(t, times, high=0.6, ramp=5e-12):
    """A differential pair whose p side rises at each of times and falls half a period later."""
    p = np.zeros_like(t)
    for time in times:
        p += np.clip((t - time) / ramp + 0.5, 0, 1) - np.clip((t - time - PERIOD / 2) / ramp + 0.5, 0, 1)
    return high * p, high * (1 - p)


# behavioural line

def test_line_of_seven_stages_ends_on_tap_7():
    text = line_netlist(fitted(), VDD, [f"c{j}" for j in range(5)], [f"f{j}" for j in range(6)], stages=7)
    assert " t7p " in text and " t8p " not in text and "bl_x8" not in text
    assert " t8p " in line_netlist(fitted(), VDD, [f"c{j}" for j in range(5)], [f"f{j}" for j in range(6)])
    with pytest.raises(ValueError):
        line_netlist(fitted(), VDD, [], [], stages=9)


# decks

def test_settling_deck_has_stage_8_on_tap_7_loaded_as_in_the_ip(signoff_files):
    fit = fitted()
    fit.current_a = 1e-3
    text, _ = settling.deck(setup(), fit, CORNER, "h.vvp")
    lines = text.splitlines()
    assert "xs8 t7p t7n t8p t8n vbn vreg 0 dll_stage" in lines
    assert "xs9 t8p t8n t9p t9n vbn vreg 0 dll_stage" in lines
    assert "xrefbuf t0p t0n t8p t8n bbclk dp dn vdd 0 dll_refbuf" in lines
    assert not any(line.startswith("Bblp8") for line in lines)
    # the behavioural part draws the current of stages 2 to 7 only
    load = next(line for line in lines if line.startswith("Bblload"))
    assert load.startswith("Bblload vreg 0 I={0.0006*min")


def test_front_end_deck_steps_the_codes_with_no_controller(signoff_files):
    text, starts, stop = settling.front_end_deck(setup(), fitted(), CORNER, [20, 21, 22])
    assert "d_cosim" not in text and "xs8 t7p t7n t8p t8n vbn vreg 0 dll_stage" in text
    assert starts == [0.0, settling.FIRST_SEGMENT, settling.FIRST_SEGMENT + settling.SEGMENT]
    assert stop == pytest.approx(settling.FIRST_SEGMENT + 2 * settling.SEGMENT)
    # f0 goes 0, 1, 0 for 20, 21, 22; f1 0, 0, 1
    source = {line.split()[0]: line for line in text.splitlines() if line.startswith("vf")}
    assert f"pwl(0 0 {starts[1]:.6g} 0" in source["vf0"] and f"{starts[2]:.6g} {VDD:.6g}" in source["vf0"]
    assert f"pwl(0 0 {starts[1]:.6g} 0" in source["vf1"]
    assert "vldo_en ldo_en 0 {vdd}" in text


# front end analysis

def front_end_trace(segments, behavioural_ps, stage8_ps, votes):
    """Taps 0, 7 and 8 and the BBPD's output over code segments with per-segment delays and votes."""
    starts, stop = settling.schedule(len(segments))
    t = np.arange(0, stop, 0.5e-12)
    tap0 = np.arange(0.3e-9, stop, PERIOD)
    bounds = list(starts[1:]) + [stop]

    def per_edge(values):
        return np.array([values[np.searchsorted(bounds, time, side="right")] for time in tap0])

    behavioural = per_edge(behavioural_ps) * 1e-12
    stage8 = per_edge(stage8_ps) * 1e-12
    tap7 = tap0 + behavioural
    tap8 = tap7 + stage8
    data = {"time": t}
    data["v(t0p)"], data["v(t0n)"] = edges(t, tap0)
    data["v(t7p)"], data["v(t7n)"] = edges(t, tap7)
    data["v(t8p)"], data["v(t8n)"] = edges(t, tap8)
    data["v(early)"] = np.zeros_like(t)
    for vote, begin, end in zip(votes, starts, bounds):
        data["v(early)"][(t >= begin) & (t < end)] = VDD * vote
    return data, starts, stop


def test_front_end_segments_give_each_part_its_delay_and_vote():
    behavioural, stage8 = [181.0, 182.0, 183.5], [26.0, 26.5, 27.0]
    data, starts, stop = front_end_trace([20, 21, 22], behavioural, stage8, [1, 1, 0])
    segments = settling.analyse_front_end(data, VDD, PERIOD, [20, 21, 22], starts, stop)
    for fine, short, own in zip([20, 21, 22], behavioural, stage8):
        assert segments[fine].behavioural_ps == pytest.approx(short, abs=0.05)
        assert segments[fine].stage8_ps == pytest.approx(own, abs=0.05)
        assert segments[fine].phase_error_ps == pytest.approx(short + own - PERIOD * 1e12, abs=0.05)
    assert [segments[fine].early_share for fine in (20, 21, 22)] == [1.0, 1.0, 0.0]
    assert segments[21].votes >= 3


def test_front_end_with_a_dead_tap_fails():
    data, starts, stop = front_end_trace([20, 21], [181.0, 182.0], [26.0, 26.0], [1, 0])
    data["v(t7p)"] = np.zeros_like(data["time"])
    data["v(t7n)"] = np.full_like(data["time"], 0.6)
    with pytest.raises(measure.MeasureError):
        settling.analyse_front_end(data, VDD, PERIOD, [20, 21], starts, stop)


def test_front_end_missing_vector_fails():
    data, starts, stop = front_end_trace([20, 21], [181.0, 182.0], [26.0, 26.0], [1, 0])
    del data["v(early)"]
    with pytest.raises(KeyError):
        settling.analyse_front_end(data, VDD, PERIOD, [20, 21], starts, stop)


# threshold and warm start

def segments_with(shares):
    return {fine: settling.Segment(fine, 182.0, 26.0, 0.6 * (fine - 21), share, 6) for fine, share in shares.items()}


def test_vote_turn_is_where_early_turns_late_in_any_order():
    assert settling.vote_turn(segments_with({19: 1.0, 20: 1.0, 21: 0.8, 22: 0.0, 23: 0.0})) == (21, 22)
    assert settling.vote_turn(segments_with({23: 0.0, 21: 0.8, 19: 1.0, 22: 0.0, 20: 1.0})) == (21, 22)
    assert settling.vote_turn(segments_with({19: 1.0, 20: 0.2, 21: 0.0})) == (19, 20)


def test_vote_turn_needs_one_turn_the_right_way():
    assert settling.vote_turn(segments_with({19: 0.0, 20: 0.0, 21: 1.0})) is None
    assert settling.vote_turn(segments_with({19: 1.0, 20: 1.0, 21: 1.0})) is None
    assert settling.vote_turn(segments_with({19: 1.0, 20: 0.0, 21: 1.0, 22: 0.0})) is None
    assert settling.vote_turn(segments_with({19: 1.0, 21: 0.0})) is None


def test_threshold_is_the_mean_error_of_the_pair():
    segments = segments_with({20: 1.0, 21: 1.0, 22: 0.0})
    assert settling.threshold_ps(segments, (21, 22)) == pytest.approx(0.3)


def test_warm_start_is_six_codes_above_the_first_late_code():
    assert settling.warm_start((21, 22)) == 28
    assert settling.warm_start((59, 60)) == 63


def test_front_end_threshold_fails_when_the_votes_do_not_turn(monkeypatch):
    seen = {}

    def always_early(setup, fit, corner, folder, fines):
        seen["fines"] = fines
        return segments_with({fine: 1.0 for fine in fines})

    monkeypatch.setattr(settling, "run_front_end", always_early)
    with pytest.raises(ngspice.SimulationError):
        settling.front_end_threshold(setup(), fitted(), CORNER, "unused")
    # 200 + 0.5 * 17 = 208.5 ps is the code nearest one period at 4.8 GHz
    assert seen["fines"][0] == 17 - settling.THRESHOLD_BELOW and seen["fines"][-1] == 17 + settling.THRESHOLD_ABOVE


def test_front_end_threshold_runs_round_the_fitted_code_whatever_the_scale(monkeypatch):
    seen = []
    monkeypatch.setattr(settling, "run_front_end",
                        lambda setup, fit, corner, folder, fines: seen.append(fines) or segments_with({f: float(f < 18) for f in fines}))
    for scale in (1.0, 1.34):
        settling.front_end_threshold(setup(), fitted(scale), CORNER, "unused")
    assert seen[0] == seen[1]


def test_front_end_threshold_gives_the_pair(monkeypatch):
    monkeypatch.setattr(settling, "run_front_end",
                        lambda setup, fit, corner, folder, fines: segments_with({f: float(f < 20) for f in fines}))
    pair, segments = settling.front_end_threshold(setup(), fitted(), CORNER, "unused")
    assert pair == (19, 20) and 15 in segments


# line scale

def test_scale_takes_stage_8_out_of_the_target():
    fit = fitted(scale=1.0)
    target = fit.delay_ps(8, 17)
    segment = settling.Segment(17, 0.5 * (target - 30.0), 30.0, 0.0, 0.5, 6)
    # the behavioural part must double; stage 8 stays as it is
    assert settling.scale_for(fit, 17, segment) == pytest.approx(2.0)
    fit.scale = 1.5
    assert settling.scale_for(fit, 17, segment) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        settling.scale_for(fit, 17, settling.Segment(17, 100.0, target + 1, 0.0, 0.5, 6))


def test_calibrate_converges_on_a_line_with_an_offset(monkeypatch):
    calls = []

    def front_end(setup, fit, corner, folder, fines):
        calls.append(fit.scale)
        # the behavioural part runs 20 % fast plus a fixed 3 ps, stage 8 slows a little with a longer line
        behavioural = 0.8 * 7 / 8 * fit.delay_ps(8, fines[0]) + 3.0
        return {fines[0]: settling.Segment(fines[0], behavioural, 25.0 + 0.01 * behavioural, 0.0, 0.5, 6)}

    monkeypatch.setattr(settling, "run_front_end", front_end)
    fit = fitted(scale=0.9)
    scale = settling.calibrate(setup(), fit, CORNER, "unused", 17)
    passes = len(calls)
    fit.scale = 1.0
    segment = front_end(None, LineFit(**{**fit.__dict__, "scale": scale}), None, None, [17])[17]
    assert segment.behavioural_ps + segment.stage8_ps == pytest.approx(fit.delay_ps(8, 17), abs=settling.CALIBRATION_TOLERANCE_PS)
    assert calls[0] == settling.FIRST_SCALE and passes <= settling.CALIBRATION_PASSES


def test_calibrate_that_never_settles_fails(monkeypatch):
    passes = iter(range(100))
    monkeypatch.setattr(settling, "run_front_end", lambda setup, fit, corner, folder, fines: {
        fines[0]: settling.Segment(fines[0], 150.0 + 20 * next(passes), 26.0, 0.0, 0.5, 6)})
    with pytest.raises(ngspice.SimulationError):
        settling.calibrate(setup(), fitted(), CORNER, "unused", 17)


# controller trace

def write_trace(path, rows, header=" ".join(settling.TRACE_COLUMNS)):
    path.write_text(header + "\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))
    return path


def test_trace_reads_times_in_seconds_and_the_fields(tmp_path):
    path = write_trace(tmp_path / "t.txt", [(1667, 3, 8, 27, 0, 0, 0), (3334, 3, 8, 31, 0, 1, 1),
                                            (5001, 4, 8, 26, 1, 1, 0)])
    trace = settling.read_trace(path)
    assert trace["time"] == pytest.approx([1.667e-9, 3.334e-9, 5.001e-9])
    assert list(trace["fine"]) == [27, 31, 26] and list(trace["coarse"]) == [8, 8, 8]
    assert list(trace["state"]) == [3, 3, 4] and list(trace["locked"]) == [False, False, True]
    assert list(trace["early"]) == [0, 1, 1]
    assert list(trace["testing"]) == [False, True, False]


def test_trace_cut_short_keeps_its_whole_rows(tmp_path):
    path = write_trace(tmp_path / "t.txt", [(1667, 3, 8, 27, 0, 0, 0), (3334, 3, 8, 26, 0, 1, 0)])
    path.write_text(path.read_text() + "5001 4 8")
    assert settling.read_trace(path)["time"].size == 2


HEADER = " ".join(settling.TRACE_COLUMNS)


@pytest.mark.parametrize("text", ["", f"time state coarse fine locked early testing\n1 3 8 27 0 0 0\n2 3 8 x 0 0 0\n"
                                      f"3 3 8 26 0 0 0\n",
                                  "time_ps state coarse fine locked early\n1 3 8 27 0 0\n2 3 8 26 0 0\n",
                                  f"{HEADER}\n1 3 8 27 0 0 0\n",
                                  f"{HEADER}\n1 3 8 27 0 0\n2 3 8 26 0 0 0\n3 3 8 26 0 0 0\n",
                                  f"{HEADER}\n5 3 8 27 0 0 0\n2 3 8 26 0 0 0\n"])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        settling.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        settling.read_trace(tmp_path / "none.txt")


def test_settling_from_the_trace_matches_the_recorded_bits():
    t = np.arange(0, 120e-9, 1e-12)
    data = {"time": t}
    data["v(t0p)"], data["v(t0n)"] = edges(t, np.arange(0.3e-9, 120e-9, PERIOD))
    data["v(t8p)"], data["v(t8n)"] = edges(t, np.arange(0.3e-9, 120e-9, PERIOD) + PERIOD + 2e-12)

    # one row an lclk cycle: walk from 27 to 24, then dither 24/25 after LOCKED at 80 ns
    cycle = 8 * PERIOD
    times = np.arange(cycle, 120e-9, cycle)
    fine = np.where(times < 40e-9, 27 - (times // 10e-9).astype(int), np.where((times // (2 * cycle)) % 2 == 0, 24, 25))
    rows = [(round(time * 1e12), 4 if time >= 80e-9 else 3, 8, code, int(time >= 80e-9), 0) for time, code in zip(times, fine)]
    trace = {"time": np.array([row[0] for row in rows]) * 1e-12, "state": np.array([row[1] for row in rows]),
             "coarse": np.full(len(rows), 8), "fine": np.array([row[3] for row in rows]),
             "locked": np.array([bool(row[4]) for row in rows]), "early": np.zeros(len(rows), dtype=int)}
    result = settling.analyse(data, VDD, PERIOD, 120e-9, trace)
    assert result.locked and result.locked_at == pytest.approx(times[times >= 80e-9][0])
    assert set(result.codes) == {(8, 24), (8, 25)} and result.dither_span == 2
    assert sum(result.codes.values()) == pytest.approx(120e-9 - result.locked_at)
    assert result.final_state == 4
    assert np.median(result.phase_errors) == pytest.approx(2e-12, abs=0.05e-12)
    assert set(result.trace) >= {"time", "fine", "coarse", "state", "locked"}


# harness

TESTBENCH = """
`timescale 1ps/1ps
module trace_tb;
    logic lclk = 0, pclk = 0, rst_n = 0, bbpd = 0;
    logic [4:0] coarse;
    logic [5:0] fine;
    logic ldo_en, dac_en, locked, lol, cal_fail;
    logic [2:0] state;
    loop_harness #(.PRESET_COARSE(9), .PRESET_FINE(29), .TRACE_FILE("trace_test.txt")) harness (
        .lclk(lclk), .pclk(pclk), .rst_n(rst_n), .bbpd(bbpd), .fld2(1'b0), .fld3(1'b1), .fld5(1'b0), .act(lclk),
        .coarse(coarse), .fine(fine), .ldo_en(ldo_en), .dac_en(dac_en), .locked(locked), .lol(lol),
        .cal_fail(cal_fail), .state(state));
    always #833 lclk = ~lclk;
    always #1250 pclk = ~pclk;
    // the detector votes early on every other lclk cycle
    always @(negedge lclk) bbpd = ~bbpd;
    initial begin
        #1000 rst_n = 1;
        #60000 $finish;
    end
endmodule
"""


def test_harness_writes_a_row_every_lclk_cycle(tmp_path):
    import shutil
    import subprocess
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    bench = tmp_path / "trace_tb.sv"
    bench.write_text(TESTBENCH)
    target = tmp_path / "trace_tb.vvp"
    sources = [str(path) for path in settling.HARNESS]
    subprocess.run(["iverilog", "-g2012", "-s", "trace_tb", "-o", str(target), str(bench), *sources], check=True)
    subprocess.run(["vvp", str(target)], cwd=tmp_path, check=True, capture_output=True)
    trace = settling.read_trace(tmp_path / "trace_test.txt")

    # one row 1 ps after each lclk rising edge (833 ps, then every 1666 ps)
    edges = 833 + 1666 * np.arange(trace["time"].size)
    assert trace["time"] * 1e12 == pytest.approx(edges + 1)
    assert trace["time"].size == (60000 + 1000 - 833) // 1666 + 1
    # the vote alternates cycle by cycle, and the controller starts from its reset codes
    assert set(np.diff(trace["early"])) == {-1, 1}
    assert trace["state"][0] == 0 and trace["fine"][0] == 32 and trace["coarse"][0] == 16


# the deck's detector moved onto the whole IP's threshold pair

def test_match_codes_run_every_third_code_from_6_below_to_24_above_the_pair():
    assert settling.match_codes((24, 25)) == list(range(18, 49, 3))
    assert len(settling.match_codes((24, 25))) == 11
    assert settling.match_codes((3, 4)) == [0, 3, 6, 9, 12, 15, 18, 21, 24, 27]
    assert settling.match_codes((50, 51)) == [44, 47, 50, 53, 56, 59, 62]


def deck_segments(turn_ps, lsb_ps=0.5, zero_code=20, codes=range(10, 31, 2)):
    """Deck segments whose tap-8 error rises lsb_ps a code from zero at zero_code, early below turn_ps."""
    found = {}
    for fine in codes:
        error = lsb_ps * (fine - zero_code)
        found[fine] = settling.Segment(fine, 200.0, 8.0, error, 1.0 if error < turn_ps else 0.0, 6)
    return found


def test_deck_turn_is_the_mean_error_either_side_of_the_turn():
    # errors 1.0 and 2.0 ps at codes 22 and 24 either side of a turn at 1.6 ps
    assert settling.deck_turn_ps(deck_segments(1.6)) == pytest.approx(1.5)
    # any order of the codes
    shuffled = dict(reversed(list(deck_segments(1.6).items())))
    assert settling.deck_turn_ps(shuffled) == pytest.approx(1.5)
    assert settling.deck_turn_ps(deck_segments(99.0)) is None
    late_first = {fine: settling.Segment(fine, 200.0, 8.0, 0.0, 1.0 - seg.early_share, 6)
                  for fine, seg in deck_segments(1.6).items()}
    assert settling.deck_turn_ps(late_first) is None


def test_scale_puts_the_deck_turn_midway_between_the_pair():
    period = 1e12 / 4.8e9
    segments = deck_segments(3.0)            # the deck turns near +3.0 ps, code 26
    scale = settling.scale_to_turn_at(segments, 1.3, period, (23, 24))
    turn = settling.deck_turn_ps(segments)
    # midway between 23 and 24 the deck's delay is period + 0.5 * 3.5 ps; scaled, it reads period + turn
    assert scale == pytest.approx(1.3 * (period + turn) / (period + 0.5 * 3.5))
    # a pair above the deck's turn speeds the line up (a smaller scale), one below it slows it down
    assert settling.scale_to_turn_at(segments, 1.3, period, (29, 30)) < 1.3 < settling.scale_to_turn_at(segments, 1.3, period, (15, 16))


def test_scale_with_no_turn_or_a_pair_outside_the_run_fails():
    period = 1e12 / 4.8e9
    with pytest.raises(ngspice.SimulationError):
        settling.scale_to_turn_at(deck_segments(99.0), 1.3, period, (20, 21))
    with pytest.raises(measure.MeasureError):
        settling.scale_to_turn_at(deck_segments(1.6), 1.3, period, (40, 41))


def test_match_extends_in_the_direction_of_the_votes():
    # ten codes, every third, beyond the last code run, within the bank
    early = deck_segments(99.0, codes=range(18, 49, 3))
    assert settling.match_extension(early) == list(range(51, 64, 3))
    early = deck_segments(99.0, codes=range(0, 20, 3))
    assert settling.match_extension(early) == list(range(21, 49, 3))
    late = deck_segments(-99.0, codes=range(36, 64, 3))
    assert settling.match_extension(late) == list(range(6, 36, 3))
    assert settling.match_extension(deck_segments(1.6)) == []
    # at the end of the bank there is nothing more to run
    assert settling.match_extension(deck_segments(99.0, codes=range(44, 64, 3))) == []


def test_check_codes_run_every_code_round_the_pair():
    assert settling.check_codes((24, 25)) == [22, 23, 24, 25, 26, 27]
    assert settling.check_codes((0, 1)) == [0, 1, 2, 3]


def test_a_check_one_code_low_moves_the_scale_onto_the_pair():
    period = 1e12 / 4.8e9
    # every code: the deck turns between 23 and 24, one code below the whole IP's 24/25
    checked = deck_segments(1.75, codes=range(22, 28))
    assert settling.vote_turn(checked) == (23, 24)
    scale = settling.scale_to_turn_at(checked, 1.3, period, (24, 25))
    # a smaller scale: the line must run faster for the deck to turn one code higher
    assert scale < 1.3
    assert scale == pytest.approx(1.3 * (period + 1.75) / (period + 2.25))


def test_run_holds_one_dither_period_after_locked():
    run = settling.Setup(frequency=4.8e9, preset_coarse=9, preset_fine=31)
    # two updates of four lclk cycles of eight reference cycles
    assert settling.held_after_lock(run) == pytest.approx(2 * 4 * 8 / 4.8e9)
    assert settling.held_after_lock(settling.Setup(frequency=3.2e9, preset_coarse=9, preset_fine=31)) == \
        pytest.approx(20e-9)
    assert settling.held_after_lock(settling.Setup(frequency=4.8e9, preset_coarse=9, preset_fine=31,
                                                   held_after_lock=5e-9)) == 5e-9
