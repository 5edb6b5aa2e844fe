"""The DAC block deck: driven and loaded as dll_analog drives and loads dll_dac."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "dac.sp"


def elements():
    return [line.split() for line in DECK.read_text().splitlines() if line[:1].isalpha()]


def test_codes_reach_the_dac_through_the_kit_inverters():
    found = {words[0].lower(): words for words in elements()}
    dac = next(words for words in found.values() if words[-1] == "dll_dac")
    for bit in range(5):
        first, second = found[f"xcb{bit}"], found[f"xcd{bit}"]
        assert first[-1] == "INVx1_ASAP7_75t_L" and first[3] == f"c{bit}"
        assert second[-1] == "INVx2_ASAP7_75t_L" and second[3] == first[4]
        assert dac[1 + 1 + bit] == second[4]


def test_vbn_carries_thirteen_tails_and_iref_is_a_sink():
    words = elements()
    tails = [line for line in words if line[-1] == "dll_stage"]
    assert len(tails) == 13 and all(line[5] == "vbn" for line in tails)
    sink = next(line for line in words if line[0].lower() == "iiref")
    assert sink[1:4] == ["iref", "0", "20u"]


def test_bench_is_listed_and_prints_every_code():
    config = (ROOT / "signoff" / "dll.toml").read_text()
    assert re.search(r'name = "dac"\ndeck = "benches/blocks/dac.sp"', config)
    text = DECK.read_text()
    assert "while code < 32" in text and "echo vbn_vdd_$&code" in text
