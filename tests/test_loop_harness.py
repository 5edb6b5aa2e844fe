"""The settling run's APB sequencer: it leaves out a write whose register already holds the value."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests/cases/harness_tb.sv", ROOT / "benches/cosim/loop_harness.sv", ROOT / "rtl/dll_sync.sv",
           ROOT / "rtl/dll_ctrl.sv"]


def run(tmp_path, **parameters):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    target = tmp_path / "tb.vvp"
    flags = [f"-Pharness_tb.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-s", "harness_tb", *flags, "-o", str(target), *map(str, SOURCES)],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(target)], check=True, capture_output=True, text=True, cwd=tmp_path).stdout
    assert "no start" not in out
    return {key: [int(v) for v in values.split()] for key, values in re.findall(r"^(\w+) = ([\d ]+)$", out, re.M)}


def test_band_at_its_reset_value_is_not_written(tmp_path):
    found = run(tmp_path, PRESET_COARSE=11, PRESET_FINE=43, WAIT_CYCLES=4, BAND_OFFSET=24)
    assert found["preset"] == [11, 43] and found["wait"] == [4] and found["band"] == [24]
    written = run(tmp_path, PRESET_COARSE=11, PRESET_FINE=43, WAIT_CYCLES=4, BAND_OFFSET=20)
    assert written["band"] == [20]
    # one write fewer is two pclk cycles (5 ns) earlier, give or take an lclk period of the sync
    assert 5000 - 1667 <= written["start_ps"][0] - found["start_ps"][0] <= 5000 + 1667


def test_every_register_written_when_none_holds_its_value(tmp_path):
    found = run(tmp_path, PRESET_COARSE=9, PRESET_FINE=31, WAIT_CYCLES=6, BAND_OFFSET=30)
    assert found["preset"] == [9, 31] and found["wait"] == [6] and found["band"] == [30]


def test_preset_at_reset_values_is_left_out_and_start_still_comes(tmp_path):
    found = run(tmp_path, PRESET_COARSE=16, PRESET_FINE=32, WAIT_CYCLES=4, BAND_OFFSET=24)
    assert found["preset"] == [16, 32] and found["wait"] == [4]
    full = run(tmp_path, PRESET_COARSE=9, PRESET_FINE=31, WAIT_CYCLES=4, BAND_OFFSET=30)
    assert found["start_ps"][0] < full["start_ps"][0]


def test_first_write_lands_after_the_controller_leaves_its_pclk_reset(tmp_path):
    # every register written from its reset value: a write that landed during the controller's
    # pclk reset would be lost, and the register would still hold its reset value
    found = run(tmp_path, PRESET_COARSE=3, PRESET_FINE=5, WAIT_CYCLES=7, BAND_OFFSET=9)
    assert found["preset"] == [3, 5] and found["wait"] == [7] and found["band"] == [9]
    # rst_n rises at 1 ns, pclk rises every 2.5 ns from 1.25 ns: four writes of two cycles after one
    # idle edge and the two-edge release end by about 23 ns, and START follows through lclk's sync
    assert found["start_ps"][0] < 40000
