#!/usr/bin/env python3
"""Logic bench: the controller's RTL in Icarus, its loops closed around the model under cocotb."""

import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "logic"

# the runner hands sys.path to the simulator as PYTHONPATH
for path in (str(ROOT), str(CASES)):
    if path not in sys.path:
        sys.path.insert(0, path)

from dllbench import process_cpu_seconds  # noqa: E402
from model import params_from_dict, params_to_dict  # noqa: E402
SOURCES = [ROOT / "rtl" / "dll_sync.sv", ROOT / "rtl" / "dll_ctrl.sv"]
COLD_STARTS_GHZ = (3.2, 4.0, 4.8)


class BenchError(RuntimeError):
    """The simulator did not run, or left no usable results."""


@dataclass
class Results:
    passed: dict
    figures: dict = field(default_factory=dict)


def case_results(xml_path):
    """Pass or fail of every case in a cocotb results file, by name."""
    try:
        tree = ElementTree.parse(xml_path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results in {xml_path}: {error}") from error
    passed = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"a testcase without a name in {xml_path}")
        passed[name] = not any(child.tag in ("failure", "error") for child in testcase)
    if not passed:
        raise BenchError(f"no cases in {xml_path}")
    return passed


def case_figures(path):
    figures = {}
    if not Path(path).exists():
        return figures
    for line in Path(path).read_text().splitlines():
        if line.strip():
            record = json.loads(line)
            figures[record["case"]] = record
    return figures


def worst_lock_time(lock_times):
    """The longest cold-start lock time; every one of the cold-start frequencies must be there."""
    missing = [ghz for ghz in COLD_STARTS_GHZ if ghz not in lock_times]
    if missing:
        raise ValueError(f"no lock time at {', '.join(f'{ghz} GHz' for ghz in missing)}")
    return max(lock_times[ghz] for ghz in COLD_STARTS_GHZ)


def run(build_dir, names=None, params=None):
    """Build the RTL and run the cases (all, or those named) in build_dir, on the typical
    parameters or on params (a LoopParams, from a fit)."""
    from cocotb_tools.runner import get_runner
    from model_cases import CASE_NAMES

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    environment = {}
    if params is not None:
        params_path = build_dir / "params.json"
        params_path.write_text(json.dumps(params_to_dict(params), indent=1))
        environment["MODEL_PARAMS"] = str(params_path)
    figures_path = build_dir / "figures.jsonl"
    environment["MODEL_FIGURES"] = str(figures_path)
    figures_path.unlink(missing_ok=True)
    results_xml = build_dir / "results.xml"
    results_xml.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="dll_ctrl", build_args=["-g2012"], build_dir=build_dir,
                     timescale=("1ps", "1fs"), always=True)
    except (SystemExit, Exception) as error:
        raise BenchError(f"the RTL did not build: {error}") from error

    # Under pytest the runner exits on a failing case, which is a result here; the results file decides.
    status = 0
    try:
        runner.test(test_module="model_cases", hdl_toplevel="dll_ctrl", build_dir=build_dir, test_dir=build_dir,
                    testcase=list(names) if names else None, seed=1, results_xml=str(results_xml),
                    extra_env=environment)
    except SystemExit as error:
        status = error.code
    except Exception as error:
        raise BenchError(f"the simulator did not run: {error}") from error

    passed = case_results(results_xml)
    expected = list(names) if names else list(CASE_NAMES)
    missing = [name for name in expected if name not in passed]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)} (simulator exit {status})")
    return Results(passed, case_figures(figures_path))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", help="run folder (default: $SIGNOFF_DIR/logic_model, else build/logic/model)")
    parser.add_argument("--params", help="JSON file of fitted loop parameters (default: the typical values)")
    parser.add_argument("cases", nargs="*", help="cases to run (default: all)")
    args = parser.parse_args(argv)
    build = args.build or (Path(os.environ["SIGNOFF_DIR"]) / "logic_model" if os.environ.get("SIGNOFF_DIR")
                           else ROOT / "build" / "logic" / "model")

    try:
        params = params_from_dict(json.loads(Path(args.params).read_text())) if args.params else None
        results = run(build, args.cases, params)
    except (BenchError, OSError, ValueError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        print(f"cpu_s = {process_cpu_seconds():.1f}")
        return 1

    print()
    for name, ok in results.passed.items():
        print(f"{name:24s} {'PASS' if ok else 'FAIL'}")
    failures = sum(not ok for ok in results.passed.values())
    print(f"failures = {failures}")
    print(f"cases = {len(results.passed)}")

    # A cold start that never locked leaves no lock time, so the figure is left out and its limit fails.
    lock_times = {record["ghz"]: record["lock_time_us"] for record in results.figures.values()
                  if "lock_time_us" in record}
    try:
        print(f"lock_time_us = {worst_lock_time(lock_times):.3f}")
    except ValueError as error:
        if not args.cases:
            print(f"lock_time_us not measured: {error}", file=sys.stderr)
    print(f"cpu_s = {process_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
