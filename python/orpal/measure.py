# ----------------------------------------------------------------------------
# measure.py    waveform measurements for the ORPAL benches
# ----------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def load_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with "time" and one array per requested column. Every row
    must be complete and numeric and time must rise, or MeasureError is raised.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
    wanted = ["time"] + [name.lower() for name in columns]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")

    width = len(header)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise monotonically")

    result = {}
    for name in wanted:
        result[name] = data[:, header.index(name)]
    return result


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")

    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges_between(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


# ----------------------------------------------------------------------------
# Frequency and phase
# ----------------------------------------------------------------------------

def mean_period(edges, minimum=3):
    """Least-squares period of a train of edges, so jitter at the ends cancels."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < minimum:
        raise MeasureError(f"{edges.size} edges, at least {minimum} needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in rising order")
    index = np.arange(edges.size)
    slope, _ = np.polyfit(index, edges, 1)
    return slope


def frequency_error_ppm(edges, target_hz, start, stop, minimum=3):
    """Frequency of the edges between start and stop against target_hz, in ppm."""
    if target_hz <= 0:
        raise MeasureError("target frequency must be positive")
    window = edges_between(edges, start, stop)
    period = mean_period(window, minimum)
    return (1.0 / period / target_hz - 1.0) * 1e6


def phase_error_series(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge minus the reference edge.

    Positive values mean the feedback edge trails the reference.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to compare")
    position = np.searchsorted(fb_edges, ref_edges)
    before = np.clip(position - 1, 0, fb_edges.size - 1)
    after = np.clip(position, 0, fb_edges.size - 1)
    error_before = fb_edges[before] - ref_edges
    error_after = fb_edges[after] - ref_edges
    return np.where(np.abs(error_before) <= np.abs(error_after), error_before, error_after)


def window_misses(ref_edges, pa_edges, pb_edges, start, stop):
    """Reference edges between start and stop that fall outside their phase pair.

    Each pa edge is paired with its nearest pb edge, and a reference edge is
    inside when some pair's earlier edge is at or before it and the later
    edge at or after it. A reference edge outside every pair is a miss, as in
    a false lock that holds the right frequency.
    """
    pa_edges = np.asarray(pa_edges, dtype=float)
    pb_edges = np.asarray(pb_edges, dtype=float)
    ref = edges_between(ref_edges, start, stop)
    if ref.size == 0:
        raise MeasureError("no reference edges in the window")
    if pa_edges.size == 0 or pb_edges.size == 0:
        raise MeasureError("no phase edges to pair")
    partner = pa_edges + phase_error_series(pa_edges, pb_edges)
    early = np.minimum(pa_edges, partner)
    late = np.maximum(pa_edges, partner)
    misses = 0
    for edge in ref:
        if not np.any((early <= edge) & (edge <= late)):
            misses += 1
    return misses


def step_error_pct(measured, predicted, step):
    """Rms difference of two phase-error trajectories as a share of their step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.ndim != 1 or measured.size < 2:
        raise MeasureError("the trajectories must be equal 1-D arrays of two cycles or more")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise MeasureError("a trajectory holds non-finite values")
    if not math.isfinite(step) or step == 0:
        raise MeasureError("the step must be finite and not zero")
    return 100.0 * float(np.sqrt(np.mean((measured - predicted) ** 2))) / abs(step)


def settle_time(time, error, tolerance):
    """First time after which |error| stays within tolerance to the end.

    Raises MeasureError if the last sample is still outside.
    """
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(error, dtype=float))
    if time.shape != error.shape or time.size == 0:
        raise MeasureError("time and error must be equal non-empty arrays")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("error is still outside the tolerance at the end")
    return float(time[last + 1])


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

def duty_cycle_pct(time, value, level, start=None, stop=None):
    """Mean high share of whole cycles between start and stop, rise to rise."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if start is not None or stop is not None:
        start = -math.inf if start is None else start
        stop = math.inf if stop is None else stop
        rises = edges_between(rises, start, stop)
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in one cycle at {first:.4g} s")
        high += inside[0] - first
    return 100.0 * high / (rises[-1] - rises[0])


def average_power_w(time, current, supply_v, start, stop):
    """Mean power drawn from a supply, from its source current (ngspice sign: negative when sourcing)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two samples in the power window")
    charge = np.trapezoid(current[keep], time[keep])
    return -supply_v * charge / (time[keep][-1] - time[keep][0])
