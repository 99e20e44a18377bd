#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py    cell current and phase-path skew over fixed seeds
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from orpal.loop_bench import BenchError, corner_from_env  # noqa: E402
from orpal.measure import MeasureError  # noqa: E402
from orpal.mismatch import SEEDS, SIGMA_ONE_FIN, cell_sigma, path_skew  # noqa: E402


def main():
    print(f"# mismatch: one delvtrand a FinFET, sigma {SIGMA_ONE_FIN * 1e3:.0f} mV over "
          f"the square root of its fins, seeds {SEEDS[0]} to {SEEDS[-1]}", flush=True)
    try:
        corner = corner_from_env()
        cells = cell_sigma(corner, corner.run_dir / "cells", SEEDS)
        skew = path_skew(corner, corner.run_dir / "skew", SEEDS)
    except (BenchError, MeasureError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1

    # Per seed
    for index, seed in enumerate(SEEDS):
        print(f"# seed {seed:2d}: up {cells.up_per_seed_pct[index]:.2f} %, "
              f"down {cells.down_per_seed_pct[index]:.2f} %, "
              f"skew {skew.skew_per_seed_ps[index]:+.3f} ps "
              f"(inputs {skew.input_per_seed_ps[index]:+.3f}, "
              f"PFDs {skew.pfd_per_seed_ps[index]:+.3f})")

    figures = {
        "cell_sigma_pct": cells.sigma_pct,
        "cell_up_sigma_pct": cells.up_pct,
        "cell_down_sigma_pct": cells.down_pct,
        "cell_up_mean_ua": float(cells.up_ua.mean()),
        "cell_down_mean_ua": float(cells.down_ua.mean()),
        "skew_ps": skew.skew_ps,
        "skew_sigma_ps": skew.sigma_ps,
        "skew_inputs_ps": skew.input_worst_ps,
        "skew_pfd_ps": skew.pfd_worst_ps,
        "cpu_minutes": (cells.cpu_seconds + skew.cpu_seconds) / 60.0,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
