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
from orpal.loop_bench import interpolated_phase_error  # noqa: E402

COLUMNS = ["v(ref)", "v(pa)", "v(pb)", "v(vctrl)",
           "v(mcode3)", "v(mcode2)", "v(mcode1)", "v(mcode0)"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", type=pathlib.Path, help="waveform of the run (loop.txt or settle.txt)")
    parser.add_argument("output", type=pathlib.Path, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="ORPAL lock transient at tt")
    parser.add_argument("--start-ns", type=float, default=40.0,
                        help="first reference edge of the phase error, after the loop closed")
    args = parser.parse_args()

    wave = measure.load_wrdata(args.wave, COLUMNS)
    ref, error = interpolated_phase_error(wave, args.vdd, args.start_ns * 1e-9)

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
