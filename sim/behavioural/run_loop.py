#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_loop.py    behavioural loop runs with the co-simulated logic
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import resource
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "sim" / "behavioural"
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(HERE))

from orpal import measure                      # noqa: E402
from orpal.measure import MeasureError         # noqa: E402
import loop_measure                            # noqa: E402

# ----------------------------------------------------------------------------
# Loop values
# ----------------------------------------------------------------------------

FREF        = 250e6
KV          = 0.3          # Kvco/fvco per volt
VNOM        = 0.35         # band centre in vctrl
BAND_OFFSET = 0.99         # band frequency at VNOM against the target
IU          = 6.25e-6
CELLS       = 16
C1          = 43e-12
C2          = 3.3e-12
LOGIC_DELAY = 20e-12
PATH_DELAY  = 10e-12       # phase_path clock to output
EDGE_DELAY  = 1.1e-12      # oscillator ramp and bridge
REF_DELAY   = 1e-12        # reference d_osc output
START_ERROR = 50e-12       # oscillator ahead of its locked phase
TSTOP       = 1.6e-6
TMAX        = 20e-12
TSTEP       = 20e-12
WINDOW      = 100          # reference cycles of every figure
SETTLE_PS   = 1.0
SETTLE_MEAN = 20           # reference cycles averaged for the settling time
LOCK_PPM    = 20.0         # the specification's lock row

COLUMNS = ["v(ck_v)", "v(ref_v)", "v(pa_v)", "v(pb_v)", "v(div_v)", "v(dly_v)",
           "v(swap_v)", "v(vctrl)", "v(xfilter.mid)"]

# Every probe edge trails its event by half of its 80 ps ramp
PROBE_DELAY = 40e-12

CASES = {
    "lock":          dict(nint=15, frac=0.6, cancel=1, swap=0, deck="loop.sp",
                          logic="product"),
    "cancel_off":    dict(nint=15, frac=0.6, cancel=0, swap=0, deck="loop.sp",
                          logic="product"),
    "latency_plus":  dict(nint=15, frac=0.6, cancel=1, swap=0, deck="loop_latency_plus.sp",
                          logic="product"),
    "latency_minus": dict(nint=15, frac=0.6, cancel=1, swap=0, deck="loop.sp",
                          logic="latency_minus"),
    "swap":          dict(nint=9,  frac=0.6, cancel=1, swap=1, deck="loop.sp",
                          logic="product"),
    "lut_off":       dict(nint=15, frac=0.6, cancel=1, swap=0, deck="loop.sp",
                          logic="product", lut=0),
}
DEFAULT = ["lock", "cancel_off", "latency_plus", "latency_minus", "swap"]

# ----------------------------------------------------------------------------
# Logic libraries
# ----------------------------------------------------------------------------


def product_logic():
    subprocess.run(["make", "-C", str(ROOT), "cosim"], check=True,
                   stdout=subprocess.DEVNULL)
    return ROOT / "build" / "cosim" / "orpal_loop_cosim.so"


def latency_minus_logic(build):
    source = build / "latency_minus_logic"
    if source.exists():
        shutil.rmtree(source)
    source.mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", source / "Makefile")
    shutil.copytree(ROOT / "rtl", source / "rtl")
    with open(HERE / "latency_minus.patch") as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(source)], stdin=patch, check=True)
    subprocess.run(["make", "-C", str(source), "cosim"], check=True,
                   stdout=subprocess.DEVNULL)
    return source / "build" / "cosim" / "orpal_loop_cosim.so"


# ----------------------------------------------------------------------------
# Deck set-up
# ----------------------------------------------------------------------------


def word(nint, frac):
    frac_word = int(round(frac * 2**20)) | 1
    return frac_word, nint + frac_word / 2**20


def start_values(nint, frac_word, ratio):
    """Reference phase and release times that put the loop 50 ps from lock.

    The first active falling edge F1 leaves the residue at frac|1 and no carry,
    so the divider cycle loaded near R2 has M = nint and ends near R3, where
    the early phase must lead by Tvco*(1/2 + residue) in lock.
    """
    fvco = ratio * FREF
    period = 1 / fvco
    tref = 1 / FREF
    lead = period * (0.5 + frac_word / 2**20) + START_ERROR
    edge = math.ceil((3 * tref - PATH_DELAY - lead - EDGE_DELAY) * fvco - 0.5)
    rise_3 = (edge + 0.5) / fvco + EDGE_DELAY + PATH_DELAY + lead
    rise_0 = rise_3 - REF_DELAY - 3 * tref
    load = edge - nint - 1
    return dict(
        ref_phase=((0.5 - rise_0 / tref) % 1.0) * 360.0,
        t_logic=rise_0 + tref + 0.5e-9,
        t_divider=(load + 0.5) / fvco + EDGE_DELAY - period / 2,
        t_pfd=rise_0 + 2 * tref + 1e-9,
        first_edge=rise_3,
    )


def write_run(folder, case, logic_library):
    frac_word, ratio = word(case["nint"], case["frac"])
    fband = ratio * FREF * BAND_OFFSET
    vlock = VNOM + (1 / BAND_OFFSET - 1) / KV
    start = start_values(case["nint"], frac_word, ratio)

    lines = [
        "* run.inc    values of one behavioural run",
        f".param fref={FREF!r} fband={fband!r} kv={KV} vlock={vlock!r}",
        f".param ref_phase={start['ref_phase']!r}",
        f".param t_logic={start['t_logic']!r} t_divider={start['t_divider']!r}"
        f" t_pfd={start['t_pfd']!r}",
        f".param tstep={TSTEP!r} tstop={TSTOP!r} tmax={TMAX!r}",
        ".csparam tstep={tstep} tstop={tstop} tmax={tmax}",
        ".model tie_high d_pullup",
        ".model tie_low  d_pulldown",
    ]
    bits = {"cancel_en": case["cancel"], "swap_en": case["swap"], "lut_en": case.get("lut", 1),
            "dwa_en": 1}
    bits.update({f"nint{index}": (case["nint"] >> index) & 1 for index in range(4)})
    bits.update({f"frac{index}": (frac_word >> index) & 1 for index in range(20)})
    for name, value in bits.items():
        lines.append(f"atie_{name} {name} {'tie_high' if value else 'tie_low'}")
    lines.append(f'.model loop_logic d_cosim simulation="{logic_library}" '
                 f"delay={LOGIC_DELAY!r} irreversible=1")
    # Two d_cosim instances need distinct irreversible values, or ngspice faults
    lines.append('.model phase_path d_cosim simulation="ivlng" sim_args=["phase_path"] '
                 f"delay={PATH_DELAY!r} irreversible=2")
    (folder / "run.inc").write_text("\n".join(lines) + "\n")

    for name in ("blocks.sp", "loop_core.sp", case["deck"]):
        shutil.copy(HERE / name, folder / name)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    subprocess.run(["iverilog", "-o", str(folder / "phase_path"), str(HERE / "phase_path.v")],
                   check=True)
    return dict(ratio=ratio, vlock=vlock, first_edge=start["first_edge"])


def run_ngspice(folder, deck):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if "loop run complete" not in text or not (folder / "loop.dat").exists():
        raise MeasureError(f"{folder.name}: ngspice did not finish, see {folder / 'ngspice.log'}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def figures(folder, values, swap_active):
    data = measure.load_wrdata(folder / "loop.dat", COLUMNS)
    time = data["time"]
    ratio = values["ratio"]
    period = 1 / (ratio * FREF)

    ref_rises = measure.crossings(time, data["v(ref_v)"], 0.5) - PROBE_DELAY
    ref_falls = measure.crossings(time, data["v(ref_v)"], 0.5, "fall") - PROBE_DELAY
    vco_rises = measure.crossings(time, data["v(ck_v)"], 0.5) - PROBE_DELAY
    ref_rises = ref_rises[(ref_rises > values["first_edge"] - 1e-9) & (ref_rises < vco_rises[-1])]
    if ref_rises.size < 2 * WINDOW:
        raise MeasureError(f"{folder.name}: {ref_rises.size} reference edges, run too short")

    output = loop_measure.output_time_error(ref_rises, vco_rises, ratio, period)
    output -= output[-WINDOW:].mean()

    samples = ref_falls[(ref_falls > ref_rises[0] - 4e-9) & (ref_falls < ref_rises[-1])]
    detector = loop_measure.detector_error(samples, time, data["v(vctrl)"],
                                           data["v(xfilter.mid)"], C1, C2, CELLS * IU)

    result = {
        "freq_error_ppm": measure.frequency_error_ppm(vco_rises, ratio * FREF,
                                                      ref_rises[-WINDOW - 1], ref_rises[-1]),
        "phase_wander_ps": 1e12 * loop_measure.rms_about_mean(detector, WINDOW),
        "output_wander_ps": 1e12 * loop_measure.rms_about_mean(output, WINDOW),
        "start_error_ps": 1e12 * output[0],
        "vctrl_mv": 1e3 * float(data["v(vctrl)"][time > ref_rises[-WINDOW - 1]].mean()),
        "vctrl_lock_mv": 1e3 * values["vlock"],
    }
    # A sliding mean takes out the quantization pattern, so that the cancelled
    # and uncancelled runs settle against the same 1 ps band
    smooth = np.convolve(output, np.ones(SETTLE_MEAN) / SETTLE_MEAN, "valid")
    try:
        settled = measure.settle_time(ref_rises[SETTLE_MEAN - 1:], 1e12 * smooth, SETTLE_PS)
        result["settle_ns"] = 1e9 * (settled - ref_rises[0])
    except MeasureError:
        result["settle_ns"] = math.nan

    if swap_active:
        swap_wave = data["v(swap_v)"]
        changes = np.sort(np.concatenate([measure.crossings(time, swap_wave, 0.5),
                                          measure.crossings(time, swap_wave, 0.5, "fall")]))
        changes = changes[changes > ref_rises[0]] - PROBE_DELAY
        phases = {}
        for name in ("div", "dly", "pa", "pb"):
            wave = data[f"v({name}_v)"]
            phases[name] = (measure.crossings(time, wave, 0.5) - PROBE_DELAY,
                            measure.crossings(time, wave, 0.5, "fall") - PROBE_DELAY)
        count, unsafe, clearance = loop_measure.swap_clearance(changes, phases)
        result.update(swap_changes=count, swap_unsafe=unsafe, swap_clearance_ns=1e9 * clearance)
    return result


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser()
    # The cases are checked here, not through choices, because argparse
    # checks an empty or default list as one value and rejects it
    parser.add_argument("cases", nargs="*", metavar="case",
                        help=f"one or more of {', '.join(CASES)} (default {' '.join(DEFAULT)})")
    parser.add_argument("--build", default=str(ROOT / "build" / "behavioural"))
    arguments = parser.parse_args()
    unknown = [name for name in arguments.cases if name not in CASES]
    if unknown:
        parser.error(f"unknown case {', '.join(unknown)} (choose from {', '.join(CASES)})")
    cases = arguments.cases or DEFAULT

    build = pathlib.Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)
    libraries = {}
    results = {}
    failed = False

    for name in cases:
        case = CASES[name]
        if case["logic"] not in libraries:
            libraries[case["logic"]] = (product_logic() if case["logic"] == "product"
                                        else latency_minus_logic(build))
        folder = build / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir()
        values = write_run(folder, case, libraries[case["logic"]])
        try:
            cpu = run_ngspice(folder, case["deck"])
            result = figures(folder, values, case["swap"] == 1)
        except MeasureError as error:
            print(f"{name}: {error}")
            failed = True
            continue
        result["cpu_s"] = cpu
        results[name] = result
        for figure, value in result.items():
            print(f"{name}.{figure} = {value:.4g}")
        sys.stdout.flush()

    failed |= not checks(results)
    return 1 if failed else 0


def checks(results):
    rows = []
    lock = results.get("lock")
    if lock:
        rows.append(("lock frequency within 20 ppm", abs(lock["freq_error_ppm"]) < LOCK_PPM))
        rows.append(("lock settled within the run", not math.isnan(lock["settle_ns"])))
    if lock and "cancel_off" in results:
        ratio = results["cancel_off"]["phase_wander_ps"] / lock["phase_wander_ps"]
        print(f"cancellation_ratio = {ratio:.4g}")
        rows.append(("cancellation cuts the wander 3 times or more", ratio >= 3.0))
    for name in ("latency_plus", "latency_minus"):
        if lock and name in results:
            rows.append((f"{name} raises the wander",
                         results[name]["phase_wander_ps"] > 2.0 * lock["phase_wander_ps"]))
    swap = results.get("swap")
    if swap:
        rows.append(("swap run frequency within 20 ppm", abs(swap["freq_error_ppm"]) < LOCK_PPM))
        rows.append(("swap run settled within the run", not math.isnan(swap["settle_ns"])))
        rows.append(("swap changes only with both phases low",
                     swap.get("swap_changes", 0) > 0 and swap.get("swap_unsafe", 1) == 0))
    for text, passed in rows:
        print(f"check {'pass' if passed else 'FAIL'}: {text}")
    return all(passed for _, passed in rows)


if __name__ == "__main__":
    sys.exit(main())
