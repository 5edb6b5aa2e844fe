import numpy as np
import pytest

from dllbench import line
from dllbench.ngspice import SimulationError

FREQUENCY = 4.8e9
HALF = 0.5 / FREQUENCY


def square(t, edges):
    """Differential pair toggling at the given times, with 10 ps linear edges."""
    level = -np.ones_like(t)
    sign = 1
    for edge in edges:
        level += sign * 2 * np.clip((t - edge) / 10e-12 + 0.5, 0.0, 1.0)
        sign = -sign
    return 0.3 + 0.3 * level, 0.3 - 0.3 * level


def waveforms(delays_by_setting, times, stop):
    """tap 0 toggling every half period from START, tap 8 delayed by the delay of the setting at launch."""
    t = np.arange(0.0, stop, 0.5e-12)
    launches = np.arange(line.START + 5e-12, stop, HALF)
    bounds = list(times[1:]) + [stop]
    arrivals = []
    for launch in launches:
        setting = max(index for index, start in enumerate(times) if launch >= start)
        arrival = launch + delays_by_setting[setting]
        if arrival < stop - 20e-12:
            arrivals.append(arrival)
    refp, refn = square(t, launches)
    tap8p, tap8n = square(t, arrivals)
    return {"time": t, "v(t0p)": refp, "v(t0n)": refn, "v(t8p)": tap8p, "v(t8n)": tap8n}, bounds


def schedule(count):
    return line.schedule([1.0 / FREQUENCY] * count)


def test_known_delays_in_two_settings():
    times, stop = schedule(2)
    data, _ = waveforms([180e-12, 260e-12], times, stop)
    delays = line._delays(data, times, stop)
    assert delays == pytest.approx([180.0, 260.0], abs=0.2)


def test_longer_setting_first():
    times, stop = schedule(2)
    data, _ = waveforms([300e-12, 240e-12], times, stop)
    delays = line._delays(data, times, stop)
    assert delays == pytest.approx([300.0, 240.0], abs=0.2)


def test_swapped_taps_fail():
    times, stop = schedule(2)
    data, _ = waveforms([180e-12, 260e-12], times, stop)
    swapped = dict(data)
    swapped["v(t0p)"], swapped["v(t8p)"] = data["v(t8p)"], data["v(t0p)"]
    swapped["v(t0n)"], swapped["v(t8n)"] = data["v(t8n)"], data["v(t0n)"]
    with pytest.raises(Exception):
        line._delays(swapped, times, stop)


def test_unsettled_setting_fails():
    times, stop = schedule(1)
    t = np.arange(0.0, stop, 0.5e-12)
    launches = np.arange(line.START + 5e-12, stop, HALF)
    arrivals = [launch + 200e-12 + 10e-12 * index for index, launch in enumerate(launches) if launch + 260e-12 < stop]
    refp, refn = square(t, launches)
    tap8p, tap8n = square(t, arrivals)
    data = {"time": t, "v(t0p)": refp, "v(t0n)": refn, "v(t8p)": tap8p, "v(t8n)": tap8n}
    with pytest.raises(SimulationError, match="spread"):
        line._delays(data, times, stop)


def test_dead_line_fails():
    times, stop = schedule(1)
    data, _ = waveforms([200e-12], times, stop)
    data["v(t8p)"] = np.zeros_like(data["time"])
    data["v(t8n)"] = np.full_like(data["time"], 0.6)
    with pytest.raises(SimulationError):
        line._delays(data, times, stop)


def test_missing_vector_fails():
    times, stop = schedule(1)
    data, _ = waveforms([200e-12], times, stop)
    del data["v(t8n)"]
    with pytest.raises(KeyError):
        line._delays(data, times, stop)


def test_bits_and_bad_codes():
    assert line._bits(37, 6) == [1, 0, 1, 0, 0, 1]
    with pytest.raises(SimulationError):
        line._bits(64, 6)
    with pytest.raises(SimulationError):
        line._bits(-1, 5)
    with pytest.raises(SimulationError):
        line._bits(2.5, 6)


def test_pwl_steps_only_on_change():
    text = line._pwl([0, 1, 1, 0], [0.0, 1e-9, 2e-9, 3e-9], 0.7)
    assert text.split() == ["0", "0.0", "1.0000e-09", "0.0", "1.0100e-09", "0.7",
                            "3.0000e-09", "0.7", "3.0100e-09", "0.0"]


def test_ldo_listed(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dll_stage inp inn outp outn vbn vreg vss\n.ends\n")
    assert not line.ldo_listed({"SIGNOFF_NETLIST": str(netlist)})
    netlist.write_text(".SUBCKT dll_ldo vdd vref vbn clk f0 f1 f2 f3 f4 f5 en vreg vss\n.ends\n")
    assert line.ldo_listed({"SIGNOFF_NETLIST": str(netlist)})
    with pytest.raises(SimulationError):
        line.ldo_listed({})


def test_clock_follows_each_setting():
    periods = [300e-12, 200e-12]
    times, stop = line.schedule(periods)
    edges = line.clock_edges(times, stop, periods)
    assert edges[0] == pytest.approx(line.START)
    gaps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    first = [gap for gap, edge in zip(gaps, edges) if edge + gap < times[1]]
    second = [gap for gap, edge in zip(gaps, edges) if edge >= times[1]]
    assert first and second
    assert first == pytest.approx([150e-12] * len(first))
    assert second == pytest.approx([100e-12] * len(second))
    assert edges[-1] < stop


def test_spreads_are_reported():
    times, stop = schedule(1)
    data, _ = waveforms([200e-12], times, stop)
    spreads = []
    line._delays(data, times, stop, None, spreads)
    assert len(spreads) == 1 and 0.0 <= spreads[0] < 0.2


def test_bad_requests_fail_before_any_run(tmp_path):
    with pytest.raises(SimulationError, match="frequencies"):
        line.line_delays([(0, 0)], [4.8e9, 3.2e9], tmp_path, with_ldo=False)
    with pytest.raises(SimulationError, match="outside"):
        line.line_delays([(0, 0)], 20e9, tmp_path, with_ldo=False)
    with pytest.raises(SimulationError):
        line.line_delays([(0, 64)], 4.8e9, tmp_path, with_ldo=False)
    with pytest.raises(SimulationError, match="no codes"):
        line.line_delays([], 4.8e9, tmp_path, with_ldo=False)
    assert not any(tmp_path.iterdir())


def test_steady_duty_cycle_is_averaged_not_failed():
    times, stop = schedule(1)
    t = np.arange(0.0, stop, 0.5e-12)
    launches = np.arange(line.START + 5e-12, stop, HALF)
    arrivals = [launch + (203e-12 if index % 2 else 197e-12) for index, launch in enumerate(launches)
                if launch + 230e-12 < stop]
    refp, refn = square(t, launches)
    tap8p, tap8n = square(t, arrivals)
    data = {"time": t, "v(t0p)": refp, "v(t0n)": refn, "v(t8p)": tap8p, "v(t8n)": tap8n}
    assert line._delays(data, times, stop) == pytest.approx([200.0], abs=0.2)


def test_cell_list_is_checked(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in line.LEAF_CELLS[:-1]))
    with pytest.raises(SimulationError, match="DFFHQNx1"):
        line._check_cells({"SIGNOFF_NETLIST": str(netlist)})
    netlist.write_text("".join(f".SUBCKT {cell} a b\n.ends\n" for cell in line.LEAF_CELLS))
    line._check_cells({"SIGNOFF_NETLIST": str(netlist)})


def _line_taps(stage_ps, stop=3e-9):
    """Every tap of a line whose stages 0 to 8 take the given delays, launched at refp/refn every half period from START."""
    t = np.arange(0.0, stop, 0.5e-12)
    launches = np.arange(line.START + 5e-12, stop - 0.5e-9, HALF)
    data = {"time": t}
    data["v(refp)"], data["v(refn)"] = square(t, launches)
    arrival = launches.copy()
    for k, delay in enumerate(stage_ps):
        arrival = arrival + delay * 1e-12
        data[f"v(t{k}p)"], data[f"v(t{k}n)"] = square(t, arrival)
    return data


def test_stage_delays_known():
    stages = [35.0, 21.0, 28.5, 29.0, 28.0, 29.5, 28.7, 28.9, 26.2]
    assert line.stage_delays(_line_taps(stages), 0.5e-9) == pytest.approx(stages, abs=0.05)
    assert line.stage_delays(_line_taps(stages[::-1]), 0.5e-9) == pytest.approx(stages[::-1], abs=0.05)


def test_stage_delays_fail_without_late_edges():
    with pytest.raises(SimulationError, match="no rise edge"):
        line.stage_delays(_line_taps([28.0] * 9), 5e-9)
    data = _line_taps([28.0] * 9)
    del data["v(t5n)"]
    with pytest.raises(KeyError):
        line.stage_delays(data, 0.5e-9)


def test_stage_delays_within_a_window():
    stages = [35.0, 21.0, 28.5, 29.0, 28.0, 29.5, 28.7, 28.9, 26.2]
    data = _line_taps(stages)
    assert line.stage_delays(data, 0.5e-9, 1.5e-9) == pytest.approx(stages, abs=0.05)
    with pytest.raises(SimulationError, match="no rise edge"):
        line.stage_delays(data, 0.5e-9, 0.6e-9)
