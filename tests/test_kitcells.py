import os
import re
import subprocess
from pathlib import Path

import pytest

from dllbench import kitcells
from dllbench.kitcells import KitCellError

CASES = Path(__file__).parent / "cases"


def _elements(text):
    lines = [line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))]
    devices = [words for words in lines if words[0].startswith("N")]
    capacitors = {tuple(sorted(words[1:3])): float(words[3]) for words in lines if words[0].startswith("C")}
    return devices, capacitors


def sample():
    return kitcells.read_subcircuits((CASES / "kit_sample.sp").read_text())


def test_resistors_shorted_and_capacitance_merged():
    devices, capacitors = _elements(kitcells.capacitance_only("SAMPLE", sample()))

    # both devices see the port nets directly
    assert [words[:5] for words in devices] == [["NM0", "Y", "A", "VSS", "VSS"], ["NM1", "Y", "A", "VDD", "VDD"]]
    assert all(words[6:] == ["l=2e-08", "nfin=3"] for words in devices)

    # 1f + 2f on A, 0.5f + 0.25f on Y, and the two coupling capacitors summed between A and Y
    assert capacitors[("A", "VSS")] == pytest.approx(3e-15)
    assert capacitors[("VSS", "Y")] == pytest.approx(0.75e-15)
    assert capacitors[("A", "Y")] == pytest.approx(0.5e-15)
    assert len(capacitors) == 3


def test_missing_cell_fails():
    with pytest.raises(KitCellError, match="no subcircuit"):
        kitcells.capacitance_only("NOKIT_CELL", sample())


def test_garbled_value_fails():
    text = (CASES / "kit_sample.sp").read_text().replace("c2 3 vss 2f", "c2 3 vss 2q")
    with pytest.raises(KitCellError, match="not a value"):
        kitcells.capacitance_only("SAMPLE", kitcells.read_subcircuits(text))


def test_unclosed_subcircuit_fails():
    text = (CASES / "kit_sample.sp").read_text().rsplit(".ends", 1)[0]
    with pytest.raises(KitCellError, match="no .ends"):
        kitcells.read_subcircuits(text)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(KitCellError, match="no kit netlist"):
        kitcells.kit_netlist({"PDK_ROOT": str(tmp_path)})
    assert kitcells.main(["--out", str(tmp_path / "out"), "--netlist", str(tmp_path / "none.sp"), "SAMPLE"]) == 1


# Against the kit's own post-layout netlist: a flip-flop's clock-to-Q and an inverter pair's delay.

PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "asap7"
CELLS = ["INVx2_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L"]


def _kit_text(subcircuits, cell):
    """The kit's cell with its PM_ networks, devices renamed for the OSDI models as the sign-off does."""
    names = [name for name in subcircuits if name.startswith(f"PM_{cell}%")] + [cell]
    text = []
    for name in names:
        ports, elements = subcircuits[name]
        text.append(f".subckt {name} {' '.join(ports)}")
        for _, words in elements:
            if words[0][0].lower() == "m":
                words = ["N" + words[0]] + [word for word in words[1:] if not word.lower().startswith("w=")]
            text.append(" ".join(words))
        text.append(".ends")
    return "\n".join(text)


def _delays(folder, cells_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK / 'models/osdi/bsimcmg.osdi'}\n")
    deck = f"""* kit cell delays
.include '{PDK / 'models/ngspice/7nm_TT.pm'}'
.temp 25
{cells_text}
vdd vdd 0 0.7
vin in 0 pulse(0 0.7 100p 10p 10p 240p 500p)
x1 0 vdd in mid INVx2_ASAP7_75t_L
x2 0 vdd mid out INVx2_ASAP7_75t_L
x3 0 vdd out load INVx2_ASAP7_75t_L
vd d 0 pwl(0 0 300p 0 310p 0.7)
xff 0 vdd in d qn DFFHQNx1_ASAP7_75t_L
x4 0 vdd qn qload INVx2_ASAP7_75t_L
.options method=trap
.tran 0.2p 1n 0 0.5p
.meas tran pair trig v(in) val=0.35 rise=2 targ v(out) val=0.35 rise=2
.meas tran clkq trig v(in) val=0.35 rise=2 targ v(qn) val=0.35 fall=1
.end
"""
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(pair|clkq)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    assert set(values) == {"pair", "clkq"}, done.stdout[-2000:]
    return {name: float(value) for name, value in values.items()}


def test_delays_match_kit_netlist(tmp_path):
    subcircuits = kitcells.read_subcircuits(kitcells.kit_netlist().read_text(errors="replace"))
    kit = _delays(tmp_path / "kit", "\n".join(_kit_text(subcircuits, cell) for cell in CELLS))
    shorted = _delays(tmp_path / "shorted", "\n".join(kitcells.capacitance_only(cell, subcircuits) for cell in CELLS))

    # plausible values first, so a dead cell can't pass by matching another dead cell
    assert 5e-12 < kit["pair"] < 40e-12 and 10e-12 < kit["clkq"] < 80e-12
    assert shorted["pair"] == pytest.approx(kit["pair"], abs=1e-12)
    assert shorted["clkq"] == pytest.approx(kit["clkq"], abs=1e-12)
    print(f"kit: {kit}, shorted: {shorted}")
