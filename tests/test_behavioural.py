# ----------------------------------------------------------------------------
# test_behavioural.py    known answers for the behavioural loop figures
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sim" / "behavioural"))

import loop_measure                            # noqa: E402
import run_loop                                # noqa: E402
from orpal.measure import MeasureError         # noqa: E402

FREF = 250e6
RATIO = 15.6
PERIOD = 1 / (RATIO * FREF)


def reference_edges(count, start=10e-9):
    return start + np.arange(count) / FREF


def vco_edges(stop, shift=None):
    """Edges of an oscillator at RATIO*FREF, shift(t) seconds early."""
    edges = np.arange(0.0, stop, PERIOD) + 0.3 * PERIOD
    if shift is not None:
        edges = edges - shift(edges)
    return edges


# Output time error

def test_output_error_is_zero_at_the_exact_ratio():
    error = loop_measure.output_time_error(reference_edges(50), vco_edges(300e-9), RATIO, PERIOD)
    assert np.max(np.abs(error)) < 1e-16


def test_output_error_is_positive_for_an_early_oscillator():
    step = lambda time: np.where(time > 100e-9, 5e-12, 0.0)    # noqa: E731
    error = loop_measure.output_time_error(reference_edges(50), vco_edges(300e-9, step),
                                           RATIO, PERIOD)
    refs = reference_edges(50)
    assert np.allclose(error[refs < 99e-9], 0.0, atol=1e-16)
    assert np.allclose(error[refs > 101e-9], 5e-12, atol=1e-16)


def test_output_error_follows_a_frequency_offset():
    offset = 2e-6
    edges = vco_edges(300e-9) * (1 - offset)
    error = loop_measure.output_time_error(reference_edges(50), edges, RATIO, PERIOD)
    span = (49 / FREF)
    assert error[-1] == pytest.approx(offset * span, rel=1e-3)


def test_output_error_refuses_edges_outside_the_oscillator():
    with pytest.raises(MeasureError):
        loop_measure.output_time_error(reference_edges(50), vco_edges(100e-9), RATIO, PERIOD)


def test_output_error_refuses_garbled_edges():
    edges = vco_edges(300e-9)
    edges[40], edges[41] = edges[41], edges[40]
    with pytest.raises(MeasureError):
        loop_measure.output_time_error(reference_edges(50), edges, RATIO, PERIOD)
    with pytest.raises(MeasureError):
        loop_measure.output_time_error([], edges, RATIO, PERIOD)


# Detector error from the filter charge

def charge_waveform(steps_c1, steps_c2, c1, c2):
    """vctrl and vmid stepping by the given charges at 1 ns + k*4 ns."""
    time = np.arange(0.0, 40e-9, 10e-12)
    vmid = np.full(time.size, 0.35)
    vctrl = np.full(time.size, 0.35)
    for cycle, charge in steps_c1.items():
        vmid[time >= 1e-9 + 4e-9 * cycle] += charge / c1
    for cycle, charge in steps_c2.items():
        vctrl[time >= 1e-9 + 4e-9 * cycle] += charge / c2
    return time, vctrl, vmid


def test_detector_error_reads_net_charge_with_its_sign():
    c1, c2, icp = 43e-12, 3.3e-12, 100e-6
    time, vctrl, vmid = charge_waveform({2: icp * 12e-12}, {5: -icp * 7e-12}, c1, c2)
    samples = 3e-9 + 4e-9 * np.arange(9)
    error = loop_measure.detector_error(samples, time, vctrl, vmid, c1, c2, icp)
    expected = np.zeros(8)
    expected[1] = 12e-12
    expected[4] = -7e-12
    assert np.allclose(error, expected, atol=1e-18)


def test_detector_error_weighs_each_capacitor():
    c1, c2, icp = 43e-12, 3.3e-12, 100e-6
    time, vctrl, vmid = charge_waveform({3: icp * 10e-12}, {3: icp * 10e-12}, c1, c2)
    samples = 3e-9 + 4e-9 * np.arange(9)
    error = loop_measure.detector_error(samples, time, vctrl, vmid, c1, c2, icp)
    assert error[2] == pytest.approx(20e-12, rel=1e-9)


def test_detector_error_refuses_samples_outside_the_run():
    time, vctrl, vmid = charge_waveform({}, {}, 43e-12, 3.3e-12)
    with pytest.raises(MeasureError):
        loop_measure.detector_error([3e-9, 50e-9], time, vctrl, vmid, 43e-12, 3.3e-12, 100e-6)
    with pytest.raises(MeasureError):
        loop_measure.detector_error([3e-9, 7e-9], time, vctrl[:-1], vmid, 43e-12, 3.3e-12,
                                    100e-6)


# rms

def test_rms_takes_the_tail_about_its_mean():
    values = np.concatenate([np.full(10, 100.0), 3.0 + np.tile([1.0, -1.0], 5)])
    assert loop_measure.rms_about_mean(values, 10) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        loop_measure.rms_about_mean(values, 40)


# Swap clearance

def phases():
    return {
        "div": (np.array([1.0e-9, 5.0e-9]), np.array([1.5e-9, 5.5e-9])),
        "pb":  (np.array([1.6e-9, 5.6e-9]), np.array([2.1e-9, 6.1e-9])),
    }


def test_swap_clearance_of_safe_changes():
    count, unsafe, clearance = loop_measure.swap_clearance([3.0e-9, 7.0e-9], phases())
    assert (count, unsafe) == (2, 0)
    assert clearance == pytest.approx(0.9e-9)


def test_swap_change_while_a_phase_is_high_is_unsafe():
    count, unsafe, _ = loop_measure.swap_clearance([3.0e-9, 5.8e-9], phases())
    assert (count, unsafe) == (2, 1)
    count, unsafe, _ = loop_measure.swap_clearance([1.2e-9, 7.0e-9], phases())
    assert (count, unsafe) == (2, 1)


def test_swap_clearance_refuses_missing_input():
    with pytest.raises(MeasureError):
        loop_measure.swap_clearance([], phases())
    with pytest.raises(MeasureError):
        loop_measure.swap_clearance([3e-9], {"div": (np.array([]), np.array([1e-9]))})


# Start-up values

@pytest.mark.parametrize("nint", [9, 15])
def test_start_puts_the_early_phase_50_ps_ahead_of_lock(nint):
    frac_word, ratio = run_loop.word(nint, 0.6)
    assert frac_word == 629147
    start = run_loop.start_values(nint, frac_word, ratio)
    fvco = ratio * run_loop.FREF
    period = 1 / fvco

    # First oscillator edge after the divider's release loads it, and the
    # retimed early phase rises nint + 1 edges later
    load = math.ceil((start["t_divider"] - run_loop.EDGE_DELAY) * fvco - 0.5)
    early = (load + nint + 1 + 0.5) / fvco + run_loop.EDGE_DELAY + run_loop.PATH_DELAY
    lead = start["first_edge"] - early
    assert lead == pytest.approx(period * (0.5 + frac_word / 2**20) + 50e-12, abs=1e-15)
    assert start["t_logic"] < start["t_divider"] < start["t_pfd"] < start["first_edge"]
