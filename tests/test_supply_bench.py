import importlib.util
from pathlib import Path

import pytest

from dllbench.ngspice import SimulationError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "supply.py"
spec = importlib.util.spec_from_file_location("supply_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def operating_point():
    nodes = {"vreg": 0.599, "vbn": 0.331, "iref": 0.34, "vdd": 0.7}
    for name in bench.FIXED.read_text().split():
        if name.startswith("ic_ldo_"):
            nodes["xldo." + name[7:].split("=")[0]] = 0.4
        elif name.startswith("ic_dac_"):
            nodes["xdac." + name[7:].split("=")[0]] = 0.6
    return nodes


def test_start_params_take_each_node_by_its_instance():
    nodes = operating_point()
    nodes["xldo.gate"] = 0.463
    nodes["xdac.vddf"] = 0.689
    params = bench.start_params(nodes)
    assert params["ic_ldo_gate"] == 0.463
    assert params["ic_dac_vddf"] == 0.689
    assert params["ic_vreg"] == 0.599
    assert params["ic_vbn"] == 0.331


def test_start_params_fail_on_a_missing_node():
    nodes = operating_point()
    del nodes["xldo.vrep"]
    with pytest.raises(SimulationError, match="xldo.vrep"):
        bench.start_params(nodes)


def test_bits_run_from_the_lowest():
    assert bench.bits(21) == [1, 0, 1, 0, 1, 0]
    assert bench.bits(32) == [0, 0, 0, 0, 0, 1]
