import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "supply.py"
spec = importlib.util.spec_from_file_location("supply_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_bits_run_from_the_lowest():
    assert bench.bits(21) == [1, 0, 1, 0, 1, 0]
    assert bench.bits(32) == [0, 0, 0, 0, 0, 1]


def test_start_codes_follow_the_shared_lock_codes():
    assert bench.start_codes("tt", "4g8", 4.8e9) == (9, 24)
    assert bench.start_codes("ss", "3g2", 3.2e9) == (3, 40)
    assert bench.start_codes("tt", "3g2", 3.2e9) == (2, 28)
