"""The BBPD bench's measurement: decisions per cycle and the threshold of a sweep."""

import numpy as np
import pytest

from dllbench import bbpd, measure

VDD = 0.7
PERIOD = 1 / 4.8e9


def _decisions(skews, up_ps, down_ps):
    """A detector that votes early below up_ps on the way up and below down_ps on the way down."""
    half = len(skews) // 2
    return np.array([s < (up_ps if k < half else down_ps) for k, s in enumerate(skews)])


def test_threshold_known_with_hysteresis():
    skews = bbpd.sweep() * 1e12
    found, hysteresis = bbpd.threshold(skews, _decisions(skews, 1.6, 1.1))
    # midpoints of the 0.25 ps steps either side: 1.625 up, 1.125 down
    assert found == pytest.approx(1.375)
    assert hysteresis == pytest.approx(0.5)
    # the hysteresis the other way round has the other sign
    assert bbpd.threshold(skews, _decisions(skews, 1.1, 1.6))[1] == pytest.approx(-0.5)


def test_threshold_negative_and_factor_two():
    skews = bbpd.sweep() * 1e12
    assert bbpd.threshold(skews, _decisions(skews, -2.0, -2.0))[0] == pytest.approx(-2.125)
    assert bbpd.threshold(skews, _decisions(skews, 4.0, 4.0))[0] == pytest.approx(3.875)


def test_threshold_fails_on_wrong_or_missing_turns():
    skews = bbpd.sweep() * 1e12
    # late below and early above: a detector of the wrong sign
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(skews, ~_decisions(skews, 1.0, 1.0))
    # never turns within the sweep
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(skews, np.ones(skews.size, dtype=bool))
    # two turns in one half
    flipping = _decisions(skews, 1.0, 1.0)
    flipping[2] = False
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(skews, flipping)
    # a garbled sweep, a sweep that doesn't fall and unequal lengths
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(np.r_[skews[:skews.size // 2], skews[:skews.size // 2]], _decisions(skews, 1.0, 1.0))
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(np.r_[skews[:5], np.nan, skews[6:]], _decisions(skews, 1.0, 1.0))
    with pytest.raises(measure.MeasureError):
        bbpd.threshold(skews[:-1], _decisions(skews, 1.0, 1.0))


def _ramp(t, edges, high):
    """A waveform rising at each time in edges and falling half a period later, 10 ps ramps."""
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / 10e-12 + 0.5, 0, 1) - np.clip((t - edge - PERIOD / 2) / 10e-12 + 0.5, 0, 1)
    return high * v


def _waves(skews_s, decisions, start=0.2e-9):
    t = np.arange(0, start + (len(skews_s) + 1.5) * PERIOD, 0.5e-12)
    starts = [start + k * PERIOD for k in range(len(skews_s))]
    tap0 = [s + 40e-12 for s in starts]
    tap8 = [a + d for a, d in zip(tap0, skews_s)]
    clock = [a + 20e-12 for a in tap0]
    t0p = _ramp(t, tap0, 0.6)
    t8p = _ramp(t, tap8, 0.6)
    early = np.zeros_like(t)
    for c, vote in zip(clock, decisions):
        early[(t >= c + 30e-12) & (t < c + PERIOD - 10e-12)] = VDD * vote
    return t, t0p, 0.6 - t0p, t8p, 0.6 - t8p, _ramp(t, clock, VDD), early, starts


def test_votes_read_skew_and_decision_per_cycle():
    skews = np.array([-3e-12, 2e-12, 5e-12, -1e-12])
    decisions = [True, False, False, True]
    t, t0p, t0n, t8p, t8n, clock, early, starts = _waves(skews, decisions)
    measured, found = bbpd.votes(t, t0p, t0n, t8p, t8n, clock, early, VDD, PERIOD, starts)
    assert measured == pytest.approx(skews, abs=0.05e-12)
    assert list(found) == decisions
    # swapping the taps swaps the sign of every skew
    swapped, _ = bbpd.votes(t, t8p, t8n, t0p, t0n, clock, early, VDD, PERIOD, starts)
    assert swapped == pytest.approx(-skews, abs=0.05e-12)


def test_votes_fail_without_edges():
    skews = np.array([0.0, 1e-12])
    t, t0p, t0n, t8p, t8n, clock, early, starts = _waves(skews, [True, False])
    with pytest.raises(measure.MeasureError):
        bbpd.votes(t, t0p, t0n, np.zeros_like(t), np.full_like(t, 0.6), clock, early, VDD, PERIOD, starts)
    with pytest.raises(measure.MeasureError):
        bbpd.votes(t, t0p, t0n, t8p, t8n, clock, early, VDD, PERIOD, starts + [starts[-1] + 3 * PERIOD])


def test_clock_source_moves_each_rising_edge():
    lines = bbpd.clock_source("x", ("p", "n"), VDD, PERIOD, [0.0, 2e-12])
    points = lines[0].split("pwl(")[1].rstrip(")").split()
    times = [float(v) for v in points[0::2]]
    assert times == sorted(times)
    assert times[5] - times[1] == pytest.approx(PERIOD + 2e-12)


# threshold by bisection

def replay(probed_skew_to_tap, up_ps, down_ps, low=-2.0, high=8.0, probes=bbpd.BISECTION_PROBES, warm=10):
    """The script's bisection on a detector that turns at up_ps going up and down_ps going down, on tap
    skews that lie at tap_of(source skew). Returns what the script would echo and the waveform's reads."""
    bounds = {side: [low, high] for side in bbpd.SIDES}
    probed, skews, decisions = {}, [], []
    for cycle, side in bbpd.bisection_cycles(warm, probes):
        source = 0.5 * sum(bounds[side])
        tap = probed_skew_to_tap(source)
        decision = tap < (up_ps if side == "up" else down_ps)
        probed[cycle] = (side, source)
        skews.append(tap)
        decisions.append(decision)
        bounds[side][0 if decision else 1] = source
    return probed, np.array(skews), np.array(decisions)


def test_bisection_finds_each_side_within_its_resolution():
    probed, skews, decisions = replay(lambda source: source - 2.6, 1.6, 1.1)
    up, down, offset, window = bbpd.bisection_threshold(probed, skews, decisions, -2.0, 8.0)
    resolution = 10.0 / 2 ** bbpd.BISECTION_PROBES
    assert up == pytest.approx(1.6, abs=resolution / 2)
    assert down == pytest.approx(1.1, abs=resolution / 2)
    assert offset == pytest.approx(0.5 * (up + down)) and window == pytest.approx(up - down)
    # the hysteresis the other way round has the other sign, a negative threshold its sign
    assert bbpd.bisection_threshold(*replay(lambda s: s - 2.6, 1.1, 1.6), -2.0, 8.0)[3] < 0
    assert bbpd.bisection_threshold(*replay(lambda s: s - 2.6, -3.0, -3.0), -2.0, 8.0)[2] == \
        pytest.approx(-3.0, abs=resolution / 2)


def test_bisection_takes_the_measured_skews_not_the_sources():
    probed, skews, decisions = replay(lambda source: 2.0 * source, 3.2, 3.2)
    assert bbpd.bisection_threshold(probed, skews, decisions, -2.0, 8.0)[2] == pytest.approx(3.2, abs=0.16)


def test_bisection_refuses_decisions_the_script_did_not_read():
    probed, skews, decisions = replay(lambda source: source - 2.6, 1.6, 1.1)
    flipped = decisions.copy()
    flipped[0] = not flipped[0]
    with pytest.raises(measure.MeasureError, match="script set"):
        bbpd.bisection_threshold(probed, skews, flipped, -2.0, 8.0)
    with pytest.raises(measure.MeasureError, match="probes"):
        bbpd.bisection_threshold(probed, skews[:-1], decisions, -2.0, 8.0)


def test_bisection_refuses_a_threshold_outside_the_range_or_out_of_order():
    with pytest.raises(measure.MeasureError, match="outside"):
        bbpd.bisection_threshold(*replay(lambda s: s - 2.6, 9.0, 9.0), -2.0, 8.0)
    probed, skews, decisions = replay(lambda source: source - 2.6, 1.6, 1.1)
    skews = skews.copy()
    skews[decisions & (np.array([probed[c][0] for c in sorted(probed)]) == "up")] += 20.0
    with pytest.raises(measure.MeasureError, match="lies above"):
        bbpd.bisection_threshold(probed, skews, decisions, -2.0, 8.0)


def test_bisection_script_pauses_in_order_and_echoes_every_probe():
    lines, stop, pauses = bbpd.bisection_script(PERIOD, 10, 3, -2.0, 8.0, VDD)
    stops = [float(line.split(">")[1]) for line in lines if line.startswith("stop when")]
    assert pauses == len(stops) == lines.count("resume")
    assert all(later > earlier for earlier, later in zip(stops, stops[1:])) and stops[-1] < stop
    assert sum(line.startswith("echo bisect") for line in lines) == 6
    assert sum(line.startswith("if v(early)") for line in lines) == 6
    with pytest.raises(measure.MeasureError):
        bbpd.bisection_script(PERIOD, 10, 3, 8.0, -2.0, VDD)


@pytest.mark.parametrize("text", ["bisect 11 up\n", "bisect 11 sideways 3\n", "bisect 11 up x\n",
                                  "bisect 11 up 3\nbisect 11 up 5.5\n"])
def test_garbled_bisection_lines_fail(tmp_path, text):
    (tmp_path / "b.log").write_text("Circuit: x\n" + text)
    with pytest.raises(measure.MeasureError):
        bbpd.read_bisection(tmp_path / "b.log")


def test_bisection_lines_of_a_real_run():
    from pathlib import Path
    found = bbpd.read_bisection(Path(__file__).parent / "cases" / "bisection_paused.log")
    assert sorted(found) == [cycle for cycle, _ in bbpd.bisection_cycles(10)]
    assert found[11] == ("up", 3.0) and found[13] == ("down", 3.0)


def test_latched_reads_the_first_point_after_each_time():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    early = np.array([0.0, 0.7, 0.0, 0.7])
    assert bbpd.latched(t, early, [0.5, 1.0, 2.5], VDD).tolist() == [True, False, True]
    with pytest.raises(measure.MeasureError):
        bbpd.latched(t, early, [3.5], VDD)


BISECTION_DECK = """* bisection on a flip-flop detector
vskewa skewa 0 0
vskewb skewb 0 0
{clocks}
aa [cka] [da] bridge
ab [ckbn] [db] bridge
aff db da NULL NULL dq NULL flop
ao [dq] [early] out
Rearly early 0 1meg
.model bridge adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
.model out dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.options method=trap
.control
set wr_singlescale
set wr_vecnames
{script}
wrdata bis.txt v(early) v(cka) v(ckb)
quit
.endc
.end
"""


def test_bisection_script_runs_in_ngspice(tmp_path):
    # A flop clocked by clock a samples clock b's complement, so it reads early while b's edge comes
    # late enough; with no hysteresis both sides must close in on one skew, and replaying the
    # bisection on the waveform's reads must give the skews the script set.
    from dllbench import ngspice
    warm = 3
    script, stop, pauses = bbpd.bisection_script(PERIOD, warm, 4, -2.0, 8.0, VDD)
    clocks = bbpd.skewed_clock("cka", ("cka", "ckan"), VDD, PERIOD, "skewa") + \
        bbpd.skewed_clock("ckb", ("ckb", "ckbn"), VDD, PERIOD, "skewb")
    deck = BISECTION_DECK.format(clocks="\n".join(clocks), script="\n".join(script))
    log = ngspice.run_deck(deck, "bis", tmp_path, pauses=pauses)
    probed = bbpd.read_bisection(log)
    assert sorted(probed) == [cycle for cycle, _ in bbpd.bisection_cycles(warm, 4)]
    data = ngspice.read_wrdata(tmp_path / "bis.txt", ["v(early)", "v(cka)", "v(ckb)"])
    cycles = sorted(probed)
    reads = bbpd.latched(data["time"], data["v(early)"], [bbpd.read_time(cycle, PERIOD) for cycle in cycles], VDD)
    sources = [probed[cycle][1] for cycle in cycles]
    up, down, offset, _ = bbpd.bisection_threshold(probed, sources, reads, -2.0, 8.0)
    assert abs(up - down) <= 2 * 10.0 / 2 ** 4
    assert -2.0 < offset < 8.0

    # each probe's edge lies at its skew: clock b's rising crossing less clock a's
    rise_a = measure.crossings(data["time"], data["v(cka)"], VDD / 2, "rise")
    rise_b = measure.crossings(data["time"], data["v(ckb)"], VDD / 2, "rise")
    for cycle, skew in zip(cycles, sources):
        assert (rise_b[cycle] - rise_a[cycle]) * 1e12 == pytest.approx(skew, abs=0.05)
