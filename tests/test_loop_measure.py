"""Measurement code of the loop bench: fitted line, settling trace and whole-IP segments."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from dllbench import measure, settling, wholeip  # noqa: E402
from dllbench.behaviour import LineFit  # noqa: E402

VDD = 0.7
PERIOD = 1 / 4.8e9


def square(t, period, delay, high=VDD):
    """A clock of the given period whose rising edges fall at delay + k * period, with 5 ps ramps."""
    phase = np.mod(t - delay + period / 4, period) - period / 4
    ramp = 5e-12
    rising = np.clip(phase / ramp + 0.5, 0, 1)
    falling = np.clip((phase - period / 2) / ramp + 0.5, 0, 1)
    return high * (rising - falling)


def bits(values, count, names, vdd=VDD):
    """Code traces as the bridged bit voltages that the settling run records, MSB first in names."""
    out = {}
    for k, name in enumerate(reversed(names)):
        out[f"v({name})"] = vdd * ((np.asarray(values) >> k) & 1).astype(float)
    return out


# fitted line

def test_fit_delay_adds_bit_weights_and_band_steps():
    fit = LineFit(coarse0=10, d0_ps=190.0, weights_ps=[0.8, 1.6, 3.2, 6.4, 12.8, 25.6], band_step_ps=9.0, vreg0=0.6)
    assert fit.delay_ps(10, 0) == pytest.approx(190.0)
    assert fit.delay_ps(10, 5) == pytest.approx(190.0 + 0.8 + 3.2)
    assert fit.delay_ps(10, 63) == pytest.approx(190.0 + 50.4)
    # a higher coarse code is a shorter line
    assert fit.delay_ps(11, 0) == pytest.approx(181.0)
    assert fit.delay_ps(9, 0) == pytest.approx(199.0)


def test_fit_scale_and_supply_sensitivity():
    fit = LineFit(coarse0=3, d0_ps=200.0, weights_ps=[1.0] * 6, band_step_ps=10.0, vreg0=0.6, kv_per_v=-1.0, scale=1.01)
    assert fit.delay_ps(3, 0) == pytest.approx(202.0)
    assert fit.delay_ps(3, 0, vreg=0.62) == pytest.approx(200.0 * (1 - 0.02) * 1.01)


def test_lock_fine_picks_the_code_nearest_one_period():
    fit = LineFit(coarse0=0, d0_ps=200.0, weights_ps=[0.5, 1.0, 2.0, 4.0, 8.0, 16.0], band_step_ps=10.0, vreg0=0.6)
    # 200 + 0.5 * 17 = 208.5 is nearest 208.33
    assert loop.lock_fine(fit, 208.33) == 17
    assert loop.lock_fine(fit, 200.0) == 0


# settling trace

def test_lock_band_picks_the_band_whose_middle_is_nearest_one_period():
    ends = {8: (204.4, 237.3), 9: (195.9, 227.3), 10: (188.7, 218.9)}
    # band 9's fine 32 lies at 211.85 ps, band 10's at 204.04 ps
    assert loop.lock_band(ends, 208.33) == 9
    assert loop.lock_band(ends, 205.0) == 10
    assert loop.lock_band(dict(reversed(list(ends.items()))), 208.33) == 9
    assert loop.lock_band(ends, 230.0) == 8


def settling_trace(tap_error_ps=2.0, lock_at=80e-9, stop=120e-9):
    t = np.arange(0, stop, 1e-12)
    fine = np.where(t < 40e-9, 38, np.where(t < 60e-9, 32, np.where((t // 6.67e-9) % 2 == 0, 32, 33)))
    coarse = np.full(t.shape, 12)
    state = np.where(t < lock_at, 3, 4)
    data = {"time": t}
    data |= bits(fine, 6, ["f5", "f4", "f3", "f2", "f1", "f0"])
    data |= bits(coarse, 5, ["c4", "c3", "c2", "c1", "c0"])
    data |= bits(state, 3, ["s2", "s1", "s0"])
    data["v(locked)"] = np.where(t >= lock_at, VDD, 0.0)
    data["v(t0p)"] = square(t, PERIOD, 0.3e-9, 0.6)
    data["v(t0n)"] = 0.6 - data["v(t0p)"]
    data["v(t8p)"] = square(t, PERIOD, 0.3e-9 + PERIOD + tap_error_ps * 1e-12, 0.6)
    data["v(t8n)"] = 0.6 - data["v(t8p)"]
    return data


def test_settling_finds_lock_and_the_held_codes():
    result = settling.analyse(settling_trace(), VDD, PERIOD, 120e-9)
    assert result.locked
    assert result.locked_at == pytest.approx(80e-9, abs=2e-12)
    assert set(result.codes) == {(12, 32), (12, 33)}
    assert sum(result.codes.values()) == pytest.approx(40e-9, rel=1e-3)
    assert result.dither_span == 2
    assert result.final_state == 4


def test_settling_phase_error_has_its_sign_and_size():
    late = settling.analyse(settling_trace(tap_error_ps=2.0), VDD, PERIOD, 120e-9)
    early = settling.analyse(settling_trace(tap_error_ps=-3.0), VDD, PERIOD, 120e-9)
    assert np.median(late.phase_errors) == pytest.approx(2e-12, abs=0.05e-12)
    assert np.median(early.phase_errors) == pytest.approx(-3e-12, abs=0.05e-12)


def test_settling_lock_lost_before_the_end_is_not_held():
    data = settling_trace()
    t = data["time"]
    data["v(locked)"] = np.where((t >= 80e-9) & (t < 110e-9), VDD, 0.0)
    result = settling.analyse(data, VDD, PERIOD, 120e-9)
    assert not result.locked
    assert result.codes == {}


def test_settling_missing_trace_fails():
    data = settling_trace()
    del data["v(f3)"]
    with pytest.raises(KeyError):
        settling.analyse(data, VDD, PERIOD, 120e-9)


def whole_trace(errors_ps, early, current_a=5e-3):
    starts, stop = wholeip.schedule(len(errors_ps))
    t = np.arange(0, stop, 0.5e-12)
    data = {"time": t}
    data["v(xana.t0p)"] = square(t, PERIOD, 0.2e-9, 0.6)
    data["v(xana.t0n)"] = 0.6 - data["v(xana.t0p)"]
    data["v(xana.refc)"] = square(t, PERIOD, 0.2e-9)
    shift = np.zeros_like(t)
    decision = np.zeros_like(t)
    bounds = list(starts[1:]) + [stop]
    for error, flag, begin, end in zip(errors_ps, early, starts, bounds):
        inside = (t >= begin) & (t < end)
        shift[inside] = error * 1e-12
        decision[inside] = VDD * flag
    phase = np.mod(t - (0.2e-9 + PERIOD + shift) + PERIOD / 4, PERIOD) - PERIOD / 4
    data["v(xana.t8p)"] = 0.6 * (np.clip(phase / 5e-12 + 0.5, 0, 1) - np.clip((phase - PERIOD / 2) / 5e-12 + 0.5, 0, 1))
    data["v(xana.t8n)"] = 0.6 - data["v(xana.t8p)"]
    data["v(early)"] = decision
    data["v(lclk)"] = square(t, 8 * PERIOD, 0.25e-9)
    data["v(xana.vreg)"] = np.full_like(t, 0.6)
    data["i(vdd)"] = np.full_like(t, -current_a)
    return data, starts, stop


def test_whole_segments_give_each_code_its_error_and_decision():
    data, starts, stop = whole_trace([1.5, -2.0, 4.0], [0, 1, 0])
    whole = wholeip.analyse(data, VDD, PERIOD, 10, [30, 31, 40], starts, stop)
    assert whole.runs[30].phase_error_ps == pytest.approx(1.5, abs=0.05)
    assert whole.runs[31].phase_error_ps == pytest.approx(-2.0, abs=0.05)
    assert whole.runs[40].phase_error_ps == pytest.approx(4.0, abs=0.05)
    assert whole.runs[30].early_share == 0.0
    assert whole.runs[31].early_share == 1.0
    assert whole.runs[30].cycles >= 10


def test_whole_divide_ratio_and_power():
    data, starts, stop = whole_trace([0.0, 0.0], [1, 0], current_a=4e-3)
    whole = wholeip.analyse(data, VDD, PERIOD, 10, [30, 31], starts, stop)
    assert whole.divide == pytest.approx(8.0)
    assert whole.power_mw == pytest.approx(4e-3 * VDD * 1e3, rel=1e-3)
    assert whole.vreg == pytest.approx(0.6)


def test_whole_run_of_one_code_reads_its_code_but_gives_no_divide_ratio():
    # one code runs 4.2 ns: from 2 ns on it may hold one logic clock edge only (the CI run of c02d794
    # at ff ran a held code alone); the code's error stands, the ratio is refused
    data, starts, stop = whole_trace([1.5], [0])
    data["v(lclk)"] = square(data["time"], 8 * PERIOD, 2.6e-9)
    whole = wholeip.analyse(data, VDD, PERIOD, 10, [30], starts, stop)
    assert whole.runs[30].phase_error_ps == pytest.approx(1.5, abs=0.05)
    assert whole.divide is None
    with pytest.raises(measure.MeasureError):
        wholeip.divide_ratio(whole)


def test_whole_divide_ratio_reads_seven_as_seven():
    data, starts, stop = whole_trace([0.0, 0.0], [1, 0])
    data["v(lclk)"] = square(data["time"], 7 * PERIOD, 0.25e-9)
    assert wholeip.divide_ratio(wholeip.analyse(data, VDD, PERIOD, 10, [30, 31], starts, stop)) == pytest.approx(7.0)


def test_whole_power_counts_phase_one_lanes_and_loads_eight_times():
    data, starts, stop = whole_trace([0.0, 0.0], [1, 0], current_a=4e-3)
    # i(vdd) holds the IP with phase 1's lanes once; the lanes' source reads positive, the loads' negative
    data[wholeip.LANE_SUPPLY] = np.full_like(data["time"], 0.1e-3)
    data[wholeip.LOAD_SUPPLY] = np.full_like(data["time"], -0.01e-3)
    whole = wholeip.analyse(data, VDD, PERIOD, 10, [30, 31], starts, stop)
    assert whole.power_mw == pytest.approx((4e-3 + 7 * 0.1e-3 + 8 * 0.01e-3) * VDD * 1e3, rel=1e-3)


def test_whole_power_with_one_stand_in_supply_missing_fails():
    data, starts, stop = whole_trace([0.0, 0.0], [1, 0])
    data[wholeip.LANE_SUPPLY] = np.full_like(data["time"], 0.1e-3)
    with pytest.raises(measure.MeasureError):
        wholeip.analyse(data, VDD, PERIOD, 10, [30, 31], starts, stop)


def test_whole_missing_tap_edges_fail():
    data, starts, stop = whole_trace([0.0, 0.0], [1, 0])
    data["v(xana.t8p)"] = np.zeros_like(data["time"])
    data["v(xana.t8n)"] = np.full_like(data["time"], 0.6)
    with pytest.raises(measure.MeasureError):
        wholeip.analyse(data, VDD, PERIOD, 10, [30, 31], starts, stop)


# bracket of the detector threshold

def test_bracket_needs_early_below_and_late_above():
    runs = {30: wholeip.Run(10, 30, -0.5, 1.0, 10), 31: wholeip.Run(10, 31, 0.4, 0.0, 10)}
    assert loop.bracket(runs, [30, 31])
    # the same decisions in the other order do not bracket
    swapped = {30: wholeip.Run(10, 30, -0.5, 0.0, 10), 31: wholeip.Run(10, 31, 0.4, 1.0, 10)}
    assert not loop.bracket(swapped, [30, 31])
    # agreeing decisions do not bracket
    agree = {30: wholeip.Run(10, 30, -0.5, 1.0, 10), 31: wholeip.Run(10, 31, 0.4, 0.9, 10)}
    assert not loop.bracket(agree, [30, 31])


def _votes(shares):
    return {code: wholeip.Run(10, code, 0.6 * (code - 31), share, 10) for code, share in shares.items()}


def test_threshold_pair_is_where_early_turns_late():
    assert loop.threshold_pair(_votes({29: 1.0, 30: 1.0, 31: 0.9, 32: 0.0})) == (31, 32)
    # the same votes given in another order give the same pair
    assert loop.threshold_pair(_votes({32: 0.0, 29: 1.0, 31: 0.9, 30: 1.0})) == (31, 32)
    assert loop.threshold_pair(_votes({29: 1.0, 30: 0.2, 31: 0.0, 32: 0.0})) == (29, 30)


def test_threshold_pair_needs_one_flip_the_right_way_between_neighbours():
    # late below and early above is a detector of the wrong sign
    assert loop.threshold_pair(_votes({29: 0.0, 30: 0.0, 31: 1.0, 32: 1.0})) is None
    # the same vote everywhere: the threshold lies outside the codes run
    assert loop.threshold_pair(_votes({29: 1.0, 30: 1.0, 31: 0.8})) is None
    # two flips
    assert loop.threshold_pair(_votes({29: 1.0, 30: 0.0, 31: 1.0, 32: 0.0})) is None
    # a gap between the codes of the flip
    assert loop.threshold_pair(_votes({29: 1.0, 30: 1.0, 32: 0.0})) is None


def test_further_codes_follow_the_votes():
    # all early: tap 8 is early, the threshold lies at longer delays, above
    assert loop.further_codes(_votes({30: 1.0, 31: 1.0, 32: 0.7})) == [33, 34]
    # all late: below
    assert loop.further_codes(_votes({30: 0.0, 31: 0.2, 32: 0.0})) == [28, 29]
    # mixed votes need no further codes, and the ends of the range clip
    assert loop.further_codes(_votes({30: 1.0, 31: 0.0})) == []
    assert loop.further_codes(_votes({62: 1.0, 63: 1.0})) == []
    assert loop.further_codes(_votes({1: 0.0, 2: 0.0})) == [0]


@pytest.mark.parametrize("blocks, stages, last", [({"clkin", "dac", "ldo", "stage8"}, ("t0", "s1", "t8", "t9"), 7),
                                                   ({"clkin", "dac", "ldo"}, ("t0", "s1"), 8)])
def test_settling_deck_starts_stage0_and_its_load_at_rest(tmp_path, monkeypatch, blocks, stages, last):
    import types
    from dllbench.behaviour import LineFit
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / key.lower()
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    fit = LineFit(coarse0=8, d0_ps=200.0, weights_ps=[0.5 * (1 << j) for j in range(6)], band_step_ps=8.0, vreg0=0.6)
    setup = settling.Setup(frequency=4.8e9, preset_coarse=8, preset_fine=20, transistors=blocks,
                           presets={"vreg": 0.605, "vbn": 0.35})
    text, _ = settling.deck(setup, fit, types.SimpleNamespace(vdd=0.7), "h.vvp")
    values = {}
    for line in text.splitlines():
        if line.startswith(".ic "):
            for item in line.split()[1:]:
                node, value = item.split("=")
                assert node not in values, f"{node} preset twice"
                values[node] = float(value)
    for stage in stages:
        assert values[f"v({stage}p)"] == 0
        assert values[f"v({stage}n)"] == pytest.approx(0.605)
    assert values["v(vbn)"] == pytest.approx(0.35) and values[f"v(bl_x{last})"] == 0
    assert f"v(bl_x{last + 1})" not in values
    assert ("v(t8p)" in values) == ("stage8" in blocks)


# lock band of the fit

PERIOD_PS = 1e12 / 4.8e9


def test_band_move_keeps_a_band_that_brackets_one_period():
    assert loop.band_move(195.9, 227.3, PERIOD_PS, 8.0) == 0
    # the ends themselves still bracket
    assert loop.band_move(PERIOD_PS, 240.0, PERIOD_PS, 8.0) == 0
    assert loop.band_move(180.0, PERIOD_PS, PERIOD_PS, 8.0) == 0


def test_band_move_goes_up_from_a_slow_band_and_down_from_a_fast_one():
    # fine 0 above the period: a larger coarse code is a faster line
    assert loop.band_move(213.0, 245.0, PERIOD_PS, 8.0) == 1
    # fine 63 below the period
    assert loop.band_move(176.0, 203.0, PERIOD_PS, 8.0) == -1


def test_band_move_takes_as_many_steps_as_close_the_gap():
    # 21.7 ps over a step of 8 ps takes three codes, over 4 ps six
    assert loop.band_move(230.0, 262.0, PERIOD_PS, 8.0) == 3
    assert loop.band_move(230.0, 262.0, PERIOD_PS, 4.0) == 6
    assert loop.band_move(160.0, 190.0, PERIOD_PS, 9.0) == -3
    # a gap far below one step still moves one code
    assert loop.band_move(208.4, 240.0, PERIOD_PS, 8.0) == 1


@pytest.mark.parametrize("fine0, fine63, step", [(math.nan, 240.0, 8.0), (240.0, 210.0, 8.0), (200.0, 230.0, -8.0),
                                                 (200.0, 230.0, 0.0), (None, 230.0, 8.0)])
def test_band_move_refuses_garbled_runs(fine0, fine63, step):
    with pytest.raises(measure.MeasureError):
        loop.band_move(fine0, fine63, PERIOD_PS, step)


class Bands:
    """Band runs of a line whose bands are given {coarse: (fine 0, fine 63)}, with a band step of
    step ps, recording the bands run and the ends each was clocked at."""

    def __init__(self, ends, step=8.0):
        self.ends, self.step, self.calls = ends, step, []

    def __call__(self, coarse, clocked):
        self.calls.append((coarse, clocked))
        fine0, fine63 = self.ends[coarse]
        return {"fine0_ps": fine0, "fine63_ps": fine63, "band_step_ps": self.step, "weights_ps": [coarse]}


def test_bracketing_band_runs_once_where_the_first_band_brackets():
    line = Bands({9: (195.9, 227.3), 10: (188.7, 218.9)})
    coarse, run, moves = loop.bracketing_band(9, (195.9, 227.3), line, PERIOD_PS)
    assert (coarse, moves, run["weights_ps"]) == (9, 0, [9])
    assert [code for code, _ in line.calls] == [9]


def test_bracketing_band_moves_from_a_guess_that_misses_to_the_next_band():
    line = Bands({9: (213.0, 245.0), 10: (205.0, 236.0), 11: (198.0, 228.0)})
    coarse, run, moves = loop.bracketing_band(9, (195.9, 227.3), line, PERIOD_PS)
    assert (coarse, moves, run["weights_ps"]) == (10, 1, [10])
    # the next band is clocked at the measured ends less one step
    assert line.calls[1] == (10, (205.0, 237.0))


def test_bracketing_band_moves_down_from_a_fast_band():
    line = Bands({8: (204.4, 237.3), 9: (180.0, 205.0)})
    coarse, _, moves = loop.bracketing_band(9, (195.9, 227.3), line, PERIOD_PS)
    assert (coarse, moves) == (8, 1)
    assert [code for code, _ in line.calls] == [9, 8]


def test_bracketing_band_moves_several_codes_from_the_measured_step():
    line = Bands({7: (232.0, 264.0), 10: (205.0, 236.0)})
    coarse, _, moves = loop.bracketing_band(7, (214.2, 249.0), line, PERIOD_PS)
    assert (coarse, moves) == (10, 1)


def test_bracketing_band_fails_after_two_moves_and_names_the_delays():
    # each band 3 ps faster than the last, while the step measured says 8 ps
    line = Bands({code: (240.0 - 3.0 * (code - 5), 272.0 - 3.0 * (code - 5)) for code in range(32)})
    named = r"after 2 moves.*band 5 from 240.00 to 272.00 ps.*band 12 from 219.00 to 251.00 ps"
    with pytest.raises(measure.MeasureError, match=named):
        loop.bracketing_band(5, (200.0, 230.0), line, PERIOD_PS)
    assert [code for code, _ in line.calls] == [5, 9, 12]


def test_bracketing_band_fails_at_the_end_of_the_range_without_another_run():
    line = Bands({31: (213.0, 245.0)})
    with pytest.raises(measure.MeasureError, match="after 0 moves"):
        loop.bracketing_band(31, (136.4, 156.7), line, PERIOD_PS)
    assert len(line.calls) == 1


# preset errors of each sign

def _whole(codes, turn, lsb=0.45):
    """Whole-IP runs whose votes turn late at code turn, tap 8's error growing lsb a code."""
    return {code: wholeip.Run(27, code, 2.0 + lsb * (code - turn), 1.0 if code < turn else 0.0, 10) for code in codes}


def test_preset_signs_read_the_extension_codes():
    # cwire doubled at ss: codes 18 to 26 all early, the votes turning at 27/28 in the extension
    first = _whole(range(18, 27), 28)
    assert not loop.preset_signs(first)
    runs = first | _whole(range(27, 30), 28)
    assert loop.preset_signs(runs)
    assert loop.preset_signs(dict(reversed(list(runs.items()))))


def test_preset_signs_without_a_turn_stay_unlocked():
    assert not loop.preset_signs(_whole(range(18, 33), 40))
    assert not loop.preset_signs(_whole(range(18, 33), 10))


def test_preset_signs_need_the_error_to_grow():
    runs = _whole(range(24, 30), 27)
    runs[24] = replace(runs[24], phase_error_ps=runs[29].phase_error_ps + 0.5)
    assert not loop.preset_signs(runs)
    with pytest.raises(measure.MeasureError):
        loop.preset_signs({})


class FittedLine:
    """A line of delay (base - step * coarse + 0.5 * fine) * (1 + 0.8 * (vreg - 0.6)) ps, standing in
    for the line deck's runs, with the band runs it was asked for."""

    def __init__(self, base, step=6.0):
        self.base, self.step, self.bands = base, step, []

    def delay(self, coarse, fine, vreg=0.6):
        return (self.base - self.step * coarse + 0.5 * fine) * (1 + 0.8 * (vreg - 0.6))

    def line_delays(self, codes, frequency, folder, with_ldo=None, longest_ps=None, vreg_v=0.6):
        return {"delays_ps": [self.delay(coarse, fine, vreg_v) for coarse, fine in codes],
                "runs": {coarse: {"supply_a": 1e-5 * coarse} for coarse, _ in codes}}

    def band_run(self, corner, coarse, ends, current, folder, guess=None):
        self.bands.append((coarse, tuple(ends), current, Path(folder)))
        return {"fine0_ps": self.delay(coarse, 0), "fine63_ps": self.delay(coarse, 63),
                "weights_ps": [0.5 * 2 ** j for j in range(6)], "vreg_v": 0.6, "supply_a": 1e-3, "start": {"vreg": 0.6}}


@pytest.mark.parametrize("base, lock, moved", [(250.0, 9, False), (270.0, 11, True)])
def test_fit_line_moves_to_a_band_that_reaches_one_period(monkeypatch, tmp_path, base, lock, moved):
    import types
    fake = FittedLine(base)
    monkeypatch.setattr(loop.line, "line_delays", fake.line_delays)
    monkeypatch.setattr(loop, "band_run", fake.band_run)
    fit, _ = loop.fit_line(types.SimpleNamespace(name="tt"), tmp_path)
    assert fit.coarse0 == lock
    # band step, slope and current come from the source runs of the band that reaches
    assert fit.band_step_ps == pytest.approx(6.0)
    assert fit.kv_per_v == pytest.approx(0.8, rel=0.05)
    assert fake.bands[-1][2] == pytest.approx(1e-5 * lock)
    assert fit.d0_ps <= PERIOD_PS <= fit.d0_ps + sum(fit.weights_ps)
    if moved:
        # band 9, the table's guess, starts at 216 ps: two steps of 6 ps close the gap
        assert [band[0] for band in fake.bands] == [9, 11]
        assert fake.bands[1][1] == pytest.approx((204.0, 235.5))
        assert fake.bands[1][3] == tmp_path / "band_11" / "fit_band"
    else:
        assert [band[0] for band in fake.bands] == [9]
        assert fake.bands[0][3] == tmp_path / "fit_band"
