import pytest

from dllbench import regulator
from dllbench.ngspice import SimulationError
from tests.test_ngspice import CASES

LDO = """
.subckt dll_ldo vdd vref vbn refp refn f0 f1 f2 f3 f4 f5 en vreg vss
Nup gate dfb vdd vdd pmos_lvt l=20n nfin=20 ; a mirror, drain on gate
Nrep vrep gate vdd vdd pmos_lvt l=20n nfin=160 ; replica pass device
Nrep2 vrep gate vdd vdd pmos_lvt l=20n nfin=40 ; second finger
Nmain vreg gate vdd vdd pmos_lvt l=20n nfin=600 ; main pass device
Nsink vreg gate vss vss nmos_lvt l=20n nfin=50 ; an NMOS on vreg is no pass device
.ends dll_ldo
"""


def test_pass_ratio_counts_pmos_fins_on_each_output():
    assert regulator.pass_ratio(LDO) == pytest.approx(3.0)


def test_pass_ratio_needs_both_devices():
    with pytest.raises(SimulationError, match="no PMOS pass device"):
        regulator.pass_ratio(LDO.replace("Nmain vreg", "Nmain vout"))
    with pytest.raises(SimulationError, match="not in the bench"):
        regulator.pass_ratio(LDO.replace("dll_ldo", "nokit_ldo"))


def test_read_op_keeps_nodes_and_drops_branches():
    nodes = regulator.read_op(CASES / "regulator_op.log")
    assert nodes["vreg"] == pytest.approx(0.5987)
    assert nodes["xldo.gate"] == pytest.approx(0.4412)
    assert "vdd#branch" not in nodes


def test_read_op_fails_without_vreg(tmp_path):
    log = tmp_path / "op.log"
    log.write_text((CASES / "regulator_op.log").read_text().replace("vreg = ", "vout = "))
    with pytest.raises(SimulationError, match="no vreg"):
        regulator.read_op(log)


def test_presets_prefix():
    assert regulator.presets({"vreg": 0.6, "xldo.gate": 0.4}, "xana.") == {"xana.vreg": 0.6, "xana.xldo.gate": 0.4}


def test_line_current_vectors_name_the_main_devices():
    assert regulator.line_current_vectors(LDO) == ["@n.xldo.nmain[ideff]"]
    assert regulator.line_current_vectors(LDO, "xana.xldo") == ["@n.xana.xldo.nmain[ideff]"]


def test_op_deck_holds_refp_refn_at_rest_levels_in_place_of_the_clock_input(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / key.lower()
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    plain = regulator.op_deck(0.7, 8, 32, 1e-3, 3e-4)
    rails = regulator.op_deck(0.7, 8, 32, 1e-3, 3e-4, rails=True)
    assert "dll_clkin" in plain and "vrefp" not in plain
    assert "dll_clkin" not in rails
    assert "vrefp refp 0 0" in rails.splitlines() and "vrefn refn 0 {vdd}" in rails.splitlines()


def test_bias_lines_drive_the_codes_and_draw_the_missing_stages():
    lines = regulator.bias_lines(0.7, 9, 33, "rap ran", 1.5)
    assert "vc0 c0 0 0.7" in lines and "vc1 c1 0 0" in lines and "vc3 c3 0 0.7" in lines
    assert "vf0 f0 0 0.7" in lines and "vf5 f5 0 0.7" in lines and "vf1 f1 0 0" in lines
    assert "xldo vdd vref vbn rap ran fl0 fl1 fl2 fl3 fl4 fl5 en vreg 0 dll_ldo" in lines
    assert "Fmissing vreg 0 vsense 1.5" in lines
    assert any(line.startswith("xfdd5 ") and line.split()[4] == "fd5" for line in lines)


def test_op_deck_adds_the_attempts_option(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / key.lower()
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    assert ".options noopiter" in regulator.op_deck(0.7, 8, 32, 1e-3, 3e-4, option="noopiter").splitlines()
    assert not any(line.startswith(".options") for line in regulator.op_deck(0.7, 8, 32, 1e-3, 3e-4).splitlines())
