# ----------------------------------------------------------------------------
# loop_measure.py    phase, charge and swap figures of the behavioural loop
# ----------------------------------------------------------------------------

import numpy as np

from orpal.measure import MeasureError


def _rising(edges, name, minimum=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise MeasureError(f"{name}: {edges.size} edges, at least {minimum} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edges are not finite and rising")
    return edges


def output_time_error(ref_edges, vco_edges, ratio, period):
    """Time error of the oscillator at each reference edge, positive when it leads.

    The oscillator's cycle count at a reference edge is interpolated between
    its own rising edges. Reference edges outside the span of vco_edges are
    refused rather than extrapolated.
    """
    ref_edges = _rising(ref_edges, "reference")
    vco_edges = _rising(vco_edges, "oscillator")
    if ratio <= 0 or period <= 0:
        raise MeasureError("ratio and period must be positive")
    if ref_edges[0] < vco_edges[0] or ref_edges[-1] >= vco_edges[-1]:
        raise MeasureError("reference edges outside the oscillator's edges")

    index = np.searchsorted(vco_edges, ref_edges, side="right") - 1
    count = index + (ref_edges - vco_edges[index]) / (vco_edges[index + 1] - vco_edges[index])
    cycles = np.arange(ref_edges.size)
    return (count - count[0] - ratio * cycles) * period


def detector_error(sample_times, time, vctrl, vmid, c1, c2, icp):
    """Net charge of the cells in each cycle over Icp, positive for net up.

    The filter's charge C1*v(mid) + C2*v(vctrl) is read at sample_times, which
    must fall between the pump pulses. With m cells on the late path this is
    m*Tvco/8 minus the advance of the early phase.
    """
    sample_times = _rising(sample_times, "samples")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or vctrl.shape != time.shape or vmid.shape != time.shape:
        raise MeasureError("time, vctrl and vmid must be equal 1-D arrays")
    if sample_times[0] < time[0] or sample_times[-1] > time[-1]:
        raise MeasureError("sample times outside the waveform")
    if icp <= 0 or c1 <= 0 or c2 <= 0:
        raise MeasureError("icp, c1 and c2 must be positive")

    charge = c1 * np.interp(sample_times, time, vmid) + c2 * np.interp(sample_times, time, vctrl)
    return np.diff(charge) / icp


def rms_about_mean(values, count):
    """rms of the last count values about their own mean."""
    values = np.asarray(values, dtype=float)
    if count < 2 or values.size < count:
        raise MeasureError(f"{values.size} values, {count} needed")
    tail = values[-count:]
    return float(np.sqrt(np.mean((tail - tail.mean()) ** 2)))


def swap_clearance(swap_changes, phase_edges):
    """Shortest time from a swap change to any edge of the mux and retimer phases.

    phase_edges maps each phase name to a pair (rises, falls). A change made
    while a phase is high counts as unsafe, whatever its clearance. Returns
    (changes, unsafe, clearance) with clearance in seconds.
    """
    swap_changes = np.asarray(swap_changes, dtype=float)
    if swap_changes.size == 0:
        raise MeasureError("swap never changed")
    if not phase_edges:
        raise MeasureError("no phases to check")

    unsafe = np.zeros(swap_changes.size, dtype=bool)
    clearance = np.inf
    for name, (rises, falls) in phase_edges.items():
        rises = np.asarray(rises, dtype=float)
        falls = np.asarray(falls, dtype=float)
        if rises.size == 0 or falls.size == 0:
            raise MeasureError(f"{name}: no edges")
        edges = np.sort(np.concatenate([rises, falls]))
        position = np.searchsorted(edges, swap_changes)
        before = np.abs(swap_changes - edges[np.clip(position - 1, 0, edges.size - 1)])
        after = np.abs(edges[np.clip(position, 0, edges.size - 1)] - swap_changes)
        clearance = min(clearance, float(np.min(np.minimum(before, after))))

        last_rise = np.searchsorted(rises, swap_changes) - 1
        last_fall = np.searchsorted(falls, swap_changes) - 1
        rise_time = np.where(last_rise >= 0, rises[np.clip(last_rise, 0, None)], -np.inf)
        fall_time = np.where(last_fall >= 0, falls[np.clip(last_fall, 0, None)], -np.inf)
        unsafe |= rise_time > fall_time
    return int(swap_changes.size), int(np.count_nonzero(unsafe)), clearance
