import pytest

from dllbench import ngspice, regulator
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


def test_bias_lines_drive_the_codes_and_draw_the_missing_stages():
    lines = regulator.bias_lines(0.7, 9, 33, "rap ran", 1.5)
    assert "vc0 c0 0 0.7" in lines and "vc1 c1 0 0" in lines and "vc3 c3 0 0.7" in lines
    assert "vf0 f0 0 0.7" in lines and "vf5 f5 0 0.7" in lines and "vf1 f1 0 0" in lines
    assert "xldo vdd vref vbn rap ran fl0 fl1 fl2 fl3 fl4 fl5 en vreg 0 dll_ldo" in lines
    assert "Fmissing vreg 0 vsense 1.5" in lines
    assert any(line.startswith("xfdd5 ") and line.split()[4] == "fd5" for line in lines)


def test_op_deck_adds_the_option_and_the_guess(tmp_path, monkeypatch):
    _environment(tmp_path, monkeypatch)
    lines = regulator.op_deck(0.7, 8, 32, 1e-3, 3e-4, guess={"vreg": 0.6012, "xldo.gate": 0.45}, option="noopiter").splitlines()
    assert ".options noopiter" in lines and ".nodeset v(vreg)=0.6012 v(xldo.gate)=0.45" in lines
    assert not any(line.startswith((".options", ".nodeset")) for line in regulator.op_deck(0.7, 8, 32, 1e-3, 3e-4).splitlines())


def _environment(tmp_path, monkeypatch, netlist="* empty\n"):
    for key, text in (("SIGNOFF_HEADER", "* header\n"), ("SIGNOFF_NETLIST", netlist)):
        path = tmp_path / key.lower()
        path.write_text(text)
        monkeypatch.setenv(key, str(path))


def test_held_levels_are_those_of_voltage_sources_to_ground():
    deck = "vdd vdd 0 {vdd}\nVC0 C0 0 0.7\nvsense vreg vst 0\niline vreg 0 1e-3\nrx a 0 1k\nvb b gnd dc 0.1"
    assert regulator.held_levels(deck, 0.735) == {"vdd": 0.735, "c0": 0.7, "b": 0.1}
    with pytest.raises(SimulationError, match="not a DC level"):
        regulator.held_levels(deck + "\nvck ck 0 pulse(0 0.7 1n)", 0.735)


def test_quick_op_deselects_only_the_transient_operating_point(tmp_path, monkeypatch):
    _environment(tmp_path, monkeypatch)
    lines = regulator.op_deck(0.7, 8, 32, 1e-3, 3e-4, quick=True).splitlines()
    assert lines.index(".control") < lines.index(regulator.QUICK_OP) < lines.index("op")
    assert regulator.QUICK_OP.split()[1:5] == ["1", "1", "1", "0"]
    assert regulator.QUICK_OP not in regulator.op_deck(0.7, 8, 32, 1e-3, 3e-4).splitlines()


def test_startup_deck_ramps_the_loads_and_starts_from_the_state(tmp_path, monkeypatch):
    _environment(tmp_path, monkeypatch)
    state = ({"vreg": 0.61, "xldo.gate": 0.47, "c0": 0.0, "vdd": 0.7, "cd0": 0.0}, 0.4e-3, 0.12e-3)
    lines = regulator.startup_deck(0.735, 9, 32, 1.6e-3, 0.48e-3, state, "up.raw").splitlines()
    assert "iline vreg 0 pwl(0 0.0004 1n 0.0016)" in lines
    assert "ireplica xldo.vrep 0 pwl(0 0.00012 1n 0.00048)" in lines
    start = next(line for line in lines if line.startswith(".ic ")).split()[1:]
    assert "v(vreg)=0.61" in start and "v(xldo.gate)=0.47" in start and "v(cd0)=0" in start
    assert "v(vdd)=0.735" in start and "v(vdd)=0.7" not in start
    assert "v(c0)=0.735" in start and "v(c1)=0" in start and "v(en)=0.735" in start and "v(vref)=0.6" in start
    assert "vc0 c0 0 0.735" in lines
    control, end = lines.index(".control"), lines.index(".endc")
    assert lines[control + 1] == "tran 100p 10n 8n 100p uic"
    assert lines[control + 2:end] == ["set filetype=ascii", "write up.raw"]
    assert "op" not in lines and lines.index(".ic " + " ".join(start)) < control


def test_rest_deck_starts_at_zero_and_ramps_the_loads_in_after_vreg_is_up(tmp_path, monkeypatch):
    _environment(tmp_path, monkeypatch)
    lines = regulator.rest_deck(0.665, 9, 32, 1.6e-3, 0.48e-3, "rest.raw").splitlines()
    assert "iline vreg 0 pwl(0 0 2n 0 4n 0.0016)" in lines
    assert "ireplica xldo.vrep 0 pwl(0 0 2n 0 4n 0.00048)" in lines
    assert f"iiref iref 0 {regulator.IREF:g}" in lines

    # only the held nodes and the DAC's filtered supplies are set, and the enable is high
    start = dict(word.removeprefix("v(").replace(")", "").split("=")
                 for word in next(line for line in lines if line.startswith(".ic ")).split()[1:])
    assert start["en"] == "0.665" and start["vdd"] == "0.665" and start["xdac.vddf"] == "0.665"
    assert start["xdac.vddt"] == "0.665"
    assert start["c0"] == "0.665" and start["c1"] == "0" and start["ckn"] == "0.665" and start["vref"] == "0.6"
    assert not {"vreg", "vbn", "iref", "xldo.vrep", "xldo.gate", "cd0"} & set(start)

    control, end = lines.index(".control"), lines.index(".endc")
    assert lines[control + 1:end] == ["tran 100p 10n 8n 1p uic", "set filetype=ascii", "write rest.raw"]
    assert ".options interp" in lines[:control] and "op" not in lines


RAW = """Title: * regulator operating point under the line's load
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(vreg)\tvoltage
\t3\tv(xldo.vrep)\tvoltage
\t4\tv(n.xldo.xrepfine.nc1n#di)\tvoltage
\t5\tv(vbn)\tvoltage
Values:
 0\t9.900000000000000e-09
\t7.350000000000000e-01
\t6.200000000000000e-01
\t6.100000000000000e-01
\t1.000000000000000e-03
\t3.400000000000000e-01
 1\t1.000000000000000e-08
\t7.350000000000000e-01
\t6.030000000000000e-01
\t6.020000000000000e-01
\t2.000000000000000e-03
\t3.500000000000000e-01
"""


def _raw(tmp_path, text):
    raw = tmp_path / "up.raw"
    raw.write_text(text)
    return raw


def _raw_text(points):
    """An ASCII raw file of vdd, vreg, vrep, one internal node and vbn at (time, vreg) points."""
    head = ["Title: * regulator", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 6",
            f"No. Points: {len(points)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(vdd)\tvoltage",
            "\t2\tv(vreg)\tvoltage", "\t3\tv(xldo.vrep)\tvoltage", "\t4\tv(n.xldo.xrepfine.nc1n#di)\tvoltage",
            "\t5\tv(vbn)\tvoltage", "Values:"]
    body = []
    for index, (time, vreg) in enumerate(points):
        body += [f" {index}\t{time:.15e}"] + [f"\t{value:.15e}" for value in (0.735, vreg, vreg - 1e-3, 2e-3, 0.35)]
    return "\n".join(head + body) + "\n"


def test_read_raw_end_takes_the_last_point_and_no_internal_node(tmp_path):
    nodes = regulator.read_raw_end(_raw(tmp_path, RAW), 10e-9)
    assert nodes == {"vdd": 0.735, "vreg": 0.603, "xldo.vrep": 0.602, "vbn": 0.35}


def test_read_raw_end_fails_on_short_garbled_or_missing_runs(tmp_path):
    with pytest.raises(SimulationError, match="short of"):
        regulator.read_raw_end(_raw(tmp_path, RAW), 20e-9)
    with pytest.raises(SimulationError, match="not an ASCII raw"):
        regulator.read_raw_end(_raw(tmp_path, RAW.replace("Values:", "Binary:")), 10e-9)
    with pytest.raises(SimulationError, match="values for"):
        regulator.read_raw_end(_raw(tmp_path, RAW.rsplit("\t3.5", 1)[0]), 10e-9)
    with pytest.raises(SimulationError, match="a point is not numbers"):
        regulator.read_raw_end(_raw(tmp_path, RAW.replace("\t6.030000000000000e-01", "\tnan?")), 10e-9)
    with pytest.raises(SimulationError, match="no vreg"):
        regulator.read_raw_end(_raw(tmp_path, RAW.replace("v(vreg)", "v(vout)")), 10e-9)
    with pytest.raises(SimulationError, match="no raw file"):
        regulator.read_raw_end(tmp_path / "missing.raw", 10e-9)


def test_read_raw_end_judges_the_settling_over_the_window(tmp_path):
    settled = _raw(tmp_path, _raw_text([(18e-9, 0.6012), (19e-9, 0.6008), (20e-9, 0.6010)]))
    assert regulator.read_raw_end(settled, 20e-9, 1e-3)["vreg"] == pytest.approx(0.601)
    for points in ([(18e-9, 0.5950), (19e-9, 0.6008), (20e-9, 0.6010)], [(18e-9, 0.6010), (19e-9, 0.6080), (20e-9, 0.6010)]):
        with pytest.raises(SimulationError, match="not settled"):
            regulator.read_raw_end(_raw(tmp_path, _raw_text(points)), 20e-9, 1e-3)
    with pytest.raises(SimulationError, match="one point"):
        regulator.read_raw_end(_raw(tmp_path, _raw_text([(20e-9, 0.6010)])), 20e-9, 1e-3)


def _op_log(vreg, vbn=0.35):
    return "\n".join(f"{node} = {value:.6e}" for node, value in
                     (("vdd", 0.735), ("vreg", vreg), ("vbn", vbn), ("iref", 0.36), ("xldo.vrep", vreg - 1e-3),
                      ("xldo.gate", 0.45), ("c0", 0.0))) + "\n"


class FakeSpice:
    """Stands in for ngspice: decks whose name is in converge end at that vreg, the rest fail."""

    def __init__(self, converge):
        self.converge, self.names, self.decks = converge, [], {}

    def __call__(self, text, name, folder):
        self.names.append(name)
        self.decks[name] = text
        if name not in self.converge:
            raise SimulationError(f"{name}: no convergence")
        log = folder / f"{name}.log"
        log.write_text(_op_log(self.converge[name]))
        if "write " in text:
            stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2][:-1]) * 1e-9
            points = [(stop - 1e-9, self.converge[name] + 2e-4), (stop, self.converge[name])]
            (folder / text.split("write ")[1].split()[0]).write_text(_raw_text(points))
        return log


@pytest.fixture
def fake(tmp_path, monkeypatch):
    _environment(tmp_path, monkeypatch, LDO)
    monkeypatch.setattr(regulator, "_states", {})
    corner = ngspice.Corner(name="ff", vdd=0.735, temp=-40.0, header=tmp_path / "signoff_header", netlist=tmp_path / "signoff_netlist")

    def install(converge):
        spice = FakeSpice(converge)
        monkeypatch.setattr(ngspice, "run_deck", spice)
        return spice
    return corner, install


def test_the_first_code_starts_from_rest_and_the_next_from_the_kept_state(fake, tmp_path):
    corner, install = fake
    spice = install({"op_rest": 0.6035, "op_rest_settle": 0.6021, "op_settled": 0.6024})
    nodes = regulator.operating_point(corner, 9, 1e-3, tmp_path, "op")
    assert nodes["vreg"] == pytest.approx(0.6024) and nodes["xldo.gate"] == pytest.approx(0.45)
    assert spice.names == ["op_rest", "op_rest_settle", "op_settled"]
    assert "iline vreg 0 pwl(0 0 2n 0 4n 0.001)" in spice.decks["op_rest"].splitlines()

    # The start's last 20 ns go on from the first 10 ns's end at the startup step, the loads held.
    settle = spice.decks["op_rest_settle"].splitlines()
    assert "v(vreg)=0.6035" in spice.decks["op_rest_settle"] and "iline vreg 0 pwl(0 0.001 1n 0.001)" in settle
    assert "tran 100p 20n 18n 100p uic" in settle and "tran 100p 10n 8n 1p uic" in spice.decks["op_rest"].splitlines()

    # The solve is seeded by every node of the transient's end that no source holds, with no optran.
    solve = spice.decks["op_settled"].splitlines()
    assert ".nodeset v(vreg)=0.6021 v(xldo.vrep)=0.6011 v(vbn)=0.35" in solve
    assert regulator.QUICK_OP in solve and "iline vreg 0 0.001" in solve

    spice = install({"next_startup": 0.6030, "next_settled": 0.6031})
    assert regulator.operating_point(corner, 10, 1.2e-3, tmp_path, "next")["vreg"] == pytest.approx(0.6031)
    assert spice.names == ["next_startup", "next_settled"]
    assert "v(vreg)=0.6024" in spice.decks["next_startup"] and "v(xldo.gate)=0.45" in spice.decks["next_startup"]
    assert "iline vreg 0 pwl(0 0.001 1n 0.0012)" in spice.decks["next_startup"].splitlines()
    assert ".nodeset v(vreg)=0.603 v(xldo.vrep)=0.602 v(vbn)=0.35" in spice.decks["next_settled"].splitlines()


def test_a_failed_transient_or_solve_fails_with_no_other_attempt(fake, tmp_path):
    corner, install = fake
    spice = install({})
    with pytest.raises(SimulationError, match=r"regulator start \(rest\) at coarse 9"):
        regulator.operating_point(corner, 9, 1e-3, tmp_path, "op")
    assert spice.names == ["op_rest"]

    spice = install({"op_rest": 0.6021})
    with pytest.raises(SimulationError, match=r"regulator start \(rest settle\) at coarse 9"):
        regulator.operating_point(corner, 9, 1e-3, tmp_path, "op")
    assert spice.names == ["op_rest", "op_rest_settle"]

    spice = install({"op_rest": 0.6035, "op_rest_settle": 0.6021})
    with pytest.raises(SimulationError, match="seeded by the rest transient"):
        regulator.operating_point(corner, 9, 1e-3, tmp_path, "op")
    assert spice.names == ["op_rest", "op_rest_settle", "op_settled"] and regulator._states == {}


def test_a_missing_or_short_transient_fails(fake, tmp_path, monkeypatch):
    corner, install = fake
    for phase, damage, message in (
            ("op_rest", lambda raw: raw.unlink(), "no raw file"),
            ("op_rest", lambda raw: raw.write_text(_raw_text([(8e-9, 0.6), (9e-9, 0.6)])), "short of"),
            ("op_rest_settle", lambda raw: raw.unlink(), "no raw file"),
            ("op_rest_settle", lambda raw: raw.write_text(_raw_text([(15e-9, 0.6), (16e-9, 0.6)])), "short of")):
        spice = install({"op_rest": 0.6035, "op_rest_settle": 0.6021, "op_settled": 0.6024})

        def damaged(text, name, folder):
            log = spice(text, name, folder)
            if name == phase:
                damage(folder / f"{phase}.raw")
            return log
        monkeypatch.setattr(ngspice, "run_deck", damaged)
        with pytest.raises(SimulationError, match=message):
            regulator.operating_point(corner, 9, 1e-3, tmp_path, "op")
        assert spice.names[-1] == phase and "op_settled" not in spice.names


def test_a_solve_that_lands_away_from_the_transient_fails(fake, tmp_path):
    corner, install = fake
    install({"op_rest": 0.6035, "op_rest_settle": 0.6021, "op_settled": 0.6061})
    with pytest.raises(SimulationError, match="vreg solves to 0.6061 V where the transient ended at 0.6021 V"):
        regulator.operating_point(corner, 9, 1e-3, tmp_path, "op")
    install({"op_rest": 0.6035, "op_rest_settle": 0.6021, "op_settled": 0.5986})
    with pytest.raises(SimulationError, match="solves to 0.5986"):
        regulator.operating_point(corner, 9, 1e-3, tmp_path, "op")
    assert regulator._states == {}


def test_an_operating_point_off_the_regulated_level_fails(fake, tmp_path):
    corner, install = fake
    install({"op_rest": 0.721, "op_rest_settle": 0.721, "op_settled": 0.721})
    with pytest.raises(SimulationError, match="vreg at 0.721"):
        regulator.operating_point(corner, 9, 1e-3, tmp_path, "op")
    assert regulator._states == {}
