"""Loop model: reference edges, divider, code path and regulator."""

import dataclasses
import math

import pytest

from model import CodePath, Divider, LoopParams, Reference, Regulator


def edges(reference, count):
    return [reference.next_edge()[0] for _ in range(count)]


# reference

def test_reference_edges_are_one_period_apart():
    assert edges(Reference(250.0, start_ps=100.0), 4) == pytest.approx([100, 350, 600, 850])


def test_period_step_applies_from_its_time():
    reference = Reference(200.0)
    reference.set_period(500.0, 300.0)
    assert edges(reference, 6) == pytest.approx([0, 200, 400, 600, 900, 1200])


def test_stop_leaves_a_gap_and_resumes_at_its_end():
    reference = Reference(200.0)
    reference.stop(500.0, 1000.0)
    times = edges(reference, 6)
    assert times == pytest.approx([0, 200, 400, 1500, 1700, 1900])
    assert not any(500 <= t < 1500 for t in times)


@pytest.mark.parametrize("period", [0.0, -208.0, math.nan])
def test_reference_refuses_a_period_that_is_not_positive(period):
    with pytest.raises(ValueError):
        Reference(period)


def test_reference_refuses_garbled_schedules():
    reference = Reference(200.0)
    reference.set_period(1000.0, 250.0)
    with pytest.raises(ValueError):
        reference.set_period(500.0, 300.0)
    reference.stop(2000.0, 500.0)
    with pytest.raises(ValueError):
        reference.stop(2200.0, 500.0)
    with pytest.raises(ValueError):
        reference.stop(4000.0, 0.0)


# divider

def test_divider_gives_one_lclk_period_every_8_edges():
    divider = Divider(8)
    changes = [divider.edge() for _ in range(64)]
    rises = [n + 1 for n, level in enumerate(changes) if level == 1]
    falls = [n + 1 for n, level in enumerate(changes) if level == 0]
    assert rises == list(range(8, 65, 8))
    assert falls == list(range(4, 61, 8))


# code path

def test_code_reaches_the_line_after_its_delay():
    path = CodePath(1000.0, (16, 32))
    path.write(200.0, (16, 33))
    assert path.at(1199.0) == (16, 32)
    assert path.at(1200.0) == (16, 33)


def test_codes_arrive_in_order():
    path = CodePath(500.0, (16, 32))
    path.write(0.0, (16, 33))
    path.write(100.0, (16, 34))
    assert path.at(550.0) == (16, 33)
    assert path.at(600.0) == (16, 34)
    with pytest.raises(ValueError):
        path.write(50.0, (16, 35))


# regulator

def test_regulator_reaches_63_percent_in_one_time_constant():
    params = dataclasses.replace(LoopParams(), ldo_tau_ns=2.0)
    regulator = Regulator(params)
    assert regulator.advance(2000.0, True, 0.70) == pytest.approx(0.60 * (1 - math.exp(-1)), rel=1e-9)
    assert 0.378 < regulator.vreg_v < 0.380


def test_regulator_steps_add_up():
    params = LoopParams()
    one, many = Regulator(params), Regulator(params)
    one.advance(3000.0, True, 0.70)
    for _ in range(30):
        many.advance(100.0, True, 0.70)
    assert many.vreg_v == pytest.approx(one.vreg_v, rel=1e-12)


def test_regulator_falls_when_disabled():
    regulator = Regulator(LoopParams(), vreg_v=0.60)
    regulator.advance(2000.0, False, 0.70)
    assert regulator.vreg_v == pytest.approx(0.60 * math.exp(-1))


def test_regulator_dc_error_and_supply_rejection_keep_their_signs():
    params = dataclasses.replace(LoopParams(), ldo_dc_error_v=0.004, ldo_rejection=0.035)
    regulator = Regulator(params)
    assert regulator.target_v(True, 0.70) == pytest.approx(0.604)
    assert regulator.target_v(True, 0.75) == pytest.approx(0.604 + 0.035 * 0.05)
    assert regulator.target_v(True, 0.65) == pytest.approx(0.604 - 0.035 * 0.05)


def test_regulator_refuses_garbled_inputs():
    with pytest.raises(ValueError):
        Regulator(LoopParams()).advance(-1.0, True, 0.70)
    with pytest.raises(ValueError):
        dataclasses.replace(LoopParams(), ldo_tau_ns=0.0)
