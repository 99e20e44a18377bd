# ----------------------------------------------------------------------------
# model_bench.py    block runs that set the loop model's parameters
# ----------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import json
import math
import pathlib
import re
import threading

import numpy as np

from orpal import measure
from orpal.loop_bench import BenchError, pump_parts, run_ngspice, write_spiceinit
from orpal import model
from orpal.model import TRACK_MID

PARALLEL_RUNS = 2


def cpu_seconds(text):
    """ngspice's own CPU time from its rusage lines: set-up and every analysis."""
    total = 0.0
    for label in ("Netlist loading time", "Subckt and Param expansion time",
                  "Netlist parsing time", r"Total analysis time \(seconds\)"):
        found = re.findall(rf"^{label}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if not found:
            raise BenchError(f"the log has no '{label}' line from rusage")
        total += float(found[-1])
    return total


class Runner:
    """Runs decks in their own folders and adds up ngspice's CPU time."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.cpu = 0.0
        self.log = {}
        self.osc_setting = 0
        self.lock = threading.Lock()

    def run(self, name, text):
        folder = self.folder / name
        write_spiceinit(folder)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        try:
            log = run_ngspice(deck, folder)
        except BenchError:
            # A failed run's time still counts
            text = (folder / f"{name}.log").read_text(errors="replace")
            try:
                self._count(name, cpu_seconds(text))
            except BenchError:
                pass
            raise
        self._count(name, cpu_seconds(log))
        return folder, log

    def _count(self, name, seconds):
        with self.lock:
            self.cpu += seconds
            self.log[name] = seconds


def _ended():
    """The closing lines of every deck: CPU time and the end marker."""
    return ["rusage all", "echo orpal run complete", ".endc", ".end", ""]


def _title(corner, title):
    return [f"* {title}", f".include {corner.header}", f".include {corner.netlist}", ""]


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

OSC_STOP_NS = 2.6
OSC_FROM_NS = 1.5
FIRST_BANDS = (24, 48)
MID_WINDOW = 0.35
CURVE_POINTS = (0.26, 0.35, 0.44)
INNER_WINDOW = (0.25, 0.45)


# Integration settings, tried in turn: gear with a fixed step ceiling, then
# with a hundredth of the default charge tolerance and a shorter ceiling,
# which the fast corner needs where the step collapses on vctrl (the gate
# load of the ring's starving devices). Once a setting has failed, the later
# runs of the same corner start from the next one. The supplies ramp from
# zero, because the kit cells' operating point does not converge at full
# supply.
OSC_SETTINGS = (("method=gear klu", 4), ("method=gear klu chgtol=1e-16", 3))


def oscillator_deck(corner, band, vctrl, stop_ns, setting=0, temperature=None):
    """Oscillator and clock buffer with the divider, delay cell and retimer on ck_div.

    The run is at the corner's temperature unless temperature is given.
    """
    at = "" if temperature is None else f", {temperature:g} C"
    lines = _title(corner, f"ORPAL oscillator, band {band}, vctrl {vctrl:.4f} V{at}") + [
        "Vdd      vdd       0 PWL(0 0 50p {vdd})",
        "Vbench   vdd_bench 0 PWL(0 0 50p {vdd})",
        f"Vctrl    vctrl_src 0 {vctrl:.5f}",
        "Rctrl    vctrl_src vctrl {3.5k*rfac}",
        "Cctrl    vctrl 0 {3.3p*cfac}",
        "Ven      en_src 0 PWL(0 0 0.1n 0 0.12n {vdd})",
        "Ren      en_src en 200",
        "Vrst     rst_src 0 {vdd}",
        "Rrst     rst_src rst 200",
        "Vzero    zero 0 0",
        *band_lines(band, True),
        "Xvco     vdd 0 en vctrl band5 band4 band3 band2 band1 band0 osc vco",
        "Xclkbuf  vdd 0 osc ck_div ck_out clkbuf",
        "Xdivider vdd 0 ck_div rst zero zero zero zero zero div divider",
        "Xdelay   vdd 0 ck_div div dly delay_cell",
        "Xretime  vdd 0 ck_div div dly pa pb retimer",
        "Xload    0 vdd_bench ck_out ck_load INVx1_ASAP7_75t_R",
        f".options {OSC_SETTINGS[setting][0]}",
        f".tran {OSC_SETTINGS[setting][1]}p {stop_ns:.3f}n 0 {OSC_SETTINGS[setting][1]}p",
        ".control",
        *([] if temperature is None else [f"option temp={temperature:g}"]),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata osc.txt v(ck_div)",
        *_ended(),
    ]
    return "\n".join(lines)


def oscillator_frequency(runner, band, vctrl, guess_hz=None, temperature=None):
    """Frequency of one band at one vctrl, with the clock buffer and its flop loads.

    The run is sized for four cycles after OSC_FROM_NS at a low guess of the
    band's frequency, and run again twice as long if it gives fewer edges.
    """
    guess = 0.8 * guess_hz if guess_hz else 0.9e9 * 5.0 ** (band / 63)
    stop = max(OSC_STOP_NS, OSC_FROM_NS + 4.5e9 / guess)
    name = f"osc_b{band}_v{round(vctrl * 1000)}"
    if temperature is not None:
        name += f"_t{round(temperature)}".replace("-", "m")
    for attempt in range(2):
        while True:
            setting = runner.osc_setting
            try:
                folder, _ = runner.run(f"{name}_{attempt}{setting}",
                                       oscillator_deck(runner.corner, band, vctrl, stop, setting,
                                                       temperature))
                break
            except BenchError:
                if setting + 1 >= len(OSC_SETTINGS):
                    raise
                runner.osc_setting = max(runner.osc_setting, setting + 1)
        wave = measure.load_wrdata(folder / "osc.txt", ["v(ck_div)"])
        rises = measure.crossings(wave["time"], wave["v(ck_div)"], runner.corner.vdd / 2, "rise")
        rises = rises[rises > OSC_FROM_NS * 1e-9]
        if rises.size >= 4:
            return 1.0 / measure.mean_period(rises, minimum=4)
        stop *= 2
    raise BenchError(f"band {band} at {vctrl} V gave {rises.size} edges in {stop / 2:.2f} ns")


def frequencies(runner, points, mid=None):
    """Frequencies of (band, vctrl) points, two ngspice runs at a time.

    Bands measured at mid-window, if given, set each run's length.
    """
    guesses = []
    for band, _ in points:
        if mid and len(mid) >= 2:
            bands = sorted(mid)
            guesses.append(float(np.exp(np.interp(band, bands, np.log([mid[b] for b in bands])))))
        else:
            guesses.append(None)
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = [pool.submit(oscillator_frequency, runner, band, vctrl, guess)
                for (band, vctrl), guess in zip(points, guesses)]
        return [job.result() for job in jobs]


@dataclasses.dataclass
class BandChoice:
    target_hz: float
    band: int
    vctrl_v: float
    kvco_hz_per_v: float
    curvature_hz_per_v2: float
    curve_v: tuple
    curve_hz: tuple


def lock_point(volts, hertz, target):
    """vctrl, gain and curvature where a quadratic through the curve meets target."""
    a, b, c = np.polyfit(volts, hertz, 2)
    roots = np.roots([a, b, c - target])
    roots = [root.real for root in roots if abs(root.imag) < 1e-12 and 0.0 < root.real < 0.7]
    if not roots:
        return None
    vctrl = min(roots, key=lambda root: abs(root - MID_WINDOW))
    return vctrl, 2 * a * vctrl + b, a


def choose_bands(runner, targets, log):
    """Bands at mid-window by interpolated search, then the curve of each target's band.

    Returns the measured mid-window frequencies and one BandChoice a target.
    """
    mid = dict(zip(FIRST_BANDS, frequencies(runner, [(band, MID_WINDOW) for band in FIRST_BANDS])))
    while min(targets) < mid[min(mid)] and min(mid) > 0:
        band = max(min(mid) - 16, 0)
        mid[band] = frequencies(runner, [(band, MID_WINDOW)], mid)[0]
    while max(targets) >= mid[max(mid)] and max(mid) < 63:
        band = min(max(mid) + 16, 63)
        mid[band] = frequencies(runner, [(band, MID_WINDOW)], mid)[0]

    def bracket(target):
        """Adjacent bands around the target at mid-window, or an end band beyond it."""
        below = [band for band in mid if mid[band] <= target]
        above = [band for band in mid if mid[band] > target]
        return (max(below) if below else -1), (min(above) if above else 64)

    # Bracket every target between two adjacent measured bands
    for _ in range(8):
        wanted = set()
        for target in targets:
            below, above = bracket(target)
            if above - below == 1:
                continue
            share = math.log(target / mid[below]) / math.log(mid[above] / mid[below])
            guess = below + share * (above - below)
            wanted.add(min(max(int(round(guess)), below + 1), above - 1))
            wanted.add(min(max(int(math.floor(guess)), below + 1), above - 1))
        wanted -= set(mid)
        if not wanted:
            break
        wanted = sorted(wanted)
        for band, frequency in zip(wanted, frequencies(runner, [(band, MID_WINDOW) for band in wanted], mid)):
            mid[band] = frequency
            log(f"band {band}: {frequency / 1e9:.4f} GHz at {MID_WINDOW} V")
    else:
        raise BenchError("the band search did not bracket every target")

    # The band of each bracket whose mid-window frequency is nearer, and its
    # neighbour if that one locks outside the inner window
    choices = []
    curves = {}
    for target in targets:
        below, above = bracket(target)
        order = sorted({min(max(below, 0), 63), min(max(above, 0), 63)},
                       key=lambda band: abs(math.log(mid[band] / target)))
        best = None
        for band in order:
            need = [(band, volts) for volts in (CURVE_POINTS[0], CURVE_POINTS[2])
                    if (band, volts) not in curves]
            for key, frequency in zip(need, frequencies(runner, need, mid)):
                curves[key] = frequency
            hertz = (curves[(band, CURVE_POINTS[0])], mid[band], curves[(band, CURVE_POINTS[2])])
            point = lock_point(CURVE_POINTS, hertz, target)
            if point is None:
                continue
            if best is None or abs(point[0] - MID_WINDOW) < abs(best.vctrl_v - MID_WINDOW):
                best = BandChoice(target, band, point[0], point[1], point[2], CURVE_POINTS, hertz)
            if INNER_WINDOW[0] <= best.vctrl_v <= INNER_WINDOW[1]:
                break
        if best is None:
            raise BenchError(f"no measured band reaches {target / 1e9:.4f} GHz")
        log(f"target {target / 1e9:.4f} GHz: band {best.band}, vctrl {best.vctrl_v:.4f} V, "
            f"Kvco {best.kvco_hz_per_v / 1e9:.4f} GHz/V")
        choices.append(best)
    return mid, choices


# ----------------------------------------------------------------------------
# Drift with temperature
# ----------------------------------------------------------------------------

DRIFT_TEMPERATURES = (-40.0, 0.0, 25.0, 65.0, 105.0)


def drift(runner, band, mid, corner_temperature, log):
    """Frequency of one band at mid-window at each drift temperature.

    The corner's own temperature is one of them, and its frequency is the
    band's run at mid-window, which is not repeated.
    """
    if corner_temperature not in DRIFT_TEMPERATURES:
        raise BenchError(f"the corner's {corner_temperature} C is not a drift temperature")
    hot = [temperature for temperature in DRIFT_TEMPERATURES if temperature != corner_temperature]
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = {temperature: pool.submit(oscillator_frequency, runner, band, MID_WINDOW, mid[band],
                                         temperature)
                for temperature in hot}
        hertz = {temperature: job.result() for temperature, job in jobs.items()}
    hertz[corner_temperature] = mid[band]
    for temperature in DRIFT_TEMPERATURES:
        log(f"band {band} at {MID_WINDOW} V, {temperature:g} C: {hertz[temperature] / 1e9:.4f} GHz")
    return {"band": band, "vctrl_v": MID_WINDOW, "trk": TRACK_MID,
            "temperatures_c": DRIFT_TEMPERATURES,
            "frequency_hz": tuple(hertz[temperature] for temperature in DRIFT_TEMPERATURES)}


# ----------------------------------------------------------------------------
# Oscillator over the temperature sweep
# ----------------------------------------------------------------------------

RAIL_POINTS = 8
SWEEP_TRIES = 3


def bracket(mid, target):
    """Measured bands just below and above the target at mid-window, -1 or 64 past the ends."""
    below = [band for band in mid if mid[band] <= target]
    above = [band for band in mid if mid[band] > target]
    return (max(below) if below else -1), (min(above) if above else 64)


def bracket_bands(runner, mid, targets, log):
    """Mid-window runs until each target lies between adjacent measured bands, or past an end."""
    for _ in range(16):
        wanted = set()
        for target in targets:
            below, above = bracket(mid, target)
            if below == -1 and min(mid) > 0:
                wanted.add(max(min(mid) - 16, 0))
            elif above == 64 and max(mid) < 63:
                wanted.add(min(max(mid) + 16, 63))
            elif 0 <= below and above <= 63 and above - below > 1:
                share = math.log(target / mid[below]) / math.log(mid[above] / mid[below])
                guess = int(round(below + share * (above - below)))
                wanted.add(min(max(guess, below + 1), above - 1))
        wanted -= set(mid)
        if not wanted:
            return
        wanted = sorted(wanted)
        hertz = frequencies(runner, [(band, MID_WINDOW) for band in wanted], mid)
        for band, frequency in zip(wanted, hertz):
            mid[band] = frequency
            log(f"band {band}: {frequency / 1e9:.4f} GHz at {MID_WINDOW} V")
    raise BenchError("the bands did not bracket every sweep target")


def rail_curve(runner, band, mid, log):
    """One band's frequency at RAIL_POINTS from ground to the supply, at the corner's temperature."""
    vdd = runner.corner.vdd
    volts = [vdd * index / (RAIL_POINTS - 1) for index in range(RAIL_POINTS)]

    # The run length comes from a guess at each point, about 30 %/V about mid-window
    guesses = [mid[band] * max(0.5, 1 + 0.3 * (volt - MID_WINDOW)) for volt in volts]
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = [pool.submit(oscillator_frequency, runner, band, volt, guess)
                for volt, guess in zip(volts, guesses)]
        hertz = [job.result() for job in jobs]
    log(f"band {band} from 0 to {vdd:g} V: "
        + ", ".join(f"{frequency / 1e9:.4f}" for frequency in hertz) + " GHz")
    return model.TuningCurve(volts, hertz)


@dataclasses.dataclass
class SweepOscillator:
    band: int
    drift: dict
    curve: model.TuningCurve


def sweep_oscillator(runner, parameters, mid, curves, first_drift, corner_temperature, log):
    """The band that the sweep locks on, its drift and its curve from rail to rail.

    The loop locks at the sweep's cold end, so the search runs there on the
    bands at mid-window scaled by the drift. The first drift is another
    band's, so the search is repeated with the drift of the band it finds
    until the band stays. mid gains every band measured here.
    """
    record = first_drift
    for _ in range(SWEEP_TRIES):
        drift_curve = model.Drift(record["temperatures_c"], record["frequency_hz"])
        factor = float(drift_curve.factor(model.SWEEP_LOW_C, corner_temperature))
        bracket_bands(runner, mid, [parameters.f_lock_hz / factor], log)
        band, _ = model.sweep_band(parameters, model.BandTable(mid, curves), factor)
        if band == record["band"]:
            return SweepOscillator(band, record, rail_curve(runner, band, mid, log))
        if band not in mid:
            mid[band] = frequencies(runner, [(band, MID_WINDOW)], mid)[0]
        record = drift(runner, band, mid, corner_temperature, log)
    raise BenchError(f"N = {parameters.exact_ratio:.4f}: the sweep's band changed with each "
                     f"band's drift in {SWEEP_TRIES} tries")


def tracking_record(codes, hertz, tau_s, fast_tau_s):
    """A measured tracking step for the plant file: frequency against code at fixed band and vctrl."""
    curve = model.TrackingCurve(tuple(codes), tuple(hertz), tau_s, fast_tau_s)
    return {"codes": list(curve.codes), "frequency_hz": list(curve.frequency_hz),
            "tau_s": curve.tau_s, "fast_tau_s": curve.fast_tau_s}


# ----------------------------------------------------------------------------
# Phase detector and unit cell
# ----------------------------------------------------------------------------

# Spacing of the reference edge after the feedback edge, one event every
# 2.5 ns: positive spacings pump down, negative ones up
SPACINGS_PS = (-700, -300, -60, 0, 60, 300, 700)
EVENT_NS = 2.0
FIRST_EVENT_NS = 2.0
EDGE_PS = 18
HIGH_PS = 500
DETECTOR_COLUMNS = ["v(up)", "v(dn)", "i(vout)"]


def _edge_pwl(name, node, times_ps, vdd_text="{vdd}"):
    """A PWL that falls at each time and rises HIGH_PS later, to feed an inverter."""
    points = [(0, vdd_text)]
    for time in times_ps:
        points += [(time - EDGE_PS / 2, vdd_text), (time + EDGE_PS / 2, "0"),
                   (time + HIGH_PS - EDGE_PS / 2, "0"), (time + HIGH_PS + EDGE_PS / 2, vdd_text)]
    body = " ".join(f"{time:.1f}p {level}" for time, level in points)
    return f"{name} {node} 0 PWL({body})"


def detector_deck(corner, vctrl):
    """One PFD into a unit cell and the gate load of 15 more, output held at vctrl."""
    references, feedbacks = [], []
    for index, spacing in enumerate(SPACINGS_PS):
        reference = FIRST_EVENT_NS * 1e3 + index * EVENT_NS * 1e3
        references.append(reference)
        feedbacks.append(reference - spacing)
    stop = FIRST_EVENT_NS + len(SPACINGS_PS) * EVENT_NS
    lines = _title(corner, "ORPAL phase detector and unit cell charge against edge spacing") + [
        "Vdd    vdd    0 {vdd}",
        "Ven    en_in  0 {vdd}",
        "Vlow   low    0 0",
        "Xben   0 vdd en_in en HB1xp67_ASAP7_75t_R",
        "Xbhigh 0 vdd en_in on  HB1xp67_ASAP7_75t_R",
        "Xblow  0 vdd low   off HB1xp67_ASAP7_75t_R",
        "Xbias  vdd 0 en vbn vbp vmid vlo vhi bias",
        "",
        "* reference, feedback and reset, each through a kit inverter",
        _edge_pwl("Vref", "ref_n", references),
        _edge_pwl("Vfb", "fb_n", feedbacks),
        "Vrst   rst_n 0 PWL(0 0 291p 0 309p {vdd})",
        "Xdref  0 vdd ref_n ref INVx1_ASAP7_75t_R",
        "Xdfb   0 vdd fb_n  fb  INVx1_ASAP7_75t_R",
        "Xdrst  0 vdd rst_n rst INVx1_ASAP7_75t_R",
        "",
        "* detector, one cell on path a with the pump's switch and level shifters",
        "* scaled to it, and the gate load of the other 15",
        "Xpfd   vdd 0 ref fb rst up dn pfd",
        "Xcell  vdd 0 vbn vbp off on gu gd up dn off off pump cp_cell",
        *pump_parts("", 1, "pump", "out", "gu", "gd"),
        "Cup    up 0 {15*(1.5f+cwire)}",
        "Cdn    dn 0 {15*(1.5f+cwire)}",
        f"Vout   out 0 {vctrl:.4f}",
        "",
        "* rshunt gives the islands behind an open select a DC level, as in the",
        "* cell's own bench",
        ".options abstol=1e-10 chgtol=1e-16 rshunt=1e12",
        f".tran 2p {stop:.3f}n 0 2p",
        ".control",
        "* The operating point falls back to a transient from rest when Newton,",
        "* gmin and source stepping all fail, as they do in the bias under the",
        "* cells at ff.",
        "optran 1 1 1 100p 300n 0",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata detector.txt v(up) v(dn) i(vout)",
        *_ended(),
    ]
    return "\n".join(lines)


@dataclasses.dataclass
class DetectorFit:
    up_a: float
    down_a: float
    reset_s: float
    spacing_s: tuple
    charge_c: tuple
    extra_c: tuple


def pulse_widths(time, value, level, start, stop):
    rises = measure.edges_between(measure.crossings(time, value, level, "rise"), start, stop)
    falls = measure.edges_between(measure.crossings(time, value, level, "fall"), start, stop)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise BenchError(f"expected one pulse between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return falls[0] - rises[0]


def fit_detector(wave, vdd):
    """Charge of each event, slopes for up and down current, and the reset pulse.

    The extra charge of an event is what the cell gives beyond its up current
    times the up time and its down current times the down time, with both on
    for the reset pulse. The model adds it at the event's second edge.
    """
    time = wave["time"]
    current = wave["i(vout)"]
    charges, widths = [], []
    for index, spacing in enumerate(SPACINGS_PS):
        centre = (FIRST_EVENT_NS + index * EVENT_NS) * 1e-9
        start, stop = centre - 0.5 * EVENT_NS * 1e-9, centre + 0.5 * EVENT_NS * 1e-9
        keep = (time >= start) & (time <= stop)
        charges.append(float(np.trapezoid(current[keep], time[keep])))
        up = pulse_widths(time, wave["v(up)"], vdd / 2, start, stop)
        down = pulse_widths(time, wave["v(dn)"], vdd / 2, start, stop)
        widths.append(min(up, down))
    spacing = np.array(SPACINGS_PS) * 1e-12
    charge = np.array(charges)
    ups = spacing < -100e-12
    downs = spacing > 100e-12
    up_a = float(np.polyfit(-spacing[ups], charge[ups], 1)[0])
    down_a = float(np.polyfit(spacing[downs], -charge[downs], 1)[0])
    if not (up_a > 0 and down_a > 0):
        raise BenchError(f"cell currents from the charge slopes are {up_a:.3g} and {down_a:.3g} A")
    reset = float(np.median(widths))
    ideal = up_a * np.maximum(-spacing, 0) - down_a * np.maximum(spacing, 0) + (up_a - down_a) * reset
    return DetectorFit(up_a, down_a, reset, tuple(spacing), tuple(charge), tuple(charge - ideal))


def detector(runner, vctrl):
    folder, _ = runner.run(f"detector_v{round(vctrl * 1000)}", detector_deck(runner.corner, vctrl))
    time, columns = read_columns(folder / "detector.txt", DETECTOR_COLUMNS)
    keep = np.concatenate([[True], np.diff(time) > 0])
    wave = {"time": time[keep], **{name: value[keep] for name, value in columns.items()}}
    return fit_detector(wave, runner.corner.vdd)


# ----------------------------------------------------------------------------
# Pump noise
# ----------------------------------------------------------------------------

NOISE_SWEEP = "dec 5 1e3 1e9"
RING_SWEEP = "dec 3 1e3 1e9"


# The bias needs about 48 ns to settle from a supply ramp
PUMP_ON_NS = 55
PUMP_SETTLED_NS = 60


def pump_noise_deck(corner, vctrl, cells, state, nodesets=None):
    """Bias and some cells on one held output, with every up or every down on.

    Without nodesets the supply ramps from zero, the bias settles and the
    input turns on, and the last point of that transient gives them. With
    nodesets the deck runs .noise of the output current there: the operating
    point does not converge from scratch at every corner.
    """
    on = "{vdd}" if nodesets else f"PWL(0 0 {PUMP_ON_NS}n 0 {PUMP_ON_NS + 0.02}n {{vdd}})"
    supply = "{vdd}" if nodesets else "PWL(0 0 1n {vdd})"
    lines = _title(corner, f"ORPAL pump current noise, {cells} cells, {state} on") + [
        f"Vdd    vdd 0 {supply}",
        f"Ven    en  0 {supply}",
        f"Von    on  0 {supply}",
        "Voff   off 0 0",
        f"Vup    up  0 {on if state == 'up' else 0}",
        f"Vdn    dn  0 {on if state == 'down' else 0}",
        "Xbias  vdd 0 en vbn vbp vmid vlo vhi bias",
        *[f"Xcell{cell} vdd 0 vbn vbp off on gu gd up dn off off pump cp_cell" for cell in range(cells)],
        *pump_parts("", cells, "pump", "out", "gu", "gd"),
        f"Vout   out 0 dc {vctrl:.4f} ac 1",
        "Hsense sense 0 Vout 1",
        ".options abstol=1e-10 rshunt=1e12 sparse",
    ]
    if nodesets:
        lines += [f".nodeset v({name})={value:.9g}" for name, value in nodesets.items()]
        lines += [".control", "op", f"noise v(sense) Vout {NOISE_SWEEP}", "setplot noise1"]
    else:
        lines[-1] += " method=gear"
        lines += [".control", f"tran 20p {PUMP_SETTLED_NS}n uic"]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata pump.txt onoise_spectrum" if nodesets else "wrdata final.txt all"]
    return "\n".join(lines + _ended())


def final_nodes(path):
    """Node voltages at the last point of a wrdata file of every vector."""
    time, _ = read_columns(path, [])
    rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    fixed = {"time", "vdd", "en", "on", "off", "up", "dn", "out", "sense"}
    return {name: float(value) for name, value in zip(rows[0], rows[-1])
            if "#" not in name and name.lower() not in fixed}


def read_columns(path, columns):
    """An ngspice wrdata file of any scale: its first column and the named ones."""
    try:
        rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if len(rows) < 3:
        raise BenchError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in rows[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise BenchError(f"{path}: missing columns {missing}")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: short or non-finite rows")
    return data[:, 0], {name: data[:, header.index(name.lower())] for name in columns}


def read_spectrum(path):
    frequency, data = read_columns(path, ["onoise_spectrum"])
    return frequency, data["onoise_spectrum"] ** 2


def pump_from_counts(one, two, cells=16):
    """Noise of `cells` cells from runs of one and two: S(n) = n A + n^2 B."""
    one, two = np.asarray(one, dtype=float), np.asarray(two, dtype=float)
    if one.shape != two.shape or one.size == 0 or not np.all(np.isfinite(one + two)):
        raise BenchError("the one-cell and two-cell spectra do not match")
    shared = np.maximum((two - 2 * one) / 2, 0.0)
    own = np.maximum(one - shared, 0.0)
    return cells * own + cells ** 2 * shared


def pump_noise(runner, vctrl):
    """Current noise density (A^2/Hz) of the 16 cells with up on, and with down on.

    The operating point of the bias and 16 cells does not converge at every
    corner, so one and two cells are run. Each cell's own noise adds as n and
    the shared bias's as n^2, so S(n) = n A + n^2 B gives A and B, and the
    pump's 16 cells give 16 A + 256 B.
    """
    spectra = {}
    for cells in (1, 2):
        states = []
        for state in ("up", "down"):
            name = f"pump_{cells}_{state}"
            folder, _ = runner.run(f"{name}_settle", pump_noise_deck(runner.corner, vctrl, cells, state))
            nodesets = final_nodes(folder / "final.txt")
            folder, _ = runner.run(name, pump_noise_deck(runner.corner, vctrl, cells, state, nodesets))
            frequency, psd = read_spectrum(folder / "pump.txt")
            states.append(psd)
        spectra[cells] = states
    pump = [pump_from_counts(spectra[1][index], spectra[2][index]) for index in range(2)]
    return frequency, pump[0], pump[1]


# ----------------------------------------------------------------------------
# Ring impulse sensitivity and device noise
# ----------------------------------------------------------------------------

RING_NODES = ("n0", "n1", "osc")
KICKS_PER_NODE = 7
KICK_CHARGE = 5e-15
KICK_WIDTH = 2e-12
KICK_SPACING = 3
WARM_CYCLES = 6
BIAS_POINTS = 6
RING_STEP_PS = 3


def probe_subcircuit(netlist_text, name, extra_ports, new_name):
    """A copy of one subcircuit with inner nodes brought out as ports."""
    pattern = re.compile(rf"^\.subckt\s+{name}\s+(.*?)^\.ends[^\n]*$",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.search(netlist_text)
    if not found:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    body = found.group(1)
    first, _, rest = body.partition("\n")
    ports = first.split()
    for port in extra_ports:
        if port in ports:
            raise BenchError(f"{port} is already a port of {name}")
        if not re.search(rf"\s{port}\s", rest):
            raise BenchError(f"{name} has no node {port}")
    return f".subckt {new_name} {' '.join(ports + list(extra_ports))}\n{rest}.ends {new_name}\n"


def ring_load_lines():
    return [
        "Xclkbuf  vdd 0 osc ck_div ck_out clkbuf",
        "Xload1   0 vdd_bench ck_out ck_load INVx1_ASAP7_75t_R",
        "Xload2   0 vdd_bench ck_div ck_dload INVx1_ASAP7_75t_R",
    ]


def band_lines(band, driven):
    """The band code through kit inverters in a transient, or straight from DC sources."""
    lines = []
    for bit in range(5, -1, -1):
        level = (band >> bit) & 1
        if driven:
            lines.append(f"Vband{bit} lband_n{bit} 0 {{{1 - level}*vdd}}")
            lines.append(f"Xband{bit} 0 vdd_bench lband_n{bit} band{bit} INVxp67_ASAP7_75t_R")
        else:
            lines.append(f"Vband{bit} band{bit} 0 {{{level}*vdd}}")
    return lines


def kick_times(period):
    """Kick times and nodes: one kick every KICK_SPACING cycles, nodes in turn, phases spread."""
    kicks = []
    total = KICKS_PER_NODE * len(RING_NODES)
    for index in range(total):
        node = RING_NODES[index % len(RING_NODES)]
        phase = (index * 0.3713) % 1.0
        time = (WARM_CYCLES + KICK_SPACING * (index + 1) + phase) * period
        kicks.append((time, node))
    return kicks


def isf_deck(corner, probe, band, vctrl, period):
    kicks = kick_times(period)
    stop = kicks[-1][0] + (KICK_SPACING + 1) * period
    # The supplies ramp from zero, because the kit cells' operating point does
    # not converge at full supply at the fast corner
    lines = _title(corner, "ORPAL ring impulse sensitivity from charge kicks") + [
        probe,
        "Vdd      vdd 0 PWL(0 0 50p {vdd})",
        "Vbench   vdd_bench 0 PWL(0 0 50p {vdd})",
        *band_lines(band, True),
        "Ven      en_src 0 PWL(0 0 60p 0 80p {vdd})",
        "Xen      0 vdd_bench en_src en BUFx2_ASAP7_75t_R",
        f"Vctrl    vctrl_src 0 {vctrl:.5f}",
        "Rctrl    vctrl_src vctrl {3.5k*rfac}",
        "Cctrl    vctrl 0 {3.3p*cfac}",
        "Xvco     vdd 0 en vctrl band5 band4 band3 band2 band1 band0 osc n0 n1 vs vco_probe",
        *ring_load_lines(),
    ]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    for node in RING_NODES:
        points = ["0 0"]
        for time, target in kicks:
            if target != node:
                continue
            points.append(f"{(time - KICK_WIDTH / 2) * 1e12:.3f}p 0")
            points.append(f"{time * 1e12:.3f}p {peak:.6g}")
            points.append(f"{(time + KICK_WIDTH / 2) * 1e12:.3f}p 0")
        lines.append(f"Ik_{node} 0 {node} PWL({' '.join(points)})")
    lines += [
        f".tran {RING_STEP_PS}p {stop * 1e9:.4f}n 0 {RING_STEP_PS}p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ring.txt v(osc) v(n0) v(n1) v(vs) v(ck_div)",
        *_ended(),
    ]
    return "\n".join(lines), kicks


def kick_response(rises, kicks, period):
    """Phase shift of each kick (rad) from one least-squares fit of every rising edge.

    Edges within one cycle after a kick are left out while the swing recovers.
    """
    rises = np.asarray(rises)
    start = kicks[0][0] - 3 * period
    rises = rises[rises > start]
    columns = [np.ones_like(rises), np.arange(rises.size)]
    keep = np.ones(rises.size, dtype=bool)
    for time, _ in kicks:
        columns.append((rises > time).astype(float))
        keep &= ~((rises > time) & (rises < time + period))
    matrix = np.column_stack(columns)[keep]
    solution, residual, rank, _ = np.linalg.lstsq(matrix, rises[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise BenchError("too few clean edges between kicks")
    period_fit = solution[1]
    shifts = -2 * np.pi * solution[2:] / period_fit
    first_edge = solution[0]
    phases = np.array([((time - first_edge) / period_fit) % 1.0 for time, _ in kicks])
    return period_fit, first_edge, phases, shifts


def node_points(wave, first_edge, period, phases):
    """Ring and ground node voltages at given phases of one clean cycle before the kicks."""
    base = first_edge - 2 * period
    points = []
    for phase in phases:
        time = base + phase * period
        points.append({node: float(np.interp(time, wave["time"], wave[f"v({node})"]))
                       for node in RING_NODES + ("vs",)})
    return points


def stage_noise_deck(corner, probe, band, vctrl, points):
    """Ring held at each bias point of the cycle, current noise into every held node."""
    lines = _title(corner, "ORPAL ring device noise at the cycle's bias points") + [
        probe,
        "Vdd      vdd 0 {vdd}",
        *band_lines(band, False),
        "Ven      en 0 {vdd}",
        f"Vctrl    vctrl 0 {vctrl:.5f}",
        "Xvco     vdd 0 en vctrl band5 band4 band3 band2 band1 band0 osc n0 n1 vs vco_probe",
        "Xclkbuf  vdd 0 osc ck_div ck_out clkbuf",
    ]
    for node in RING_NODES + ("vs",):
        lines.append(f"Vf_{node} {node} 0 dc {points[0][node]:.5f} ac 1")
        lines.append(f"Hs_{node} s_{node} 0 Vf_{node} 1")
    lines += [".options rshunt=1e12 sparse", ".control", "set wr_singlescale", "set wr_vecnames"]
    # Each noise analysis makes two plots, the spectrum first
    analyses = 0
    for index, point in enumerate(points):
        for node in RING_NODES + ("vs",):
            lines.append(f"alter Vf_{node} dc = {point[node]:.5f}")
        lines.append("op")
        for node in RING_NODES + ("vs",):
            lines.append(f"noise v(s_{node}) Vf_{node} {RING_SWEEP}")
            lines.append(f"setplot noise{2 * analyses + 1}")
            analyses += 1
            lines.append(f"wrdata noise_{index}_{node}.txt onoise_spectrum")
    # Gain of the starving legs from vctrl to the held ground node
    lines += [
        "op",
        "let base = i(Vf_vs)",
        'set base = "$&base"',
        f"alter Vctrl dc = {vctrl + 0.001:.5f}",
        "op",
        "let legs = 1e3 * (i(Vf_vs) - $base)",
        'echo "legs_gm = $&legs"',
        *_ended(),
    ]
    return "\n".join(lines)


@dataclasses.dataclass
class RingNoise:
    period_s: float
    phases: dict
    shifts: dict
    point_phases: np.ndarray
    frequency: np.ndarray
    node_psd: dict
    legs_gm: float
    slew_v_per_s: float


def ring_noise(runner, band, vctrl, target_hz):
    corner = runner.corner
    probe = probe_subcircuit(pathlib.Path(corner.netlist).read_text(), "vco",
                             ("n0", "n1", "vs"), "vco_probe")
    period = 1.0 / target_hz
    text, kicks = isf_deck(corner, probe, band, vctrl, period)
    folder, _ = runner.run("ring_isf", text)
    wave = measure.load_wrdata(folder / "ring.txt",
                               ["v(osc)", "v(n0)", "v(n1)", "v(vs)", "v(ck_div)"])
    rises = measure.crossings(wave["time"], wave["v(osc)"], corner.vdd / 2, "rise")
    period_fit, first_edge, phases, shifts = kick_response(rises, kicks, period)
    slew = edge_slew(wave, corner.vdd)
    by_node_phase = {node: [] for node in RING_NODES}
    by_node_shift = {node: [] for node in RING_NODES}
    for (time, node), phase, shift in zip(kicks, phases, shifts):
        by_node_phase[node].append(phase)
        by_node_shift[node].append(shift / KICK_CHARGE)

    point_phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    points = node_points(wave, first_edge, period_fit, point_phases)
    folder, log = runner.run("ring_noise", stage_noise_deck(corner, probe, band, vctrl, points))
    node_psd = {}
    frequency = None
    for node in RING_NODES + ("vs",):
        rows = []
        for index in range(BIAS_POINTS):
            frequency, psd = read_spectrum(folder / f"noise_{index}_{node}.txt")
            rows.append(psd)
        node_psd[node] = np.array(rows)
    found = re.search(r"^legs_gm = ([0-9.eE+-]+)", log, re.MULTILINE)
    if not found:
        raise BenchError("the ring noise run printed no legs_gm")
    return RingNoise(period_fit, {node: np.array(value) for node, value in by_node_phase.items()},
                     {node: np.array(value) for node, value in by_node_shift.items()},
                     point_phases, frequency, node_psd, abs(float(found.group(1))), slew)


# ----------------------------------------------------------------------------
# Clock buffer edge noise
# ----------------------------------------------------------------------------

# The chain's own gain would multiply its first stage's noise at a DC point,
# so each stage is taken on its own: its input held where its output sits at
# mid-rail, and the output noise integrated there. The first stage drives mid,
# the second ck_div.
BUFFER_STAGES = (("osc", "mid"), ("mid", "ck_div"))


def buffer_deck(corner, probe, driven, output, level=None):
    """Clock buffer with one stage's input held; a DC sweep, or the output noise at level."""
    held = f"Vin      {driven} 0 dc {0.35 if level is None else level:.6f} ac 1"
    lines = _title(corner, f"ORPAL clock buffer noise of the stage driving {output}") + [
        probe,
        "Vdd      vdd 0 {vdd}",
        "Vbench   vdd_bench 0 {vdd}",
        held if driven == "osc" else "Vosc     osc 0 0",
        held if driven == "mid" else "",
        "Xclkbuf  vdd 0 osc ck_div ck_out mid clkbuf_probe",
        "Xload1   0 vdd_bench ck_out ck_load INVx1_ASAP7_75t_R",
        "Xload2   0 vdd_bench ck_div ck_dload INVx1_ASAP7_75t_R",
        ".options sparse",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if level is None:
        lines += [f"dc Vin 0 {corner.vdd:.4f} 0.5m", f"wrdata sweep.txt v({output})"]
    else:
        lines += ["op", f"noise v({output}) Vin dec 10 1e3 1e12", "setplot noise1",
                  "wrdata buffer.txt onoise_spectrum"]
    return "\n".join(lines + _ended())


def buffer_noise(runner):
    """Output noise (V^2) of each clock buffer stage at its switching point, summed."""
    corner = runner.corner
    probe = probe_subcircuit(pathlib.Path(corner.netlist).read_text(), "clkbuf", ("mid",),
                             "clkbuf_probe")
    total = 0.0
    for driven, output in BUFFER_STAGES:
        name = f"buffer_{output}"
        folder, _ = runner.run(f"{name}_sweep", buffer_deck(corner, probe, driven, output))
        volts, sweep = read_columns(folder / "sweep.txt", [f"v({output})"])
        level = corner.vdd / 2
        points = np.concatenate([measure.crossings(volts, sweep[f"v({output})"], level, edge)
                                 for edge in ("rise", "fall")])
        if points.size != 1:
            raise BenchError(f"{output} crosses mid-rail {points.size} times in its sweep")
        folder, _ = runner.run(name, buffer_deck(corner, probe, driven, output, float(points[0])))
        frequency, psd = read_spectrum(folder / "buffer.txt")
        total += float(np.trapezoid(psd, frequency))
    return total


def edge_slew(wave, vdd, column="v(ck_div)"):
    """Mean slope (V/s) of the rising edges of a clock at mid-rail."""
    time, value = wave["time"], wave[column]
    slopes = []
    for edge in measure.crossings(time, value, vdd / 2, "rise")[-8:]:
        index = np.searchsorted(time, edge)
        slopes.append((value[index] - value[index - 1]) / (time[index] - time[index - 1]))
    if not slopes:
        raise BenchError(f"no rising edges on {column}")
    return float(np.mean(slopes))


# ----------------------------------------------------------------------------
# Loop filter values
# ----------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def filter_values(netlist_text, rfac, cfac):
    """R1, C1 and C2 of the loop filter subcircuit, scaled for the corner."""
    pattern = re.compile(r"^\.subckt\s+loop_filter\b(.*?)^\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.search(netlist_text)
    if not found:
        raise BenchError("the netlist holds no loop_filter subcircuit")
    values = {}
    for name, factor_name, factor in (("R1", "rfac", rfac), ("C1", "cfac", cfac), ("C2", "cfac", cfac)):
        line = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)(meg|[fpnumkg]?)\*{factor_name}\}}",
                         found.group(1), re.IGNORECASE | re.MULTILINE)
        if not line:
            raise BenchError(f"loop_filter has no {name} of the form {{value*{factor_name}}}")
        values[name] = float(line.group(1)) * SUFFIX.get(line.group(2).lower(), 1.0) * factor
    return values["R1"], values["C1"], values["C2"]


# ----------------------------------------------------------------------------
# Plant file for the logic bench
# ----------------------------------------------------------------------------

def _plain(value):
    """A JSON value of numbers, lists and flags from model types."""
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        if not math.isfinite(value):
            raise BenchError(f"plant value {value} is not finite")
        return float(value)
    if isinstance(value, (tuple, list, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    raise BenchError(f"plant value {value!r} is not a number, flag or list")


def plant_record(corner, parameters, mid, curves, drift=None, tracking=None):
    """The loop at one corner as the logic bench reads it.

    parameters is a LoopParameters, mid and curves are what BandTable takes,
    and drift and tracking are added once their runs exist.
    """
    record = {
        "corner": str(corner),
        "parameters": _plain(dataclasses.asdict(parameters)),
        "band_table": {
            "mid_hz": _plain(dict(sorted(mid.items()))),
            "curves": _plain({band: [list(volts), list(hertz)]
                              for band, (volts, hertz) in sorted(curves.items())}),
        },
    }
    if drift is not None:
        record["drift"] = _plain(drift)
    if tracking is not None:
        record["tracking"] = _plain(tracking)
    return record


def write_plant(path, record):
    path = pathlib.Path(path)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path
