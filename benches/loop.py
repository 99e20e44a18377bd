#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    closed-loop transistor bench, N = 15.6
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from orpal.loop_bench import (  # noqa: E402
    DEVICE_STEP_BUDGET,
    BenchError,
    LoopSetup,
    check_budget,
    corner_from_env,
    run_loop,
)
from orpal.measure import MeasureError  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nint", type=int, default=15)
    parser.add_argument("--frac", type=float, default=0.6)
    parser.add_argument("--swap", action="store_true")
    parser.add_argument("--closed-ns", type=float, default=LoopSetup.closed_ns)
    parser.add_argument("--phase-error-ps", type=float, default=LoopSetup.phase_error * 1e12)
    parser.add_argument("--no-budget", action="store_true",
                        help="run the whole core even past the bench's time budget")
    args = parser.parse_args()
    setup = LoopSetup(nint=args.nint, frac_word=round(args.frac * 2**20), swap=args.swap,
                      closed_ns=args.closed_ns, phase_error=args.phase_error_ps * 1e-12)

    try:
        corner = corner_from_env()
        devices, steps, work = check_budget(corner, setup)
        print(f"# core: {devices} transistors, {steps} steps, {work / 1e6:.1f} M device-steps "
              f"against a budget of {DEVICE_STEP_BUDGET / 1e6:.1f} M", flush=True)
        if work > DEVICE_STEP_BUDGET and not args.no_budget:
            raise BenchError(f"the whole transistor loop needs {work / 1e6:.1f} M device-steps, "
                             f"over the {DEVICE_STEP_BUDGET / 1e6:.1f} M that fit the bench's "
                             "time limit; run it with make loop-whole")
        figures = run_loop(corner, setup, corner.run_dir,
                           log=lambda text: print(f"# {text}", flush=True))
    except (BenchError, MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
