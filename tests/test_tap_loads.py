"""Tap loads of dll_detect: every tap carries exactly two tap buffer inputs on each side."""

from collections import Counter
from pathlib import Path

SPICE = Path(__file__).resolve().parents[1] / "spice"
FLD_TAPS = ("t0p", "t0n", "t2p", "t2n", "t3p", "t3n", "t5p", "t5n")


def _subckt(name, texts):
    lines = texts.get(name, (SPICE / f"{name}.sp").read_text()).splitlines()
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
