#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_logic_plant.py    logic bench plant parameters from a model run
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from orpal import measure, model, model_bench  # noqa: E402

DUMP = "model_plant.json"
LIMITS = ROOT / "signoff" / "orpal.limits.toml"
FIELDS = {field.name for field in dataclasses.fields(model.LoopParameters)}


class PlantFileError(Exception):
    """A model run that gives no plant parameters."""


def commit():
    text = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty", "--abbrev=40"],
                          capture_output=True, text=True, check=False).stdout.strip()
    if not text:
        raise PlantFileError("git gives no commit for the run")
    return text


def corner_settings(name):
    limits = tomllib.loads(LIMITS.read_text())
    for corner in limits.get("corner", []):
        if corner["name"] == name:
            return corner
    raise PlantFileError(f"{LIMITS.name} has no corner {name}")


# ----------------------------------------------------------------------------
# From the model bench's dump
# ----------------------------------------------------------------------------

def from_dump(path, corner):
    data = json.loads(path.read_text())
    if data.get("corner") != corner:
        raise PlantFileError(f"{path} is the run of corner {data.get('corner')}, not {corner}")
    parameters = {name: value for name, value in data["parameters"].items() if name in FIELDS}
    table = data["band_table"]
    result = {
        "parameters": parameters,
        "band_table": {"mid_hz": {str(band): float(hz) for band, hz in table["mid_hz"].items()},
                       "curves": {str(band): [list(map(float, volts)), list(map(float, hertz))]
                                  for band, (volts, hertz) in table["curves"].items()}},
        "provisional": False,
    }
    for key in ("drift", "tracking"):
        if key in data:
            result[key] = data[key]
    return result


# ----------------------------------------------------------------------------
# From the run folder's block runs, while the bench writes no dump
# ----------------------------------------------------------------------------

OSC_FOLDER = re.compile(r"osc_b(\d+)_v(\d+)_(\d)(\d)$")


def oscillator_points(folder, vdd):
    """Frequency of every (band, vctrl) run, the last attempt of each."""
    runs = {}
    for path in sorted(folder.iterdir()):
        found = OSC_FOLDER.match(path.name)
        if not found or not (path / "osc.txt").exists():
            continue
        band, millivolts, attempt = int(found.group(1)), int(found.group(2)), int(found.group(3))
        key = (band, millivolts)
        if key in runs and runs[key][0] > attempt:
            continue
        wave = measure.load_wrdata(path / "osc.txt", ["v(ck_div)"])
        rises = measure.crossings(wave["time"], wave["v(ck_div)"], vdd / 2, "rise")
        rises = rises[rises > model_bench.OSC_FROM_NS * 1e-9]
        if rises.size >= 4:
            runs[key] = (attempt, 1.0 / measure.mean_period(rises, minimum=4))
    return {key: value[1] for key, value in runs.items()}


def from_run_folder(folder, corner):
    settings = corner_settings(corner)
    vdd = float(settings["vdd"])
    rfac, cfac = float(settings["params"]["rfac"]), float(settings["params"]["cfac"])
    runs = folder / "model"
    points = oscillator_points(runs, vdd)
    middle = round(model_bench.MID_WINDOW * 1000)
    mid = {band: hz for (band, millivolts), hz in points.items() if millivolts == middle}
    curves = {}
    for band in mid:
        volts = [volts for volts in model_bench.CURVE_POINTS
                 if (band, round(volts * 1000)) in points]
        if len(volts) == len(model_bench.CURVE_POINTS):
            curves[band] = [volts, [points[(band, round(v * 1000))] for v in volts]]
    if len(mid) < 2 or not curves:
        raise PlantFileError(f"{runs} holds {len(mid)} mid-window bands and {len(curves)} curves")

    detectors = sorted(runs.glob("detector_v*/detector.txt"))
    if not detectors:
        raise PlantFileError(f"{runs} holds no detector run")
    time, columns = model_bench.read_columns(detectors[0], model_bench.DETECTOR_COLUMNS)
    keep = np.concatenate([[True], np.diff(time) > 0])
    wave = {"time": time[keep], **{name: value[keep] for name, value in columns.items()}}
    detector = model_bench.fit_detector(wave, vdd)
    resistor, c1, c2 = model_bench.filter_values((folder / "cells.spice").read_text(), rfac, cfac)

    parameters = {
        "fref_hz": 250e6,
        "icp_a": model.CELLS / 2 * (detector.up_a + detector.down_a),
        "r_ohm": resistor,
        "c1_f": c1,
        "c2_f": c2,
        "up_down_pct": 200 * (detector.up_a - detector.down_a) / (detector.up_a + detector.down_a),
        "reset_s": detector.reset_s,
        "extra_spacing_s": list(detector.spacing_s),
        "extra_charge_c": list(detector.extra_c),
    }
    return {
        "parameters": parameters,
        "band_table": {"mid_hz": {str(band): hz for band, hz in sorted(mid.items())},
                       "curves": {str(band): curve for band, curve in sorted(curves.items())}},
        "provisional": True,
        "note": "taken from the model run's oscillator, detector and filter, without "
                "its cell and path mismatch, because the run wrote no model_plant.json",
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def extend_bands(table):
    """Bands 0 and 63 in log f on the line through the lowest and highest measured bands.

    The model's band table holds the end bands' frequency flat beyond the
    measured ones, which would give the plant a range of a few bands only.
    """
    mid = {int(band): hz for band, hz in table["mid_hz"].items()}
    low, high = min(mid), max(mid)
    slope = np.log(mid[high] / mid[low]) / (high - low)
    added = []
    for band, base in ((0, low), (63, high)):
        if band not in mid:
            mid[band] = float(mid[base] * np.exp(slope * (band - base)))
            added.append(band)
    table["mid_hz"] = {str(band): mid[band] for band in sorted(mid)}
    return added


def generate(run_folder, corner, output, run_commit=None, provisional=False):
    run_folder = pathlib.Path(run_folder)
    dump = next((path for path in (run_folder / DUMP, run_folder / "model" / DUMP) if path.exists()),
                run_folder / DUMP)
    if dump.exists():
        data = from_dump(dump, corner)
    elif provisional:
        data = from_run_folder(run_folder, corner)
    else:
        raise PlantFileError(f"{run_folder} holds no {DUMP}; --provisional takes the block runs instead")
    data["extrapolated_bands"] = extend_bands(data["band_table"])
    data = {"corner": corner,
            "run": {"commit": run_commit or commit(), "corner": corner,
                    "command": f"signoff sim signoff/orpal.toml model --corner {corner}",
                    "source": DUMP if dump.exists() else "block runs of the model bench"},
            **data}
    pathlib.Path(output).write_text(json.dumps(data, indent=1) + "\n")
    return data


def main(arguments=None):
    parser = argparse.ArgumentParser(description="logic bench plant parameters from a model run")
    parser.add_argument("run_folder", help="the model bench's folder, spec/model/<corner>")
    parser.add_argument("--corner", required=True, choices=("tt", "ss", "ff"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--commit", help="commit of the run, if not the work tree's")
    parser.add_argument("--provisional", action="store_true",
                        help="without a dump, take the oscillator, detector and filter runs")
    options = parser.parse_args(arguments)
    try:
        data = generate(options.run_folder, options.corner, options.out, options.commit,
                        options.provisional)
    except (OSError, KeyError, ValueError, PlantFileError, measure.MeasureError,
            model_bench.BenchError) as error:
        print(f"gen_logic_plant: {error}", file=sys.stderr)
        return 1
    bands = len(data["band_table"]["mid_hz"])
    state = "provisional, " if data["provisional"] else ""
    print(f"{options.out}: {state}{bands} bands at mid-window, run {data['run']['commit']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
