#!/usr/bin/env python3
"""The line bench's fine step on the slowest lock band alone, at one corner: `finestep.py [--bits N]`.

With --bits N it reads only the carries of the N lowest bits of the fine code (1, 2, 4 and so on up to
2**(N-1)), so the largest step it prints is that among fine codes 0 to 2**N - 1, a shorter run that
still holds a slip in those bits; without it, every carry, as the line bench reads them."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import detector  # noqa: E402
from dllbench import line, measure, ngspice  # noqa: E402
from dllbench.ngspice import SimulationError  # noqa: E402

ROW = "fine_step"
PLANS = 3


def line_bench():
    """The line bench's script, benches/line.py."""
    import line as bench
    return bench


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bits", type=int, default=line.FINE_BITS,
                        help=f"the lowest bits whose carries are read (1 to {line.FINE_BITS})")
    found = parser.parse_args(argv)
    if not 1 <= found.bits <= line.FINE_BITS:
        parser.error(f"--bits {found.bits} is outside 1 to {line.FINE_BITS}")
    return found


def main(argv=None):
    bits = arguments(argv).bits
    bench_module = line_bench()
    limit = detector.row_limit(ROW)
    bench = bench_module.Bench(carries=line.CARRIES[:bits])
    # A band's measured ends can show that it misses the lock range after all, and then the next
    # band is the slowest that serves it.
    for plan in range(PLANS + 1):
        _, lock, _ = line.lock_plan(bench.known(), bench_module.LOCK_SHORTEST_PS, bench_module.LOCK_LONGEST_PS)
        if bench.weights is not None and bench.weights["coarse"] == lock[0]:
            break
        if plan == PLANS:
            raise SimulationError(f"the slowest lock band moved after each of {PLANS} bands' carries")
        bench.weights = None
        bench.measure_carries(lock[0])
    found, step = bench_module.fine_steps(bench.weights)

    ngspice.print_figure("coarse", lock[0])
    ngspice.print_figure("bits", bits)
    ngspice.print_figure("fine_step_ps", step)
    for name in ("rise", "fall", "mean"):
        ngspice.print_figure(f"fine_step_{name}_ps", found[name][0])
    ngspice.print_figure("cpu_s", ngspice.cpu_seconds())
    if step > limit:
        sys.exit(detector.missed(ROW, f"{step:.3f} ps", limit))


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    ngspice.run_bench(main, "finestep", (SimulationError, measure.MeasureError))
