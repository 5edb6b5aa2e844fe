"""Loop model: band table, line delay and taps."""

import dataclasses
import math

import pytest

from model import BandTable, Line, LoopParams, Taps, typical_bands


def small_table(kv=0.0):
    """Bands 10 ps apart at fine 0, with bits of 0.5 ps times powers of two."""
    fine0 = [500.0 - 10.0 * c for c in range(32)]
    weights = [[0.5 * (1 << j) for j in range(6)] for _ in range(32)]
    return BandTable(fine0, weights, [kv] * 32)


# band table

def test_typical_bands_hold_the_planned_range_and_steps():
    bands = typical_bands()
    assert bands.delay_ps(0, 32) == pytest.approx(430.0)
    assert bands.delay_ps(31, 32) == pytest.approx(150.0)
    assert bands.delay_ps(12, 32) - bands.delay_ps(13, 32) == pytest.approx(280 / 31)
    assert bands.lsb_ps(0) == pytest.approx(1.0)
    assert bands.lsb_ps(31) == pytest.approx(0.4)


def test_delay_adds_set_bits_and_a_higher_code_is_shorter():
    bands = small_table()
    assert bands.delay_ps(3, 0) == pytest.approx(470.0)
    assert bands.delay_ps(3, 5) == pytest.approx(470.0 + 0.5 + 2.0)
    assert bands.delay_ps(3, 63) == pytest.approx(470.0 + 31.5)
    assert bands.delay_ps(4, 0) == pytest.approx(460.0)
    assert bands.delay_ps(2, 0) == pytest.approx(480.0)


def test_delay_follows_vreg_with_its_sign():
    bands = small_table(kv=-1.0)
    assert bands.delay_ps(0, 0, vreg=0.62, vreg0=0.60) == pytest.approx(500.0 * 0.98)
    assert bands.delay_ps(0, 0, vreg=0.58, vreg0=0.60) == pytest.approx(500.0 * 1.02)


def test_from_ends_gives_binary_bits():
    fine0 = [400.0 - 5 * c for c in range(32)]
    fine63 = [f + 63.0 for f in fine0]
    bands = BandTable.from_ends(fine0, fine63)
    assert bands.weights_ps[7] == pytest.approx((1, 2, 4, 8, 16, 32))
    assert bands.delay_ps(7, 63) == pytest.approx(fine63[7])


def test_band_table_refuses_a_missing_band():
    fine0 = [500.0 - 10.0 * c for c in range(31)]
    with pytest.raises(ValueError, match="31 bands"):
        BandTable(fine0, [[0.5] * 6] * 31, [0.0] * 31)


@pytest.mark.parametrize("change, message", [
    (lambda f, w: (f, w[:5] + [[0.5] * 5] + w[6:]), "5 fine bit weights"),
    (lambda f, w: (f, w[:2] + [[0.5, -0.5, 1, 2, 4, 8]] + w[3:]), "must add delay"),
    (lambda f, w: (f[:4] + [math.nan] + f[5:], w), "not a finite"),
    (lambda f, w: (f[::-1], w), "not shorter"),
])
def test_band_table_refuses_garbled_bands(change, message):
    fine0 = [500.0 - 10.0 * c for c in range(32)]
    weights = [[0.5 * (1 << j) for j in range(6)] for _ in range(32)]
    fine0, weights = change(fine0, weights)
    with pytest.raises(ValueError, match=message):
        BandTable(fine0, weights, [0.0] * 32)


def test_code_out_of_range_raises():
    with pytest.raises(ValueError):
        small_table().delay_ps(32, 0)
    with pytest.raises(ValueError):
        small_table().delay_ps(0, 64)


# taps

def test_taps_are_spaced_by_one_eighth():
    line = Line(LoopParams())
    assert line.tap_ps(1, 240.0) == pytest.approx(30.0)
    assert line.tap_ps(5, 240.0) == pytest.approx(150.0)
    assert line.tap_ps(8, 240.0) == pytest.approx(240.0)


def test_stage_offsets_move_inner_taps_and_keep_tap_8():
    params = dataclasses.replace(LoopParams(), stage_offsets_ps=(2.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.0))
    line = Line(params)
    # mean offset 1 ps is removed, so stage 0 is 1 ps slow and stage 7 is 1 ps fast
    assert line.tap_ps(1, 240.0) == pytest.approx(31.0)
    assert line.tap_ps(7, 240.0) == pytest.approx(211.0)
    assert line.tap_ps(8, 240.0) == pytest.approx(240.0)


def test_line_lock_code_and_band():
    line = Line(dataclasses.replace(LoopParams(), bands=small_table()))
    assert line.lock_code(472.4, coarse=3) == (3, 5)
    # fine 32 is bit 5, 16 ps, so band 4 sits at 476 ps there and band 3 at 486 ps
    assert line.band_for(477.0) == 4
    assert line.band_for(485.0) == 3


def test_tap_waveform_rises_after_its_delay_and_falls_half_a_period_later():
    taps = Taps(Line(LoopParams()))
    taps.launch(0.0, 240.0, 125.0)
    assert taps.sample(8, 239.0)[0] == 0
    assert taps.sample(8, 241.0)[0] == 1
    assert taps.sample(8, 364.0)[0] == 1
    assert taps.sample(8, 366.0)[0] == 0
    assert taps.sample(4, 119.0)[0] == 0
    assert taps.sample(4, 121.0)[0] == 1
    assert taps.sample(8, 239.7)[1] == pytest.approx(0.3)
    assert taps.sample(8, 365.2)[1] == pytest.approx(0.2)


def test_an_empty_line_reads_low():
    taps = Taps(Line(LoopParams()))
    assert taps.sample(8, 100.0) == (0, math.inf)
