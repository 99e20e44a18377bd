#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cycles.py    ten cycles of the transistor core, N = 15.6
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from orpal.cycles_bench import cfac_from_env, run_cycles  # noqa: E402
from orpal.loop_bench import BenchError, corner_from_env  # noqa: E402
from orpal.measure import MeasureError  # noqa: E402


def main():
    try:
        corner = corner_from_env()
        figures = run_cycles(corner, cfac_from_env(), corner.run_dir,
                             log=lambda text: print(f"# {text}", flush=True))
    except (BenchError, MeasureError, OSError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
