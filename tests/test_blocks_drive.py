"""Measurement code of the clkin and spinebuf block benches."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import clkin  # noqa: E402
import spinebuf  # noqa: E402
from dllbench import measure  # noqa: E402

VDD = 0.7
PERIOD = 1 / 4.8e9
STEP = 0.25e-12
BEGIN = 1.0e-9


def clock(t, rise, high=VDD, duty=0.5, period=PERIOD, ramp=10e-12):
    """A square wave whose rising edges cross high/2 at rise + k * period."""
    phase = np.mod(t - rise + period / 4, period) - period / 4
    rising = np.clip(phase / ramp + 0.5, 0, 1)
    falling = np.clip((phase - duty * period) / ramp + 0.5, 0, 1)
    return high * (rising - falling)


def pair(t, rise, high=VDD, duty=0.5):
    """True and complement nets whose crossing rises at rise + k * period."""
    p = clock(t, rise, high, duty)
    return p, high - p


def clkin_data(refc_at=40e-12, tap0_at=55e-12, n_late=0.0, refc_duty=0.5):
    t = np.arange(0, BEGIN + 8 * PERIOD, STEP)
    data = {"time": t}
    data["v(ckp)"], data["v(ckn)"] = pair(t, 10e-12)
    data["v(refp)"], _ = pair(t, 30e-12, duty=0.45)
    data["v(refn)"] = VDD - clock(t, 30e-12 + n_late, duty=0.45)
    data["v(refc)"] = clock(t, refc_at, duty=refc_duty)
    data["v(t0p)"], data["v(t0n)"] = pair(t, tap0_at, high=0.6)
    data["v(t1p)"], data["v(t1n)"] = pair(t, tap0_at + 26e-12, high=0.6)
    data["v(vreg)"] = np.full_like(t, 0.6)
    data["i(vclk)"] = np.full_like(t, -1e-4)
    return data


def test_clkin_known_signal():
    found = clkin.analyse(clkin_data(), VDD, PERIOD, BEGIN)
    assert found["delay_ps"] == pytest.approx(20.0, abs=0.05)
    assert found["refc_skew_ps"] == pytest.approx(10.0, abs=0.05)
    assert found["refc_skew_se_ps"] == pytest.approx(10.0, abs=0.05)
    assert found["stage0_ps"] == pytest.approx(25.0, abs=0.05)
    assert found["stage1_ps"] == pytest.approx(26.0, abs=0.05)
    assert found["refc_advance_ps"] == pytest.approx(15.0, abs=0.05)
    assert found["duty_pct"] == pytest.approx(45.0, abs=0.05)
    assert found["refc_duty_pct"] == pytest.approx(50.0, abs=0.05)
    assert found["power_mw"] == pytest.approx(0.07, rel=1e-6)
    assert found["vreg_v"] == pytest.approx(0.6)
    assert found["pn_skew_ps"] == pytest.approx(0.0, abs=0.05)


def test_clkin_signs_follow_the_edges():
    # refc after tap 0 turns the advance negative; refc before the crossing turns the skew negative
    found = clkin.analyse(clkin_data(refc_at=20e-12, tap0_at=45e-12), VDD, PERIOD, BEGIN)
    assert found["refc_skew_ps"] == pytest.approx(-10.0, abs=0.05)
    assert found["refc_advance_ps"] == pytest.approx(25.0, abs=0.05)
    found = clkin.analyse(clkin_data(refc_at=70e-12, tap0_at=45e-12), VDD, PERIOD, BEGIN)
    assert found["refc_advance_ps"] == pytest.approx(-25.0, abs=0.05)


def test_clkin_pn_skew_from_a_late_complement():
    # refn 3 ps late on both of its edges: the worst gap is 3 ps whichever side it is on
    assert clkin.analyse(clkin_data(n_late=3e-12), VDD, PERIOD, BEGIN)["pn_skew_ps"] == pytest.approx(3.0, abs=0.05)
    assert clkin.analyse(clkin_data(n_late=-3e-12), VDD, PERIOD, BEGIN)["pn_skew_ps"] == pytest.approx(3.0, abs=0.05)


def test_pn_skew_takes_the_worse_half_in_both_orders():
    p_rise, p_fall = np.array([0.0, 10.0]), np.array([5.0, 15.0])
    assert clkin.pn_skew(p_rise, p_rise + 1.0, p_fall, p_fall - 2.0) == pytest.approx(2.0)
    assert clkin.pn_skew(p_rise, p_rise - 2.0, p_fall, p_fall + 1.0) == pytest.approx(2.0)
    assert clkin.pn_skew(p_rise, p_rise + np.array([0.5, -4.0]), p_fall, p_fall) == pytest.approx(4.0)


def test_following_pairs_and_fails():
    refs = np.array([1.0, 3.0])
    assert clkin.following(refs, [0.5, 1.2, 2.0, 3.4], 2.0, "x") == pytest.approx([1.2, 3.4])
    with pytest.raises(measure.MeasureError):
        clkin.following(refs, [0.5, 1.2], 2.0, "x")
    with pytest.raises(measure.MeasureError):
        clkin.following(refs, [1.2, 5.5], 2.0, "x")
    with pytest.raises(measure.MeasureError):
        clkin.following([], [1.0], 2.0, "x")


def test_supply_power_and_window():
    t = np.linspace(0, 1e-9, 101)
    current = np.where(t < 0.5e-9, -1e-3, -3e-3)
    assert clkin.supply_power(t, current, VDD, 0.5e-9, 1e-9) == pytest.approx(2.1e-3, rel=0.03)
    assert clkin.supply_power(t, current, VDD, 0.0, 0.4e-9) == pytest.approx(0.7e-3)
    with pytest.raises(measure.MeasureError):
        clkin.supply_power(t, current[:-1], VDD, 0.0, 1e-9)
    with pytest.raises(measure.MeasureError):
        clkin.supply_power(t, np.where(t > 0.2e-9, np.nan, -1e-3), VDD, 0.0, 1e-9)
    with pytest.raises(measure.MeasureError):
        clkin.supply_power(t, current, VDD, 0.5e-9, 2e-9)


def test_clkin_missing_and_garbled_input_fail():
    data = clkin_data()
    # a tap that never switches
    data["v(t0p)"] = data["v(t0n)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        clkin.analyse(data, VDD, PERIOD, BEGIN)
    data = clkin_data()
    del data["v(refc)"]
    with pytest.raises(measure.MeasureError):
        clkin.analyse(data, VDD, PERIOD, BEGIN)
    data = clkin_data()
    data["v(refp)"][100] = np.nan
    with pytest.raises(measure.MeasureError):
        clkin.analyse(data, VDD, PERIOD, BEGIN)
    # the run ends before the measured cycles
    with pytest.raises(measure.MeasureError):
        clkin.analyse(clkin_data(), VDD, PERIOD, BEGIN + 6 * PERIOD)


def spine_data(tap3_at=60e-12, trunk_at=100e-12, lane_at=130e-12, lane_duty=0.5, n_late=0.0):
    t = np.arange(0, BEGIN + 8 * PERIOD, STEP)
    data = {"time": t}
    data["v(t2p)"], data["v(t2n)"] = pair(t, 30e-12, high=0.6)
    data["v(t3p)"], data["v(t3n)"] = pair(t, tap3_at, high=0.6)
    data["v(trunk3p)"], data["v(trunk3n)"] = pair(t, trunk_at)
    data["v(l3p3p)"] = clock(t, lane_at, duty=lane_duty)
    data["v(l3p3n)"] = VDD - clock(t, lane_at + n_late, duty=lane_duty)
    data["i(vspine)"] = np.full_like(t, -0.5e-3)
    return data


def test_spine_known_signal():
    found = spinebuf.analyse(spine_data(), spine_data(tap3_at=58e-12), VDD, PERIOD, BEGIN)
    assert found["stage_ps"] == pytest.approx(30.0, abs=0.05)
    assert found["tap_load_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["trunk_delay_ps"] == pytest.approx(40.0, abs=0.05)
    assert found["lane_delay_ps"] == pytest.approx(70.0, abs=0.05)
    assert found["lane_duty_pct"] == pytest.approx(50.0, abs=0.05)
    assert found["lane_pn_skew_ps"] == pytest.approx(0.0, abs=0.05)
    # a 10 ps ramp from 0 to vdd: 20 to 80% takes 6 ps
    assert found["trunk_rise_ps"] == pytest.approx(6.0, abs=0.05)
    assert found["spine_power_mw"] == pytest.approx(8 * 0.5e-3 * VDD * 1e3, rel=1e-6)


def test_spine_tap_load_sign_and_duty():
    # the bare tap later than the loaded one gives a negative load
    found = spinebuf.analyse(spine_data(), spine_data(tap3_at=63e-12), VDD, PERIOD, BEGIN)
    assert found["tap_load_ps"] == pytest.approx(-3.0, abs=0.05)
    found = spinebuf.analyse(spine_data(lane_duty=0.46, n_late=1.5e-12), spine_data(), VDD, PERIOD, BEGIN)
    assert found["lane_duty_pct"] == pytest.approx(46.0, abs=0.05)
    assert found["lane_pn_skew_ps"] == pytest.approx(1.5, abs=0.05)


def test_spine_lane_later_than_a_period_is_not_paired_back():
    # a lane edge 150 ps behind tap 3 is paired with its own tap edge, not the one after
    found = spinebuf.analyse(spine_data(lane_at=210e-12), spine_data(), VDD, PERIOD, BEGIN)
    assert found["lane_delay_ps"] == pytest.approx(150.0, abs=0.05)


def test_spine_missing_and_garbled_input_fail():
    data = spine_data()
    data["v(trunk3p)"] = data["v(trunk3n)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        spinebuf.analyse(data, spine_data(), VDD, PERIOD, BEGIN)
    data = spine_data()
    del data["i(vspine)"]
    with pytest.raises(measure.MeasureError):
        spinebuf.analyse(data, spine_data(), VDD, PERIOD, BEGIN)
    bare = spine_data()
    bare["v(t3p)"] = bare["v(t3p)"][:-1]
    with pytest.raises(measure.MeasureError):
        spinebuf.analyse(spine_data(), bare, VDD, PERIOD, BEGIN)
    data = spine_data()
    data["i(vspine)"][10] = np.inf
    with pytest.raises(measure.MeasureError):
        spinebuf.analyse(data, spine_data(), VDD, PERIOD, BEGIN)


def test_decks_name_the_ip_loads(monkeypatch, tmp_path):
    for key, value in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice"}.items():
        monkeypatch.setenv(key, value)
    corner = type("Corner", (), {"vdd": VDD})()
    start = {"vreg": 0.6, "vbn": 0.35, "iref": 0.34, "vdd": VDD, "xldo.gate": 0.4}
    text = clkin.deck(corner, PERIOD, start)
    for needed in ("dll_line", "dll_detect.sp", "t7p t7n t8p t8n early q2 q3 q5 act vdd 0 dll_detect", "xdiv refc lclk",
                   "xldo vdd vref vbn refp refn", "INVx4_ASAP7_75t_L", "xclkin ckp ckn refp refn refc vclk"):
        assert needed in text
    assert "Fmissing vreg 0 vsense 0" in text
    loaded, saved = spinebuf.deck(corner, PERIOD, start, True)
    bare, _ = spinebuf.deck(corner, PERIOD, start, False)
    assert "xtrunk3 t3p t3n trunk3p trunk3n vspine" in loaded and "xtrunk3 " not in bare
    assert loaded.count("dll_spinebuf") == bare.count("dll_spinebuf") + 5
    assert "i(vspine)" in saved
