"""Tap loads of dll_detect: every tap carries exactly two tap buffer inputs on each side."""

from collections import Counter
from pathlib import Path

SPICE = Path(__file__).resolve().parents[1] / "spice"
FLD_TAPS = ("t0p", "t0n", "t2p", "t2n", "t3p", "t3n", "t5p", "t5n")


def _subckt(name, texts):
    lines = (texts[name] if name in texts else (SPICE / f"{name}.sp").read_text()).splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    ports = lines[start].split()[2:]
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.startswith("+"):
            ports += line.split()[1:]
        elif line.strip() and not line.startswith("*"):
            body.append(line.split(";")[0].split())
    return ports, body


def buffer_inputs(name, texts=None):
    """Tap buffer inputs on each net of a subcircuit, counted down through its instances. dll_refbuf
    holds two buffers of its own, one on taps 0 and one on taps 8."""
    texts = texts or {}
    _, body = _subckt(name, texts)
    found = Counter()
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        cell, nets = words[-1], words[1:-1]
        if cell == "dll_tapbuf":
            found.update(nets[:2])
        elif cell == "dll_refbuf":
            found.update(nets[:4])
        elif cell.startswith("dll_"):
            inner_ports, _ = _subckt(cell, texts)
            inner = buffer_inputs(cell, texts)
            for port, net in zip(inner_ports, nets):
                found[net] += inner[port]
    return found


def test_fld_has_one_buffer_on_each_of_its_taps():
    found = buffer_inputs("dll_fld")
    assert {port: found[port] for port in FLD_TAPS} == dict.fromkeys(FLD_TAPS, 1)


def test_every_tap_carries_two_buffer_inputs():
    found = buffer_inputs("dll_detect")
    assert {f"t{tap}{side}": found[f"t{tap}{side}"] for tap in range(9) for side in "pn"} == \
        {f"t{tap}{side}": 2 for tap in range(9) for side in "pn"}


def test_a_missing_or_extra_dummy_is_caught():
    text = (SPICE / "dll_detect.sp").read_text()
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("xdummy4b "))
    found = buffer_inputs("dll_detect", {"dll_detect": missing})
    assert found["t4p"] == found["t4n"] == 1
    extra = text.replace("xdummy2 ", "xdummy2x t2p t2n e2p e2n vdd vss dll_tapbuf\nxdummy2 ")
    assert buffer_inputs("dll_detect", {"dll_detect": extra})["t2p"] == 3


def test_act_takes_a_buffer_output():
    _, body = _subckt("dll_detect", {})
    act = next(words for words in body if words[-1] == "dll_act")
    buffers = {words[3]: words for words in body if words[-1] == "dll_tapbuf"}
    assert act[1] in buffers and buffers[act[1]][1:3] == ["t8p", "t8n"]


def _tap_loads(lines):
    """Per tap net of taps 1 to 8: the spine buffer inputs and the wire capacitors hung on it."""
    found = Counter()
    for words in (line.split() for line in lines):
        if not words:
            continue
        if words[0].lower().startswith("x") and words[-1] in ("dll_spinebuf", "dll_spinebuf_pins", "dll_spine"):
            nets = words[1:-1] if words[-1] != "dll_spine" else words[1:17]
            found.update(f"spine:{net}" for net in (nets[:2] if words[-1] != "dll_spine" else nets))
        elif words[0].lower().startswith("c") and words[3] == "{cwire}":
            found[f"wire:{words[1]}"] += 1
    return found


def _line_deck_lines(monkeypatch, tmp_path, text_edit=None):
    from dllbench import line
    for key, value in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(key, value)
    text, _, _ = line.line_deck(8, [0, 63], [208e-12, 208e-12], {"vbn": 0.35, "vddf": 0.68, "vddt": 0.63, "iref": 0.33})
    return (text_edit(text) if text_edit else text).splitlines()


TAP_NETS = [f"t{tap}{side}" for tap in range(1, 9) for side in "pn"]


def test_line_deck_loads_taps_one_to_eight_as_dll_analog_does(monkeypatch, tmp_path):
    analog = _tap_loads((SPICE / "dll_analog.sp").read_text().splitlines())
    deck = _tap_loads(_line_deck_lines(monkeypatch, tmp_path))
    expected = {net: (1, 1) for net in TAP_NETS}
    assert {net: (analog[f"spine:{net}"], analog[f"wire:{net}"]) for net in TAP_NETS} == expected
    assert {net: (deck[f"spine:{net}"], deck[f"wire:{net}"]) for net in TAP_NETS} == expected


def test_a_line_deck_without_a_tap_wire_is_caught(monkeypatch, tmp_path):
    lines = _line_deck_lines(monkeypatch, tmp_path, lambda text: text.replace("Cw_t5n t5n vss {cwire}\n", ""))
    deck = _tap_loads(lines)
    assert deck["wire:t5n"] == 0 and deck["wire:t5p"] == 1


STAND_IN = Path(__file__).resolve().parents[1] / "benches/loads/spine_phase1.sp"


def _spine_parts(text):
    """The trunk buffers, trunk capacitors and lane buffers of a dll_spine, with the lanes' supply named vdd."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith(("*", "+"))]
    kept = [words for words in lines if words[0].startswith(("xtrunk", "Ctrunk", "xlane"))]
    return {words[0]: [("vdd" if word == "vddlanes" else word) for word in words[1:]] for words in kept}


def test_spine_stand_in_keeps_every_trunk_and_phase_one_lanes():
    full = _spine_parts((SPICE / "dll_spine.sp").read_text())
    stand_in = _spine_parts(STAND_IN.read_text())
    expected = {name: words for name, words in full.items() if not name.startswith("xlane") or name.endswith("p1")}
    assert len(expected) == 8 + 8 * 8 + 4
    assert stand_in == expected
    assert _subckt("dll_spine", {"dll_spine": STAND_IN.read_text()})[0] == _subckt("dll_spine", {})[0]


def test_spine_stand_in_with_a_trunk_cap_left_out_is_caught():
    text = STAND_IN.read_text().replace("Ctrunk5n_12 trunk5n vss {8f*cfac}\n", "")
    assert "Ctrunk5n_12" not in _spine_parts(text)


TAP_PINS = Path(__file__).resolve().parents[1] / "benches/loads/tap_pins.sp"
FIXED = Path(__file__).resolve().parents[1] / "benches/loads/analog_fixed.sp"


def _stand_in_texts(text=None):
    text = TAP_PINS.read_text() if text is None else text
    return {name: text for name in ("dll_detect_pins", "dll_spinebuf_pins", "dll_div8_pins")}


def test_detector_stand_in_keeps_every_tap_buffer_input():
    assert buffer_inputs("dll_detect_pins", _stand_in_texts()) == buffer_inputs("dll_detect")
    assert _subckt("dll_detect_pins", _stand_in_texts())[0] == _subckt("dll_detect", {})[0]


def test_a_detector_stand_in_without_a_dummy_is_caught():
    text = "\n".join(line for line in TAP_PINS.read_text().splitlines() if not line.startswith("xdummy6a "))
    found = buffer_inputs("dll_detect_pins", _stand_in_texts(text))
    assert found["t6p"] == found["t6n"] == 1


def _devices(body):
    return sorted(" ".join(words) for words in body if words[0].startswith("N"))


def test_spine_buffer_stand_in_keeps_the_stages_up_to_the_middle():
    whole = _devices(_subckt("dll_spinebuf", {})[1])
    stand_in = _devices(_subckt("dll_spinebuf_pins", _stand_in_texts())[1])
    assert stand_in == [line for line in whole if not line.startswith(("Nout", "Nlatch_out"))]
    assert len(stand_in) == 12 and len(whole) == 20
    assert _subckt("dll_spinebuf_pins", _stand_in_texts())[0] == _subckt("dll_spinebuf", {})[0]


def test_a_spine_stand_in_with_a_resized_input_is_caught():
    text = TAP_PINS.read_text().replace("Nin_n_n midp inn vss vss nmos_lvt l=20n nfin=2", "Nin_n_n midp inn vss vss nmos_lvt l=20n nfin=1")
    assert _devices(_subckt("dll_spinebuf_pins", _stand_in_texts(text))[1]) != \
        [line for line in _devices(_subckt("dll_spinebuf", {})[1]) if not line.startswith(("Nout", "Nlatch_out"))]


def _branches(text):
    """The instance lines of analog_fixed.sp under whole_loads == 1 and under its .else, by cell."""
    whole, pins, branch = Counter(), Counter(), None
    for line in text.splitlines():
        if line.startswith(".if (whole_loads == 1)"):
            branch = whole
        elif line.startswith(".else") and branch is whole:
            branch = pins
        elif line.startswith(".endif"):
            branch = None
        elif branch is not None and line.startswith("x"):
            branch[line.split()[-1]] += 1
    return whole, pins


def test_fixed_deck_hangs_whole_blocks_only_where_asked():
    whole, pins = _branches(FIXED.read_text())
    assert whole == Counter({"dll_detect": 1, "dll_div8": 1, "dll_spinebuf": 8})
    assert pins == Counter({"dll_detect_pins": 1, "dll_div8_pins": 1, "dll_spinebuf_pins": 8})
    assert "whole_loads=0" in FIXED.read_text()
    supply = (FIXED.parent.parent / "supply.sp").read_text()
    assert supply.index(".param whole_loads=1") > supply.index(".include loads/analog_fixed.sp")
