#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py    settling run, behavioural oscillator and dividers, N = 15.6
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from orpal.loop_bench import BenchError, LoopSetup, corner_from_env  # noqa: E402
from orpal.measure import MeasureError  # noqa: E402
from orpal.settle_bench import run_settle  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nint", type=int, default=15)
    parser.add_argument("--frac", type=float, default=0.6)
    parser.add_argument("--swap", action="store_true")
    args = parser.parse_args()
    setup = LoopSetup(nint=args.nint, frac_word=round(args.frac * 2**20), swap=args.swap)

    try:
        corner = corner_from_env()
        figures, _, _ = run_settle(corner, setup, corner.run_dir,
                                   log=lambda text: print(f"# {text}", flush=True))
    except (BenchError, MeasureError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
