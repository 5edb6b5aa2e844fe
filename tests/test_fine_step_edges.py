import numpy as np
import pytest

from dllbench import line, measure
from dllbench.measure import MeasureError
from test_line_delays import square

TOPS = line.CARRIES
RISE = [1.9, 0.3, 0.2, 0.1, 0.3, 0.0]
FALL = [0.0, 1.5, 1.6, 1.7, 1.8, 2.4]
MEAN = [(rise + fall) / 2 for rise, fall in zip(RISE, FALL)]


def by_top(steps):
    return dict(zip(TOPS, steps))


# largest step of each edge

def test_known_steps_of_each_edge():
    found, worst = measure.edge_fine_steps({"rise": by_top(RISE), "fall": by_top(FALL), "mean": by_top(MEAN)})
    # a step into bit 0 repeats at every even code, so only its parity is checked
    assert found["rise"][0] == pytest.approx(1.9) and found["rise"][1] % 2 == 0
    assert found["fall"] == (pytest.approx(2.4), 31)
    assert found["mean"] == (pytest.approx(1.2), 31)
    assert worst == (pytest.approx(2.4), "fall", 31)


def test_swapped_edges_swap_the_figures():
    found, worst = measure.edge_fine_steps({"rise": by_top(FALL), "fall": by_top(RISE), "mean": by_top(MEAN)})
    assert found["rise"] == (pytest.approx(2.4), 31)
    assert found["fall"][0] == pytest.approx(1.9) and found["fall"][1] % 2 == 0
    assert worst == (pytest.approx(2.4), "rise", 31)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    rise, fall = by_top(RISE[::order]), by_top(FALL[::order])
    mean = {top: (rise[top] + fall[top]) / 2 for top in TOPS}
    found, worst = measure.edge_fine_steps({"rise": rise, "fall": fall, "mean": mean})
    assert worst[0] == pytest.approx(2.4)
    assert worst[1] == "fall"
    assert found["rise"][0] == pytest.approx(1.9)


def test_a_mean_larger_than_either_edge_wins():
    # a carry can read larger on the mean than on either edge only through the weights derived from
    # the carries, so a plain large mean carry must still come out as the worst
    mean = by_top([0.5, 0.5, 0.5, 0.5, 0.5, 3.0])
    found, worst = measure.edge_fine_steps({"rise": by_top(RISE), "fall": by_top(FALL), "mean": mean})
    assert worst == (pytest.approx(3.0), "mean", 31)


@pytest.mark.parametrize("carries", [
    {"rise": by_top(RISE), "fall": by_top(FALL)},
    {"rise": by_top(RISE), "fall": by_top(FALL), "mean": {}},
    {"rise": by_top(RISE), "fall": dict(list(by_top(FALL).items())[:-1]), "mean": by_top(MEAN)},
    {"rise": by_top(RISE), "fall": by_top(FALL), "mean": list(MEAN)},
    {"rise": by_top(RISE), "fall": by_top(FALL[:-1] + [float("nan")]), "mean": by_top(MEAN)},
    {"rise": by_top(RISE), "fall": by_top(FALL[:-1] + ["2.4 ps"]), "mean": by_top(MEAN)},
    None,
])
def test_missing_or_garbled_carries_fail(carries):
    with pytest.raises(MeasureError):
        measure.edge_fine_steps(carries)


# each edge from a weights run

def fake_edges_run(tmp_path, monkeypatch, lsb_on_rise, write=True):
    """fine_weights on a record where the LSB delays only one edge of tap 8, by 1.0 ps, and every
    other bit both edges by its weight."""
    weights = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]

    def delay(code, rising):
        bits = [(code >> bit) & 1 for bit in range(6)]
        lsb = 2 * weights[0] * bits[0] if rising == lsb_on_rise else 0.0
        return 300.0 + float(np.dot(bits[1:], weights[1:])) + lsb

    def line_delays(codes, frequencies, folder, longest_ps=None, start=None):
        fines = [fine for _, fine in codes]
        times, stop = line.schedule([1.0 / frequency for frequency in frequencies], longest_ps * 1e-12,
                                    line.FIRST_SETTLE_REGULATED)
        t = np.arange(0.0, stop, 1e-12)
        launches = np.arange(line.START + 5e-12, stop, 0.5 / 4.8e9)
        arrivals = []
        for index, launch in enumerate(launches):
            setting = int(np.searchsorted(times, launch, side="right")) - 1
            arrivals.append(launch + 1e-12 * delay(fines[setting], index % 2 == 0))
        data = {"time": t}
        data["v(t0p)"], data["v(t0n)"] = square(t, launches)
        data["v(t8p)"], data["v(t8n)"] = square(t, [arrival for arrival in arrivals if arrival < stop - 20e-12])
        data["v(vreg)"] = np.full_like(t, 0.605)
        if write:
            names = list(data)
            np.savetxt(folder / "line_c1.dat", np.column_stack([data[name] for name in names]), fmt="%.9e",
                       header=" ".join(names), comments="")
        measured = line._delays(data, times, stop, first_settle=line.FIRST_SETTLE_REGULATED)
        last = dict(zip(fines, measured))
        return {"delays_ps": [last[fine] for fine in fines], "runs": {1: {"vreg_v": 0.605}}}

    monkeypatch.setattr(line, "line_delays", line_delays)
    monkeypatch.setattr(line, "ldo_listed", lambda environ=None: True)
    return line.fine_weights(1, (300.0, 360.0), tmp_path, {"vreg": 0.6}, longest_ps=420.0)


@pytest.mark.parametrize("lsb_on_rise", [True, False])
def test_weights_run_gives_each_edge(tmp_path, monkeypatch, lsb_on_rise):
    result = fake_edges_run(tmp_path, monkeypatch, lsb_on_rise)
    one, other = ("rise", "fall") if lsb_on_rise else ("fall", "rise")

    # The edge with the LSB steps 1.0 ps from 0 to 1 and 0.0 ps at 1 to 2 (1.0 less 1.0), the
    # other 0.0 ps and 1.0 ps, and their mean 0.5 ps at every carry.
    assert result[f"carries_{one}_ps"][1] == pytest.approx(1.0, abs=0.05)
    assert result[f"carries_{one}_ps"][2] == pytest.approx(0.0, abs=0.05)
    assert result[f"carries_{other}_ps"][1] == pytest.approx(0.0, abs=0.05)
    assert result[f"carries_{other}_ps"][2] == pytest.approx(1.0, abs=0.05)
    assert result["carries_ps"] == {top: pytest.approx(0.5, abs=0.05) for top in TOPS}

    found, worst = measure.edge_fine_steps({"rise": result["carries_rise_ps"], "fall": result["carries_fall_ps"],
                                            "mean": result["carries_ps"]})
    assert found["mean"][0] == pytest.approx(0.5, abs=0.05)
    assert found[one][0] == pytest.approx(1.0, abs=0.05) and found[one][1] % 2 == 0
    assert found[other][0] == pytest.approx(1.0, abs=0.05) and found[other][1] % 2 == 1
    assert worst[0] == pytest.approx(1.0, abs=0.05)
