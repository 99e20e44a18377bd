#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_loop.py    lock transient plot from a loop run
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from orpal import measure  # noqa: E402
from orpal.loop_bench import TREF, WAVE_COLUMNS, interpolated_phase_error  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="run folder holding loop.txt")
    parser.add_argument("output", type=pathlib.Path, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="ORPAL lock transient, transistor loop at tt")
    args = parser.parse_args()

    wave = measure.load_wrdata(args.run / "loop.txt", WAVE_COLUMNS)
    ref, error = interpolated_phase_error(wave, args.vdd, 10 * TREF)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    top.plot(wave["time"] * 1e9, wave["v(vctrl)"] * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl (mV)")
    top.grid(True, alpha=0.3)
    bottom.plot(ref * 1e9, error * 1e12, ".", markersize=2)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
