#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py    oscillator tuning curves from the osc bench
# ----------------------------------------------------------------------------

"""Oscillator frequency against vctrl, read from osc bench logs."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 64
VCTRL = (0.26, 0.35, 0.44)
NAMES = ("flo", "fmid", "fhi")
DEFAULT_LOG = "build/signoff/orpal.sim.osc/spec/osc/{corner}/run.log"


class TuningError(Exception):
    pass


def read_bands(path):
    """Return a list of 64 (f at 0.26, f at 0.35, f at 0.44) tuples in GHz."""
    text = pathlib.Path(path).read_text()
    found = {}
    for name, band, value in re.findall(r"^band_(flo|fmid|fhi)_ghz_(\d+) = (\S+)\s*$", text, re.M):
        try:
            found[name, int(band)] = float(value)
        except ValueError as error:
            raise TuningError(f"{path}: band {band} {name} is not a number") from error
    bands = []
    for band in range(BANDS):
        missing = [name for name in NAMES if (name, band) not in found]
        if missing:
            raise TuningError(f"{path}: band {band} has no {', '.join(missing)}")
        row = tuple(found[name, band] for name in NAMES)
        if min(row) <= 0:
            raise TuningError(f"{path}: band {band} gave no frequency")
        bands.append(row)
    return bands


def draw(typical, others, output):
    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=90)
    axes.axvspan(VCTRL[0], VCTRL[-1], color="0.92", zorder=0)
    for band, row in enumerate(typical):
        axes.plot(VCTRL, row, color="tab:blue", linewidth=0.6, alpha=0.8,
                  label="tt, every band" if band == 0 else None)
    styles = {"ss": "tab:red", "ff": "tab:green"}
    for corner, bands in others.items():
        colour = styles.get(corner, "0.4")
        axes.plot(VCTRL, bands[0], color=colour, linewidth=1.4, linestyle="--",
                  label=f"{corner}, bands 0 and 63")
        axes.plot(VCTRL, bands[-1], color=colour, linewidth=1.4, linestyle="--")
    for target in (2.4, 3.9):
        axes.axhline(target, color="0.3", linewidth=0.8, linestyle=":")
    axes.set_yscale("log")
    axes.set_yticks([0.8, 1, 1.5, 2, 2.4, 3, 3.9, 5, 7, 10])
    axes.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlim(0.24, 0.46)
    axes.set_xlabel("vctrl (V), inner window shaded")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("ORPAL oscillator tuning curves (schematic)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tt", default=DEFAULT_LOG.format(corner="tt"), help="osc bench log at tt")
    parser.add_argument("--ss", help="osc bench log at ss")
    parser.add_argument("--ff", help="osc bench log at ff")
    parser.add_argument("--output", type=pathlib.Path, default=pathlib.Path("doc/plots/tuning_curves.png"))
    args = parser.parse_args(argv)
    try:
        typical = read_bands(args.tt)
        others = {corner: read_bands(path) for corner, path in (("ss", args.ss), ("ff", args.ff)) if path}
    except (OSError, TuningError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    draw(typical, others, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
