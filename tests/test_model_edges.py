"""Loop model: the whole loop stepped edge by edge, without the RTL."""

import dataclasses
import math

import pytest

from model import BandTable, Loop, LoopParams, Reference, fld_decision

PERIOD = 208.333


def running(params=None, period=PERIOD, code=(24, 32), **options):
    params = params or LoopParams()
    loop = Loop(params, Reference(period), code=code, **options)
    loop.set_enables(1, 1)
    return loop


def test_line_comes_alive_once_vreg_is_up():
    loop = running()
    first = next(edge for edge in iter(loop.step, None) if edge.alive)
    # 0.45 V of 0.60 V is reached after tau * ln 4
    start = 2000.0 * math.log(4)
    assert start <= first.time_ps < start + PERIOD
    assert first.vreg_v >= 0.45


def test_code_reaches_the_line_after_the_code_delay():
    loop = running()
    loop.write_code(5000.0, 24, 40)
    edges = [loop.step() for _ in range(40)]
    moved = [edge for edge in edges if edge.fine == 40]
    assert moved and moved[0].time_ps >= 6000.0 > moved[0].time_ps - PERIOD


def test_bang_bang_steps_settle_on_the_detector_threshold():
    """A test-only stepper moves fine toward the detector: up while early. A swapped sign anywhere
    in the line or detector would run it to a rail instead."""
    loop = running(code=(24, 5))
    fine = 5
    fines = []
    for _ in range(2400):
        edge = loop.step()
        if edge.lclk == 1:
            fine = min(max(fine + (1 if edge.bbpd else -1), 0), 63)
            loop.write_code(edge.time_ps, 24, fine)
            fines.append(fine)
    target = PERIOD + loop.params.bbpd_offset_ps
    lsb = loop.params.bands.lsb_ps(24)
    settled = [loop.line.delay_ps(24, f) for f in fines[-40:]]
    assert min(settled) > target - 3 * lsb and max(settled) < target + 3 * lsb
    assert min(settled) <= target <= max(settled)


def _stepped_to_250(params):
    loop = running(params, code=(24, 21))
    for _ in range(200):
        loop.step()
    loop.reference.set_period(loop.reference.next_ps, 250.0)
    return [loop.step() for _ in range(40)][5:]


def test_frequency_step_inside_the_window_reads_window():
    # locked at 4.8 GHz and stepped to 4.0 GHz: D/T = 0.83 lies inside the window (0.8 to 4/3), so
    # only the BBPD sees it
    edges = _stepped_to_250(LoopParams())
    assert all(edge.bbpd == 1 for edge in edges)
    assert all(fld_decision(edge.fld) == "window" for edge in edges)


def test_long_line_reads_long_and_short_line_reads_short():
    long = running(code=(10, 32))
    short = running(code=(31, 0), period=312.5)
    for loop, decision in ((long, "long"), (short, "short")):
        edges = [loop.step() for _ in range(200)][-20:]
        assert all(fld_decision(edge.fld) == decision for edge in edges)


def test_dead_line_never_toggles():
    loop = running(dead=True)
    edges = [loop.step() for _ in range(400)]
    assert not any(edge.alive for edge in edges)
    assert {edge.act for edge in edges} == {0}
    assert {edge.fld for edge in edges} == {(0, 0, 0)}


def test_stuck_line_runs_again_only_after_the_regulator_was_off():
    loop = running(stuck=True)
    assert not any(loop.step().alive for _ in range(400))

    # enables dropped and raised again: the regulator restarts from 0 V and the line with it
    loop.set_enables(0, 0)
    assert not any(loop.step().alive for _ in range(50))
    loop.set_enables(1, 1)
    assert any(loop.step().alive for _ in range(400))


def test_stuck_line_stays_dead_while_the_enables_never_fall():
    loop = Loop(LoopParams(), Reference(PERIOD), code=(24, 32), stuck=True)
    loop.set_enables(0, 0)
    loop.set_enables(1, 1)
    assert not any(loop.step().alive for _ in range(400))


def test_live_line_toggles_act_every_32_edges():
    loop = running()
    edges = [loop.step() for _ in range(400)]
    alive = [edge for edge in edges if edge.alive]
    toggles = [k for k in range(1, len(alive)) if alive[k].act != alive[k - 1].act]
    assert toggles and all(b - a == 32 for a, b in zip(toggles, toggles[1:]))


def test_stopped_reference_stops_lclk():
    loop = running()
    loop.reference.stop(2000.0, 1e6)
    edges = [loop.step() for _ in range(30)]
    gap = [b.time_ps - a.time_ps for a, b in zip(edges, edges[1:])]
    assert max(gap) >= 1e6
    # lclk counts edges, not time, so it simply pauses across the gap
    changes = [k for k, edge in enumerate(edges) if edge.lclk is not None]
    assert all(b - a == 4 for a, b in zip(changes, changes[1:]))
    assert [edges[k].lclk for k in changes[:2]] in ([1, 0], [0, 1])


def test_supply_moves_the_line_through_the_regulator():
    bands = LoopParams().bands
    params = dataclasses.replace(LoopParams(), bands=BandTable(bands.fine0_ps, bands.weights_ps, [-1.0] * 32))
    quiet = running(params)
    noisy = running(params, vdd=0.75)
    for _ in range(300):
        a, b = quiet.step(), noisy.step()
    assert a.vreg_v == pytest.approx(0.60, abs=1e-6)
    assert b.vreg_v == pytest.approx(0.60 + 0.035 * 0.05, abs=1e-6)
    assert b.delay_ps / a.delay_ps == pytest.approx(1 - 0.035 * 0.05, rel=1e-6)


def test_loop_refuses_garbled_parameters():
    with pytest.raises(ValueError):
        dataclasses.replace(LoopParams(), stage_offsets_ps=(0.0,) * 7)
    with pytest.raises(ValueError):
        dataclasses.replace(LoopParams(), divide=7)
    with pytest.raises(ValueError):
        Loop(LoopParams(), Reference(-PERIOD))
