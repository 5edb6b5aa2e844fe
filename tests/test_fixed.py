import pytest

from dllbench import fixed
from dllbench.ngspice import SimulationError


def operating_point():
    nodes = {"vreg": 0.599, "vbn": 0.331, "iref": 0.34, "vdd": 0.7, "xldo.xrep.tail": 0.1, "xldo.copyn": 0.6}
    nodes |= {node: 0.4 for node in fixed.state_names().values() if node not in nodes}
    return nodes


def test_lock_codes_by_corner():
    assert fixed.lock_codes("ss", 4.8e9) == (11, 34)
    assert fixed.lock_codes("ff", 3.2e9) == (1, 39)
    with pytest.raises(SimulationError):
        fixed.lock_codes("sf", 4.8e9)
    with pytest.raises(SimulationError):
        fixed.lock_codes("tt", 4.0e9)


def test_state_params_take_each_node_by_its_instance():
    nodes = operating_point()
    nodes["xldo.gate"] = 0.463
    nodes["xdac.vddf"] = 0.689
    params = fixed.state_params(nodes)
    assert params["ic_ldo_gate"] == 0.463
    assert params["ic_dac_vddf"] == 0.689
    assert params["ic_vreg"] == 0.599
    assert params["ic_vbn"] == 0.331
    assert set(params) == set(fixed.state_names())
    assert not any("xrep" in name or "copy" in name for name in params)


@pytest.mark.parametrize("node", ["xldo.vrep", "xdac.vddf", "vbn"])
def test_state_params_fail_on_a_missing_node(node):
    nodes = operating_point()
    del nodes[node]
    with pytest.raises(SimulationError, match=node):
        fixed.state_params(nodes)


def test_state_names_fail_without_ic_parameters(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* no state\n.param coarse=9\n")
    with pytest.raises(SimulationError):
        fixed.state_names(deck)


def test_first_guess_takes_tt_for_a_corner_not_listed_and_the_nearest_clock():
    assert fixed.first_guess("ss", 4.8e9) == (11, 34, 0.45e-12)
    assert fixed.first_guess("ss", 3.2e9) == (3, 56, 0.6e-12)
    assert fixed.first_guess("nokit_cold", 3.2e9) == (2, 32, 0.6e-12)
    assert fixed.first_guess("ff", 4.5e9) == (8, 30, 0.45e-12)
    assert fixed.first_guess("ff", 3.5e9) == (1, 39, 0.6e-12)
    with pytest.raises(SimulationError):
        fixed.first_guess("tt", 0.0)
