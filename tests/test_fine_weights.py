import numpy as np
import pytest

from dllbench import line, measure
from dllbench.ngspice import SimulationError
from test_line_delays import square

WEIGHTS = [0.6, 1.3, 2.9, 5.4, 11.2, 21.9]
CARRIES = [0.6, 0.7, 1.0, 0.6, 1.0, 0.5]
BINARY = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
PAIRS = [(top - 1, top) for top in line.CARRIES]


def delays_of(codes, weights=WEIGHTS, base=300.0, drift=0.0, bow=0.0):
    """Delay of each setting from its bits, plus a drift of `drift` ps a setting and a bowed drift."""
    count = len(codes)
    delays = []
    for index, code in enumerate(codes):
        bits = [(code >> bit) & 1 for bit in range(len(weights))]
        delays.append(base + float(np.dot(bits, weights)) + drift * index + bow * (index - count / 2) ** 2)
    return delays


# drift cancelled

def test_known_carries_without_drift():
    codes = line.weight_codes()
    assert measure.bracketed_steps(codes, delays_of(codes), PAIRS) == pytest.approx(CARRIES, abs=1e-9)


@pytest.mark.parametrize("drift", [1.5, -1.5])
def test_linear_drift_of_either_sign_cancels(drift):
    codes = line.weight_codes()
    delays = delays_of(codes, drift=drift)
    assert measure.bracketed_steps(codes, delays, PAIRS) == pytest.approx(CARRIES, abs=1e-9)

    # the plain difference from the setting before would be far off
    index = codes.index(32)
    assert delays[index] - delays[index - 1] == pytest.approx(0.5 + drift)


def test_bowed_drift_leaves_its_curvature_only():
    codes = line.weight_codes()
    steps = measure.bracketed_steps(codes, delays_of(codes, bow=0.1), PAIRS)
    spans = [2 if top >= line.HELD_TWICE_FROM else 1 for top in line.CARRIES]
    assert steps == pytest.approx([carry - 0.1 * span ** 2 for carry, span in zip(CARRIES, spans)], abs=1e-9)


@pytest.mark.parametrize("drift", [0.9, -0.9])
def test_runs_use_their_last_settings(drift):
    codes = [0, 0, 1, 1, 0, 0]
    delays = np.array(delays_of(codes, drift=drift))
    delays[2] += 3.0
    assert measure.bracketed_steps(codes, delays, [(0, 1)]) == pytest.approx([0.6])


def test_bit_against_fine_zero():
    codes = [0, 1, 0, 2, 0, 32, 0]
    delays = delays_of(codes, drift=-0.8)
    assert measure.bracketed_steps(codes, delays, [(0, 1), (0, 2), (0, 32)]) == pytest.approx([0.6, 1.3, 21.9])


def test_shorter_code_gives_a_negative_step():
    codes = [0, 1, 0, 2, 0]
    steps = measure.bracketed_steps(codes, [300.0, 299.0, 300.0, 302.0, 300.0], [(0, 1), (0, 2)])
    assert steps == pytest.approx([-1.0, 2.0])


# weights from the carries

def test_weights_from_carries_known():
    carries = dict(zip(line.CARRIES, CARRIES))
    assert measure.weights_from_carries(carries) == pytest.approx(WEIGHTS)
    assert measure.weights_from_carries({1: -0.2, 2: 1.0}) == pytest.approx([-0.2, 0.8])


@pytest.mark.parametrize("carries", [{}, {2: 1.0}, {1: 0.5, 4: 1.0}, {1: np.nan}, {1: 0.5, 2: "x"}])
def test_weights_from_carries_bad_input_raises(carries):
    with pytest.raises(measure.MeasureError):
        measure.weights_from_carries(carries)


# bracketed steps that must fail

@pytest.mark.parametrize("codes, delays, pairs", [
    ([0, 1], [300.0, 301.0], [(0, 1)]),
    ([0, 1, 0], [300.0, 301.0], [(0, 1)]),
    ([0, 1, 0], [300.0, np.nan, 300.0], [(0, 1)]),
    ([0, 1, 0], [300.0, "x", 300.0], [(0, 1)]),
    ([0, 1.5, 0], [300.0, 301.0, 300.0], [(0, 1)]),
    ([0, 1, 0], [300.0, 301.0, 300.0], []),
    ([0, 1, 0], [300.0, 301.0, 300.0], [(0, 0)]),
    ([0, 1, 2], [300.0, 301.0, 302.0], [(0, 1)]),
    ([0, 0, 1], [300.0, 300.0, 301.0], [(0, 1)]),
    ([0, 1, 0, 1, 0], [300.0, 301.0, 300.0, 301.0, 300.0], [(0, 1)]),
    ([0, 1, 1, 0], [300.0, 301.0, 301.0, 300.0], [(0, 1)]),
])
def test_bad_input_raises(codes, delays, pairs):
    with pytest.raises(measure.MeasureError):
        measure.bracketed_steps(codes, delays, pairs)


# largest step

def test_largest_step_from_the_weights():
    step, code = measure.largest_fine_step([0.5, 1.0, 2.0, 4.0, 8.0, 18.0], {32: 1.2})
    assert step == pytest.approx(2.5)
    assert code == 31


@pytest.mark.parametrize("carry", [3.0, -3.0])
def test_largest_step_from_the_carry_of_either_sign(carry):
    step, code = measure.largest_fine_step(BINARY, {32: carry})
    assert step == pytest.approx(3.0)
    assert code == 31


def test_largest_step_in_both_orders():
    assert measure.largest_fine_step([0.5, 1.0, 2.0, 4.0, 9.0, 16.0], {32: 0.4}) == (pytest.approx(1.5), 15)
    assert measure.largest_fine_step([0.5, 1.0, 2.0, 4.0, 7.0, 16.0], {32: 0.4}) == (pytest.approx(1.5), 31)
    assert measure.largest_fine_step([0.5, 1.0, 2.0, 4.0, 8.0, 16.0], {16: 0.9, 32: 1.1}) == (pytest.approx(1.1), 31)
    assert measure.largest_fine_step([0.5, 1.0, 2.0, 4.0, 8.0, 16.0], {16: 1.1, 32: 0.9}) == (pytest.approx(1.1), 15)


@pytest.mark.parametrize("weights, carries", [
    ([], {32: 1.0}),
    ([0.5, np.nan], {2: 1.0}),
    (BINARY, {}),
    (BINARY, {64: 1.0}),
    (BINARY, {0: 1.0}),
    (BINARY, {32: np.inf}),
    (BINARY, {32: "x"}),
])
def test_largest_step_bad_input_raises(weights, carries):
    with pytest.raises(measure.MeasureError):
        measure.largest_fine_step(weights, carries)


# run order and vreg of each setting

def test_weight_codes_hold_every_carry_once_after_a_spare_setting():
    codes = line.weight_codes()
    assert codes[:line.WEIGHT_LEAD + 3] == [0] * (line.WEIGHT_LEAD + 2) + [1]
    for base, code in PAIRS:
        hold = 2 if code >= line.HELD_TWICE_FROM else 1
        pattern = [base, base] + [code] * hold + [base] * hold
        found = [index for index in range(len(codes)) if codes[index:index + len(pattern)] == pattern]
        assert len(found) == 1


def test_weight_codes_refuse_a_carry_outside_the_code():
    with pytest.raises(SimulationError):
        line.weight_codes(carries=(64,))
    with pytest.raises(SimulationError):
        line.weight_codes(carries=(0,))


def test_setting_means_of_a_ramp_and_steps():
    times = [0.0, 3e-9, 4e-9]
    stop = 5e-9
    t = np.linspace(0.0, stop, 5001)
    levels = np.where(t < 3e-9, 0.60, np.where(t < 4e-9, 0.61, 0.59))
    means = line.setting_means({"time": t, "v": levels}, "v", times, stop)
    assert means == pytest.approx([0.60, 0.61, 0.59], abs=1e-6)

    ramp = line.setting_means({"time": t, "v": t * 1e9}, "v", times, stop)
    first = line.START + line.FIRST_SETTLE_REGULATED
    assert ramp == pytest.approx([(first + 3e-9) / 2 * 1e9, (3e-9 + line.SWITCH_SETTLE + 4e-9) / 2 * 1e9,
                                  (4e-9 + line.SWITCH_SETTLE + 5e-9) / 2 * 1e9], abs=1e-3)


def test_setting_means_without_samples_raises():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(SimulationError):
        line.setting_means({"time": t, "v": t}, "v", [0.0, 3e-9], 4e-9)


# the whole weights run with the simulation replaced

def fake_run(tmp_path, monkeypatch, drift, write=True, offset=0.0):
    """fine_weights on a record whose line delay is delays_of() for each setting, clocked at 4.8 GHz."""
    def line_delays(codes, frequencies, folder, longest_ps=None, start=None):
        fines = [fine for _, fine in codes]
        times, stop = line.schedule([1.0 / frequency for frequency in frequencies], longest_ps * 1e-12,
                                    line.FIRST_SETTLE_REGULATED)
        delays = delays_of(fines, drift=drift)
        t = np.arange(0.0, stop, 1e-12)
        launches = np.arange(line.START + 5e-12, stop, 0.5 / 4.8e9)
        arrivals = [launch + 1e-12 * delays[int(np.searchsorted(times, launch, side="right")) - 1] for launch in launches]
        data = {"time": t}
        data["v(t0p)"], data["v(t0n)"] = square(t, launches)
        data["v(t8p)"], data["v(t8n)"] = square(t, [arrival for arrival in arrivals if arrival < stop - 20e-12])
        data["v(vreg)"] = 0.605 + 0.01 * np.exp(-t / 2e-9)
        if write:
            names = list(data)
            np.savetxt(folder / "line_c1.dat", np.column_stack([data[name] for name in names]), fmt="%.9e",
                       header=" ".join(names), comments="")
        measured = line._delays(data, times, stop, first_settle=line.FIRST_SETTLE_REGULATED)
        last = dict(zip(fines, measured))
        return {"delays_ps": [last[fine] + offset for fine in fines], "runs": {1: {"vreg_v": 0.605}}}

    monkeypatch.setattr(line, "line_delays", line_delays)
    monkeypatch.setattr(line, "ldo_listed", lambda environ=None: True)
    return line.fine_weights(1, (300.0, 360.0), tmp_path, {"vreg": 0.6}, longest_ps=420.0)


@pytest.mark.parametrize("drift", [0.7, -0.7])
def test_fine_weights_cancel_the_drift(tmp_path, monkeypatch, drift):
    result = fake_run(tmp_path, monkeypatch, drift)
    assert result["delays_ps"] == pytest.approx(delays_of(result["codes"], drift=drift), abs=0.05)
    assert result["carries_ps"] == {top: pytest.approx(carry, abs=0.05) for top, carry in zip(line.CARRIES, CARRIES)}
    assert result["weights_ps"] == pytest.approx(WEIGHTS, abs=0.05)
    assert len(result["vreg_v"]) == len(result["codes"])
    assert result["vreg_v"][0] > result["vreg_v"][-1] > 0.605


def test_fine_weights_without_the_record_fails(tmp_path, monkeypatch):
    with pytest.raises(SimulationError):
        fake_run(tmp_path, monkeypatch, 0.0, write=False)


def test_fine_weights_fail_when_the_record_disagrees_with_the_run(tmp_path, monkeypatch):
    with pytest.raises(SimulationError):
        fake_run(tmp_path, monkeypatch, 0.0, offset=0.2)


def test_fine_weights_refuse_reversed_band_ends(tmp_path, monkeypatch):
    monkeypatch.setattr(line, "ldo_listed", lambda environ=None: True)
    with pytest.raises(SimulationError):
        line.fine_weights(1, (360.0, 300.0), tmp_path, {"vreg": 0.6}, longest_ps=420.0)


def test_carries_below_settle_from_hold_their_base_once():
    codes = line.weight_codes(settle_from=8)
    assert codes[:10] == [0, 0, 1, 0, 1, 2, 1, 3, 4, 3]
    assert codes[10:16] == [7, 7, 8, 8, 7, 7]
    assert len(codes) == len(line.weight_codes()) - 3
    steps = measure.bracketed_steps(codes, delays_of(codes, drift=0.8), PAIRS)
    assert steps == pytest.approx(CARRIES, abs=1e-9)
