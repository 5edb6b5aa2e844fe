#!/usr/bin/env python3
"""Flow bench: dll_ctrl through the stock OpenROAD flow once, and its route and slack figures."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dllbench import process_cpu_seconds  # noqa: E402
from dllbench.flow import FlowReportError, read_figures  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="the flow's WORK_HOME (default: $SIGNOFF_DIR/orfs, else build/flow/bench)")
    parser.add_argument("--reuse", action="store_true", help="read the reports of an earlier run in --work")
    args = parser.parse_args(argv)
    work = Path(args.work or (Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR")
                              else "build/flow/bench")).resolve()

    status = 0
    try:
        if not args.reuse:
            # a stale result would let make skip a step
            shutil.rmtree(work, ignore_errors=True)
            log = work.parent / f"{work.name}.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            with open(log, "w") as stream:
                run = subprocess.run(["sh", "flow/run.sh"], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                     env={**os.environ, "FLOW_WORK": str(work)})
            if run.returncode:
                raise FlowReportError(f"the flow stopped with status {run.returncode}, see {log}")
        for name, value in read_figures(work).items():
            print(f"{name} = {value:g}")
    except FlowReportError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {process_cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
