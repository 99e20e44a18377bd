#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    loop model bench: block runs, then spur, jitter, lock
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from orpal import model, model_bench, noise  # noqa: E402
from orpal.loop_bench import BenchError, corner_from_env  # noqa: E402
from orpal.measure import MeasureError  # noqa: E402

try:
    from orpal import mismatch
except ImportError as error:
    mismatch = None
    MISMATCH_MISSING = str(error)

FREF = 250e6
WORDS = ROOT / "tests" / "cases" / "spur_words.txt"
TARGET_RATIOS = (9.6, 12.8, 15.6)
JITTER_RATIO = 12.8
PLANT_RATIO = 12.8
PLANT_FILE = "model_plant.json"
QN_RATIO = 12.8137
LOCK_RATIOS = (9.6, 15.6)
DRIFT_RATIOS = (9.6, 15.6)
START_PHASES = 16
CELL_SEEDS = (1,)
SKEW_SEEDS = (1, 2)
JITTER_OFFSETS = np.logspace(4, 8, 401)
JITTER_CYCLES = 16384
CELLS = 16

# The committed oscillator has no vtrk input, so the sweep runs with the
# code held at mid-scale. The TrackingCurve of a measured step (frequency
# against code at fixed band and vctrl) goes here once it has one.
TRACKING = None


def log(text):
    print(f"# {text}", flush=True)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_words(path=WORDS):
    """Integer and 20-bit fractional words, one pair a line, # for comments."""
    words = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: expected 'nint frac_word'")
        nint, frac = int(fields[0]), int(fields[1], 0)
        if not 9 <= nint <= 15 or not 0 <= frac < 1 << model.FRAC_BITS:
            raise BenchError(f"{path}:{number}: word {nint} {frac} out of range")
        words.append((nint, frac))
    if len(words) != 28:
        raise BenchError(f"{path} holds {len(words)} words, not 28")
    return words


def loop_parameters(choice, detector, cells, skew_s, filter_rc, ratio, swap=True):
    """Model parameters at one ratio, from the band measured nearest to it.

    Kvco and its curvature scale with the output frequency, since Kvco/f is
    held over the bands.
    """
    scale = ratio * FREF / choice.target_hz
    resistor, c1, c2 = filter_rc
    up = np.asarray(cells.up_ua[0], dtype=float)
    down = np.asarray(cells.down_ua[0], dtype=float)
    return model.LoopParameters(
        fref_hz=FREF,
        ratio=ratio,
        kvco_hz_per_v=choice.kvco_hz_per_v * scale,
        kvco_curvature_hz_per_v2=choice.curvature_hz_per_v2 * scale,
        icp_a=CELLS / 2 * (detector.up_a + detector.down_a),
        r_ohm=resistor,
        c1_f=c1,
        c2_f=c2,
        vctrl_v=choice.vctrl_v,
        up_down_pct=200 * (detector.up_a - detector.down_a) / (detector.up_a + detector.down_a),
        cell_up_error=tuple(up / up.mean() - 1),
        cell_down_error=tuple(down / down.mean() - 1),
        reset_s=detector.reset_s,
        skew_s=skew_s,
        extra_spacing_s=detector.spacing_s,
        extra_charge_c=detector.extra_c,
        swap=swap,
    )


def nearest_choice(choices, ratio):
    return min(choices, key=lambda choice: abs(choice.target_hz - ratio * FREF))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def spur_figures(choices, detector, cells, skew_s, filter_rc, words):
    worst = None
    for nint, frac in words:
        ratio = nint + frac / (1 << model.FRAC_BITS)
        parameters = loop_parameters(nearest_choice(choices, ratio), detector, cells, skew_s,
                                     filter_rc, ratio)
        level, offset = model.spur_dbc(parameters)
        log(f"word {nint} {frac:#07x} (N = {parameters.exact_ratio:.6f}): "
            f"{level:.2f} dBc at {offset / 1e6:.3f} MHz")
        if worst is None or level > worst[0]:
            worst = (level, offset, nint, frac, parameters)
    return worst


def lock_figures(choices, detector, cells, skew_s, filter_rc, table):
    worst = None
    for ratio in LOCK_RATIOS:
        parameters = loop_parameters(nearest_choice(choices, ratio), detector, cells, skew_s,
                                     filter_rc, ratio, swap=False)
        for index in range(START_PHASES):
            run = model.lock_from_reset(parameters, table, index / START_PHASES)
            if worst is None or run.lock_us > worst[0].lock_us:
                worst = (run, ratio, index / START_PHASES)
        log(f"N = {ratio}: worst lock so far {worst[0].lock_us:.3f} us")
    return worst


def drift_figures(sweeps, mid, curves, temperature, vdd):
    """The temperature sweep at each drift ratio, filter held between ground and the supply."""
    table = model.BandTable(mid, curves)
    runs = {}
    for ratio, (parameters, oscillator) in sweeps.items():
        drift = model.Drift(oscillator.drift["temperatures_c"], oscillator.drift["frequency_hz"])
        run = model.temperature_sweep(parameters, table, drift, TRACKING, temperature,
                                      {oscillator.band: oscillator.curve}, rails=(0.0, vdd))
        log(f"drift N = {ratio}: band {run.band}, {run.phase_ui:.4g} UI, {run.misses} window "
            f"misses, {run.slips} slips, {run.rail_cycles} cycles at a rail, vctrl "
            f"{run.vctrl_low:.3f} to {run.vctrl_high:.3f} V, code {run.code_low} to {run.code_high}")
        if run.slips:
            log(f"drift N = {ratio}: first slip at cycle {run.slip_cycles[0]} ({run.slip_c[0]:.1f} C), "
                f"last at cycle {run.slip_cycles[-1]} ({run.slip_c[-1]:.1f} C)")
        runs[ratio] = run
    return runs


def pump_cycle_psd(frequency, up_psd, down_psd, parameters):
    """Pump current noise averaged over a cycle in lock at m = 8.

    Each cell is on for its own pulse and the reset pulse, so the density
    with every cell on is scaled by that share of the cycle.
    """
    tvco = 1.0 / parameters.f_lock_hz
    share = (8 * tvco + CELLS * parameters.reset_s) / (CELLS * parameters.tref)
    return frequency, (up_psd + down_psd) * share


def jitter_figures(parameters, pump, ring, buffer_v2, temperature):
    offsets = JITTER_OFFSETS
    sensitivity = {node: (ring.phases[node], ring.shifts[node]) for node in model_bench.RING_NODES}
    current = {node: (ring.point_phases, ring.node_psd[node]) for node in model_bench.RING_NODES}
    vco = noise.ring_phase_psd(offsets, sensitivity, current, ring.frequency,
                               (ring.point_phases, ring.node_psd["vs"]),
                               parameters.kvco_hz_per_v / ring.legs_gm)
    frequency, pump_psd = pump_cycle_psd(*pump, parameters)
    pump_at = noise.log_interp(offsets, frequency, pump_psd)
    edge_variance = 2 * buffer_v2 / ring.slew_v_per_s ** 2
    edge_psd = np.full(offsets.size, 2 * edge_variance / parameters.fref_hz)

    phase = model.locked_phase(parameters, JITTER_CYCLES)
    quant_offsets, quant_psd = model.phase_psd(phase, parameters.fref_hz)
    quantization = np.interp(offsets, quant_offsets[1:], quant_psd[1:])
    budget = noise.budget(parameters, offsets, vco, pump_at, edge_psd, quantization, temperature)
    return budget, vco, math.sqrt(edge_variance)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class NoCells:
    """Ideal cells, for a run without the mismatch bench's draws."""

    up_ua: tuple = ((1.0,) * CELLS,)
    down_ua: tuple = ((1.0,) * CELLS,)
    cpu_seconds: float = 0.0


def run(with_mismatch=True):
    corner = corner_from_env()
    rfac = float(os.environ.get("SIGNOFF_RFAC", "nan"))
    cfac = float(os.environ.get("SIGNOFF_CFAC", "nan"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not all(math.isfinite(value) for value in (rfac, cfac, temperature)):
        raise BenchError("SIGNOFF_RFAC, SIGNOFF_CFAC and SIGNOFF_TEMP must be set")
    if with_mismatch and mismatch is None:
        raise BenchError("the cell and path mismatch come from python/orpal/mismatch.py, "
                         f"which cannot be imported ({MISMATCH_MISSING})")
    words = read_words()
    folder = corner.run_dir / "model"
    runner = model_bench.Runner(corner, folder)
    started = time.process_time()

    # Block runs
    mid, choices = model_bench.choose_bands(runner, [ratio * FREF for ratio in TARGET_RATIOS], log)
    jitter_choice = nearest_choice(choices, JITTER_RATIO)
    detector = model_bench.detector(runner, jitter_choice.vctrl_v)
    log(f"detector: up {detector.up_a * 1e6:.4f} uA, down {detector.down_a * 1e6:.4f} uA, "
        f"reset {detector.reset_s * 1e12:.2f} ps")
    if with_mismatch:
        cells = mismatch.cell_sigma(corner, folder / "mismatch", seeds=CELL_SEEDS)
        skew = mismatch.path_skew(corner, folder / "mismatch", seeds=SKEW_SEEDS)
        runner.cpu += cells.cpu_seconds + skew.cpu_seconds
        skews = np.asarray(skew.skew_per_seed_ps, dtype=float)
        # The mismatch bench gives path b's delay less path a's, the model path a's less b's
        skew_s = -float(skews[np.argmax(np.abs(skews))]) * 1e-12
    else:
        cells, skew_s = NoCells(), 0.0
    filter_rc = model_bench.filter_values(pathlib.Path(corner.netlist).read_text(), rfac, cfac)
    pump = model_bench.pump_noise(runner, jitter_choice.vctrl_v)
    ring = model_bench.ring_noise(runner, jitter_choice.band, jitter_choice.vctrl_v,
                                  JITTER_RATIO * FREF)
    buffer_v2 = model_bench.buffer_noise(runner)
    plant_choice = nearest_choice(choices, PLANT_RATIO)
    drift_record = model_bench.drift(runner, plant_choice.band, mid, temperature, log)
    curves = {choice.band: (choice.curve_v, choice.curve_hz) for choice in choices}

    # Sweep bands, their drift and their curves from rail to rail. The bands
    # that these runs add stay out of the lock and plant tables, so that the
    # other figures keep the runs that they had.
    drift_mid = dict(mid)
    sweeps = {}
    for ratio in DRIFT_RATIOS:
        parameters = loop_parameters(nearest_choice(choices, ratio), detector, cells, skew_s,
                                     filter_rc, ratio, swap=False)
        sweeps[ratio] = (parameters, model_bench.sweep_oscillator(
            runner, parameters, drift_mid, curves, drift_record, temperature, log))
    spice_cpu = runner.cpu

    # Plant for the logic bench
    plant_parameters = loop_parameters(plant_choice, detector, cells, skew_s, filter_rc, PLANT_RATIO)
    plant = model_bench.write_plant(
        corner.run_dir / PLANT_FILE,
        model_bench.plant_record(corner.name, plant_parameters, mid, curves, drift=drift_record,
                                 tracking=None if TRACKING is None else model_bench.tracking_record(
                                     TRACKING.codes, TRACKING.frequency_hz, TRACKING.tau_s,
                                     TRACKING.fast_tau_s)))
    log(f"plant written to {plant}")
    table = model.BandTable(mid, curves)
    drift = model.Drift(drift_record["temperatures_c"], drift_record["frequency_hz"])

    # Model
    spur = spur_figures(choices, detector, cells, skew_s, filter_rc, words)
    lock, lock_ratio, lock_phase = lock_figures(choices, detector, cells, skew_s, filter_rc, table)
    jitter_parameters = loop_parameters(jitter_choice, detector, cells, skew_s, filter_rc, JITTER_RATIO)
    budget, _, edge_sigma = jitter_figures(jitter_parameters, pump, ring, buffer_v2, temperature)
    noise.write_table(budget, corner.run_dir / "phase_noise.csv")
    qn_parameters = loop_parameters(nearest_choice(choices, QN_RATIO), detector, cells, skew_s,
                                    filter_rc, QN_RATIO)
    reduction, _ = model.quantization_reduction_db(qn_parameters)
    bandwidth, margin = noise.unity_gain(jitter_parameters)
    drift_runs = drift_figures(sweeps, drift_mid, curves, temperature, runner.corner.vdd)
    model_cpu = time.process_time() - started

    # Parameters
    for choice in choices:
        ratio = choice.target_hz / FREF
        tag = f"n{round(ratio * 10)}"
        figure(f"band_{tag}", choice.band)
        figure(f"vctrl_{tag}_v", choice.vctrl_v)
        figure(f"kvco_{tag}_pct_per_v", 100 * choice.kvco_hz_per_v / choice.target_hz)
    figure("cell_up_ua", detector.up_a * 1e6)
    figure("cell_down_ua", detector.down_a * 1e6)
    figure("up_down_pct", jitter_parameters.up_down_pct)
    figure("extra_charge_up_fc", detector.extra_c[0] * 1e15)
    figure("extra_charge_down_fc", detector.extra_c[-1] * 1e15)
    figure("reset_pulse_ps", detector.reset_s * 1e12)
    figure("cell_sigma_seed_pct", 100 * float(np.std(jitter_parameters.cell_up_error, ddof=1)))
    figure("path_skew_ps", -skew_s * 1e12)
    figure("bandwidth_mhz", bandwidth / 1e6)
    figure("phase_margin_deg", margin)
    figure("edge_jitter_fs", edge_sigma * 1e15)
    figure("band_drift_pct", 100 * (drift.factor(model.SWEEP_HIGH_C, model.SWEEP_LOW_C) - 1))

    # Figures
    figure("spur_dbc", spur[0])
    figure("spur_offset_mhz", spur[1] / 1e6)
    figure("spur_ratio", spur[4].exact_ratio, 8)
    for name, value in budget.jitter_ps.items():
        figure(f"jitter_{name.split()[0]}_ps", value)
    figure("jitter_ps", budget.total_ps)
    failed = model.FAILURE_CYCLE / FREF * 1e6
    figure("lock_us", lock.lock_us if math.isfinite(lock.lock_us) else failed)
    figure("lock_ratio", lock_ratio)
    figure("lock_band_steps", lock.band_steps)
    figure("qn_reduction_db", reduction)
    worst_ratio = max(drift_runs, key=lambda ratio: drift_runs[ratio].phase_ui)
    worst = drift_runs[worst_ratio]
    figure("drift_phase_ui", worst.phase_ui)
    figure("drift_ratio", worst_ratio)
    figure("drift_band", worst.band)
    figure("drift_window_misses", worst.misses)
    figure("drift_slips", worst.slips)
    figure("drift_rail_cycles", worst.rail_cycles)
    figure("drift_vctrl_high_v", worst.vctrl_high)
    figure("tracking_included", int(TRACKING is not None))
    figure("mismatch_included", int(with_mismatch))
    figure("cpu_minutes", spice_cpu / 60)
    figure("model_cpu_minutes", model_cpu / 60)
    if not math.isfinite(lock.lock_us):
        raise BenchError(f"N = {lock_ratio}, start phase {lock_phase}: no lock, calibration failure")
    if not with_mismatch:
        raise BenchError("run without cell and path mismatch, so its figures do not stand")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["--without-mismatch"]):
        print(f"usage: model.py [--without-mismatch], not {' '.join(arguments)}", file=sys.stderr)
        return 2
    try:
        run(with_mismatch=not arguments)
    except (BenchError, MeasureError, model.ModelError, noise.NoiseError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
