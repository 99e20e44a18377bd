# ----------------------------------------------------------------------------
# cycles_bench.py    ten reference cycles of the whole core, twice
# ----------------------------------------------------------------------------

import dataclasses
import os
import re

import numpy as np

from orpal import measure, preroll
from orpal.loop_bench import (
    CLOSE_EDGE,
    CLOSE_LEAD,
    TREF,
    BenchError,
    Cost,
    LoopSetup,
    close_time_ns,
    core_deck,
    load_wave,
    mcode_at,
    prepare_start,
    run_ngspice,
    shifted_rises,
    write_spiceinit,
)

CYCLES = 10
START_LAG = 50e-12
CELLS = 16
FIRST_COMPARISONS = 3
CHARGE_LEAD_NS = 1.5
STOP_AFTER_NS = 0.1

PFD_OUTPUTS = [f"v(xcore.xloop.xpfd_dac.{name})" for name in ("up_a", "dn_a", "up_b", "dn_b")]
LOGIC_COLUMNS = ["v(lclose)", "v(lpreset)", "v(lpfd_rst_n)", "v(lcp_en)",
                 *[f"v(lstate{bit})" for bit in range(3, -1, -1)]]
COLUMNS = [
    "v(xcore.ck_div)", "v(ref)", "v(pa)", "v(pb)", "v(vctrl)", "v(xcore.xloop.xfilter.c1)",
    "v(mcode3)", "v(mcode2)", "v(mcode1)", "v(mcode0)", "v(lcarry)", "i(vdd)",
    *PFD_OUTPUTS, *LOGIC_COLUMNS,
]

# The logic's outputs follow their reference edge by the bridges' 1 ps,
# d_cosim's 10 ps and half of the 20 ps ramp
LOGIC_DELAY_LIMIT = 50e-12


# ----------------------------------------------------------------------------
# Filter capacitors
# ----------------------------------------------------------------------------

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def filter_capacitors(netlist_text, cfac):
    """C1 and C2 of the loop filter, read from its subcircuit and scaled by cfac."""
    match = re.search(r"^\.subckt\s+loop_filter\b(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("the netlist has no loop_filter subcircuit")
    values = {}
    for line in match.group(1).splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0].upper() in ("C1", "C2"):
            value = re.fullmatch(r"\{\s*([0-9.]+)([fpnu])\s*\*\s*cfac\s*\}", words[3])
            if not value:
                raise BenchError(f"cannot read the filter capacitor {words[0]} = {words[3]}")
            values[words[0].upper()] = float(value.group(1)) * UNITS[value.group(2)] * cfac
    if set(values) != {"C1", "C2"}:
        raise BenchError("the loop filter lacks C1 or C2")
    return values["C1"], values["C2"]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def divider_counts(ck_edges, pa_edges):
    """VCO edges between each pair of consecutive pa edges."""
    ck_edges = np.asarray(ck_edges, dtype=float)
    pa_edges = np.asarray(pa_edges, dtype=float)
    if pa_edges.size < 2:
        raise BenchError("fewer than two pa edges to count between")
    if ck_edges.size == 0:
        raise BenchError("no VCO edges to count")
    if np.any(np.diff(pa_edges) <= 0):
        raise BenchError("pa edges are not in rising order")
    if ck_edges.size < 2 or ck_edges[0] > pa_edges[0]:
        raise BenchError("the VCO edges do not start before the first pa edge")
    if pa_edges[-1] - ck_edges[-1] > 1.5 * np.median(np.diff(ck_edges)):
        raise BenchError("the VCO edges end before the last pa edge")
    counts = []
    for first, second in zip(pa_edges[:-1], pa_edges[1:]):
        counts.append(int(np.count_nonzero((ck_edges > first) & (ck_edges < second))))
    return np.array(counts)


def count_errors(counts, expected):
    """Cycles whose count differs from the divide value that the logic set."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.size == 0 or counts.shape != expected.shape:
        raise BenchError(f"{counts.size} counts against {expected.size} divide values")
    return int(np.count_nonzero(counts != expected))


def levels_at(wave, column, times, vdd):
    """Logic levels of one column at given times."""
    if column not in wave:
        raise BenchError(f"the run has no {column}")
    return (np.interp(times, wave["time"], wave[column]) > vdd / 2).astype(int)


def filter_charge(wave, c1, c2, start, stop):
    """Charge added to the filter between start and stop, C1 dv(c1) + C2 dv(vctrl)."""
    for column in ("v(xcore.xloop.xfilter.c1)", "v(vctrl)"):
        if column not in wave:
            raise BenchError(f"the run has no {column}")
    time = wave["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"charge window {start:.4g} to {stop:.4g} s is outside the run")
    c1_node = np.interp([start, stop], time, wave["v(xcore.xloop.xfilter.c1)"])
    vctrl = np.interp([start, stop], time, wave["v(vctrl)"])
    charge = c1 * (c1_node[1] - c1_node[0]) + c2 * (vctrl[1] - vctrl[0])
    if not np.isfinite(charge):
        raise BenchError("the filter charge is not finite")
    return float(charge)


def correction_ratio(charge_late, charge_early, lags_late, lags_early, cell_current):
    """Charge difference of the two runs over the cells' current times the lag difference.

    lags are the charge-weighted feedback minus the reference, cycle by
    cycle, so a loop that pumps up for a late feedback gives +1.
    """
    lags_late = np.asarray(lags_late, dtype=float)
    lags_early = np.asarray(lags_early, dtype=float)
    if lags_late.size == 0 or lags_late.shape != lags_early.shape:
        raise BenchError(f"{lags_late.size} lags of one run against {lags_early.size} of the other")
    if not cell_current > 0:
        raise BenchError(f"cell current {cell_current} A is not positive")
    expected = CELLS * cell_current * float(np.sum(lags_late - lags_early))
    if not np.isfinite(expected) or abs(expected) < 1e-18:
        raise BenchError("the two runs' phase errors do not differ")
    ratio = (charge_late - charge_early) / expected
    if not np.isfinite(ratio):
        raise BenchError("the correction ratio is not finite")
    return float(ratio)


def pulse_widths(time, value, vdd, start, stop):
    """Widths of the high pulses that rise between start and stop."""
    rises = measure.crossings(time, value, vdd / 2, "rise")
    falls = measure.crossings(time, value, vdd / 2, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            raise BenchError(f"a pulse from {rise * 1e9:.3f} ns never ends")
        widths.append(later[0] - rise)
    return np.array(widths)


def widest_first_pulse(wave, vdd, start, stop, limit):
    """Widest PFD pulse of the first comparisons; one over limit fails the run."""
    widest = 0.0
    for column in PFD_OUTPUTS:
        if column not in wave:
            raise BenchError(f"the run has no {column}")
    for pair in (PFD_OUTPUTS[:2], PFD_OUTPUTS[2:]):
        widths = np.concatenate([pulse_widths(wave["time"], wave[column], vdd, start, stop)
                                 for column in pair])
        if widths.size == 0:
            raise BenchError(f"no pulse on {pair[0]} or {pair[1]} in the first comparisons")
        widest = max(widest, float(np.max(widths)))
    if widest > limit:
        raise BenchError(f"a first pulse is {widest * 1e12:.0f} ps wide, over the "
                         f"{limit * 1e12:.0f} ps of two VCO periods and the starting error; "
                         "the run did not start in lock")
    return widest


def reference_edges(wave, vdd, nominal):
    """The reference's measured rising edges next to the source's nominal ones."""
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    edges = []
    for edge in nominal:
        near = ref[np.abs(ref - edge) < 0.2e-9]
        if near.size != 1:
            raise BenchError(f"{near.size} reference edges near {edge * 1e9:.3f} ns")
        edges.append(near[0])
    return np.array(edges)


def phase_edges(wave, vdd, rises_s):
    """The pa and pb edge paired with each given reference edge."""
    time = wave["time"]
    pa = measure.crossings(time, wave["v(pa)"], vdd / 2, "rise")
    pb = measure.crossings(time, wave["v(pb)"], vdd / 2, "rise")
    pairs = []
    for ref in rises_s:
        near_a = pa[np.abs(pa - ref) < TREF / 2]
        near_b = pb[np.abs(pb - ref) < TREF / 2]
        if near_a.size != 1 or near_b.size > 1:
            raise BenchError(f"{near_a.size} pa and {near_b.size} pb edges near the "
                             f"reference edge at {ref * 1e9:.3f} ns")
        pairs.append((near_a[0], near_b[0] if near_b.size else np.nan))
    return np.array(pairs)


def comparison_lags(wave, vdd, rises_s):
    """Charge-weighted feedback minus reference at each given reference edge."""
    pairs = phase_edges(wave, vdd, rises_s)
    if np.any(np.isnan(pairs)):
        raise BenchError("a compared reference edge has no pb edge")
    early, late = np.min(pairs, axis=1), np.max(pairs, axis=1)
    m = mcode_at(wave, early, vdd)
    if np.any((m < 4) | (m > 12)):
        raise BenchError(f"cell code outside 4 to 12: {sorted(set(m.tolist()))}")
    return ((16 - m) * early + m * late) / 16.0 - np.asarray(rises_s)


def single_edge(wave, column, vdd, edge):
    """The one crossing of a logic output in the run."""
    if column not in wave:
        raise BenchError(f"the run has no {column}")
    found = measure.crossings(wave["time"], wave[column], vdd / 2, edge)
    if found.size != 1:
        raise BenchError(f"{column} has {found.size} {edge} edges, one expected")
    return float(found[0])


def state_at(wave, vdd, time):
    return int(sum(levels_at(wave, f"v(lstate{bit})", [time], vdd)[0] << bit for bit in range(4)))


def check_release(wave, vdd, rises_ns):
    """The logic's close request, preset and release on the edges of the sequence.

    The close request rises and preset falls on the falling edge before rise
    CLOSE_EDGE, pfd_rst_n and cp_en rise on the falling edge after it, and
    the sequencer is in LOCK from the falling edge after that. Returns the
    delay of pfd_rst_n from its reference edge.
    """
    ref_falls = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "fall")
    nominal = np.asarray(rises_ns[CLOSE_EDGE - 1:CLOSE_EDGE + 2]) * 1e-9 + TREF / 2
    falls = [ref_falls[np.abs(ref_falls - time) < 0.2e-9] for time in nominal]
    if any(found.size != 1 for found in falls):
        raise BenchError("the reference falling edges of the release are not in the run")
    close_fall, release_fall, lock_fall = (float(found[0]) for found in falls)
    for column, edge, expected in (("v(lclose)", "rise", close_fall),
                                   ("v(lpreset)", "fall", close_fall),
                                   ("v(lpfd_rst_n)", "rise", release_fall),
                                   ("v(lcp_en)", "rise", release_fall)):
        delay = single_edge(wave, column, vdd, edge) - expected
        if not 0 < delay < LOGIC_DELAY_LIMIT:
            raise BenchError(f"{column} {edge}s {delay * 1e12:.0f} ps from its reference edge")
    for time, expected, name in ((close_fall - LOGIC_DELAY_LIMIT, preroll.STATE_CLOSE, "CLOSE"),
                                 (lock_fall - TREF / 4, preroll.STATE_CLOSE, "CLOSE"),
                                 (lock_fall + TREF / 4, preroll.STATE_LOCK, "LOCK")):
        state = state_at(wave, vdd, time)
        if state != expected:
            raise BenchError(f"the logic is in state {state}, not {name}, at {time * 1e9:.2f} ns")
    return single_edge(wave, "v(lpfd_rst_n)", vdd, "rise") - release_fall


@dataclasses.dataclass
class CycleRun:
    lags: np.ndarray
    counts: np.ndarray
    expected: np.ndarray
    charge: float
    power: float
    widest_pulse: float
    release_delay: float


def measure_run(wave, vdd, nint, rises_ns, c1, c2):
    """Figures of one ten-cycle run whose first comparison is rises_ns[CLOSE_EDGE + 1]."""
    nominal = np.asarray(rises_ns[CLOSE_EDGE + 1:CLOSE_EDGE + 2 + CYCLES]) * 1e-9
    if nominal.size != CYCLES + 1:
        raise BenchError(f"{nominal.size} reference edges for {CYCLES} cycles")
    compared = reference_edges(wave, vdd, nominal)
    lags = comparison_lags(wave, vdd, compared[:-1])
    pa_edges = phase_edges(wave, vdd, compared)[:, 0]

    ck = measure.crossings(wave["time"], wave["v(xcore.ck_div)"], vdd / 2, "rise")
    counts = divider_counts(ck, pa_edges)
    expected = nint + levels_at(wave, "v(lcarry)", pa_edges[:-1], vdd)

    start = compared[0] - CHARGE_LEAD_NS * 1e-9
    stop = compared[-1] - CHARGE_LEAD_NS * 1e-9
    charge = filter_charge(wave, c1, c2, start, stop)
    power = measure.average_power_w(wave["time"], wave["i(vdd)"], vdd, start, stop)

    period = TREF / (nint + 0.5)
    widest = widest_first_pulse(wave, vdd, start, compared[FIRST_COMPARISONS] - CHARGE_LEAD_NS * 1e-9,
                                2 * period + START_LAG)
    release_delay = check_release(wave, vdd, rises_ns)
    return CycleRun(lags, counts, expected, charge, power, widest, release_delay)


# ----------------------------------------------------------------------------
# The bench
# ----------------------------------------------------------------------------

def cfac_from_env():
    text = os.environ.get("SIGNOFF_CFAC")
    if not text:
        raise BenchError("missing environment: SIGNOFF_CFAC")
    return float(text)


def run_cycles(corner, cfac, folder, log=print):
    """Start the core in lock 50 ps late and 50 ps early and run ten cycles each."""
    setup = LoopSetup()
    write_spiceinit(folder)
    c1, c2 = filter_capacitors(corner.netlist.read_text(), cfac)
    cost = Cost()
    start = prepare_start(corner, setup, folder, log, cost, whole_logic=True)

    runs = {}
    run_cost = Cost()
    close = close_time_ns()
    for name, lag in (("late", START_LAG), ("early", -START_LAG)):
        rises = shifted_rises(start, lag, CYCLES)
        stop = float(rises[CLOSE_EDGE + 1 + CYCLES]) + STOP_AFTER_NS
        deck = folder / f"cycles_{name}.sp"
        output = f"cycles_{name}.txt"
        deck.write_text(core_deck(corner, setup, start.band, start.vctrl, rises, close - CLOSE_LEAD,
                                  stop, start.initial, COLUMNS, output, whole_logic=folder))
        text = run_ngspice(deck, folder)
        cost.add(text)
        seconds, points = run_cost.add(text)
        wave = load_wave(folder / output, COLUMNS)
        runs[name] = measure_run(wave, corner.vdd, setup.nint, rises, c1, c2)
        log(f"{name} run: first lag {runs[name].lags[0] * 1e12:.1f} ps, counts "
            f"{runs[name].counts.tolist()}, charge {runs[name].charge * 1e15:.2f} fC, "
            f"{seconds:.0f} s for {points} steps")

    late, early = runs["late"], runs["early"]
    errors = count_errors(np.concatenate([late.counts, early.counts]),
                          np.concatenate([late.expected, early.expected]))
    ratio = correction_ratio(late.charge, early.charge, late.lags, early.lags, start.cell_current)
    return {
        "count_errors": errors,
        "correction_ratio": ratio,
        "power_mw": (late.power + early.power) / 2 * 1e3,
        "ms_per_step": run_cost.transient / run_cost.steps * 1e3,
        "cpu_minutes": cost.seconds / 60.0,
        "first_lag_late_ps": late.lags[0] * 1e12,
        "first_lag_early_ps": early.lags[0] * 1e12,
        "widest_first_pulse_ps": max(late.widest_pulse, early.widest_pulse) * 1e12,
        "release_delay_ps": max(late.release_delay, early.release_delay) * 1e12,
        "cell_current_ua": start.cell_current * 1e6,
        "band": start.band,
        "vctrl_v": start.vctrl,
    }
