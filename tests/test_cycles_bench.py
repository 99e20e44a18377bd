# ----------------------------------------------------------------------------
# test_cycles_bench.py    known-answer tests of the ten-cycle figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from orpal.cycles_bench import (
    CELLS,
    PFD_OUTPUTS,
    check_release,
    comparison_lags,
    correction_ratio,
    count_errors,
    divider_counts,
    filter_capacitors,
    filter_charge,
    levels_at,
    widest_first_pulse,
)
from orpal.loop_bench import TREF, BenchError

VDD = 0.7
TVCO = TREF / 15.6


def vco_edges(start, count, period=TVCO):
    return start + np.arange(count) * period


def pa_after(edges, divide_values, first=3, tcq=25e-12):
    """pa one clock-to-Q after the edge that ends each divide value's count."""
    index = first
    pa = [edges[index] + tcq]
    for value in divide_values:
        index += value
        pa.append(edges[index] + tcq)
    return np.array(pa)


# Counts between pa edges

def test_counts_follow_divide_values():
    values = [15, 16, 15, 15, 16, 15, 16, 15, 15, 16]
    edges = vco_edges(0.0, 200)
    pa = pa_after(edges, values)
    counts = divider_counts(edges, pa)
    assert counts.tolist() == values
    assert count_errors(counts, values) == 0


def test_dropped_vco_edge_is_a_count_error():
    values = [15, 16, 15, 15, 16, 15, 16, 15, 15, 16]
    edges = vco_edges(0.0, 200)
    pa = pa_after(edges, values)
    inside = np.nonzero((edges > pa[4]) & (edges < pa[5]))[0]
    dropped = np.delete(edges, inside[7])
    counts = divider_counts(dropped, pa)
    assert counts[4] == values[4] - 1
    assert count_errors(counts, values) == 1


def test_count_against_a_swapped_carry_fails():
    values = [15, 16, 15, 15, 16]
    edges = vco_edges(0.0, 120)
    pa = pa_after(edges, values)
    swapped = [16, 15, 15, 15, 16]
    assert count_errors(divider_counts(edges, pa), swapped) == 2


def test_counts_need_edges_that_span_the_pa_edges():
    edges = vco_edges(0.0, 40)
    with pytest.raises(BenchError):
        divider_counts(edges, [1e-9])
    with pytest.raises(BenchError):
        divider_counts(edges, [1e-9, 30e-9])
    with pytest.raises(BenchError):
        divider_counts([], [1e-9, 2e-9])
    with pytest.raises(BenchError):
        divider_counts(edges, [3e-9, 2e-9])


def test_count_errors_rejects_unequal_or_empty_lists():
    with pytest.raises(BenchError):
        count_errors([15, 16], [15, 16, 15])
    with pytest.raises(BenchError):
        count_errors([], [])


def test_carry_levels_are_read_at_the_given_times():
    time = np.linspace(0, 8e-9, 801)
    wave = {"time": time, "v(lcarry)": np.where(time > 4e-9, VDD, 0.0)}
    assert levels_at(wave, "v(lcarry)", [1e-9, 6e-9], VDD).tolist() == [0, 1]
    with pytest.raises(BenchError):
        levels_at(wave, "v(carry)", [1e-9], VDD)


# Filter charge and correction ratio

def filter_wave(c1_start, c1_stop, vctrl_start, vctrl_stop):
    time = np.linspace(0, 40e-9, 4001)
    return {
        "time": time,
        "v(xcore.xloop.xfilter.c1)": np.linspace(c1_start, c1_stop, time.size),
        "v(vctrl)": np.linspace(vctrl_start, vctrl_stop, time.size),
    }


def test_filter_charge_of_known_steps():
    wave = filter_wave(0.30, 0.302, 0.30, 0.31)
    charge = filter_charge(wave, 43e-12, 3.3e-12, 0.0, 40e-9)
    assert charge == pytest.approx(43e-12 * 0.002 + 3.3e-12 * 0.01, rel=1e-6)
    half = filter_charge(wave, 43e-12, 3.3e-12, 0.0, 20e-9)
    assert half == pytest.approx(charge / 2, rel=1e-3)


def test_filter_charge_window_must_be_inside_the_run():
    wave = filter_wave(0.3, 0.3, 0.3, 0.3)
    with pytest.raises(BenchError):
        filter_charge(wave, 43e-12, 3.3e-12, 10e-9, 50e-9)
    with pytest.raises(BenchError):
        filter_charge(wave, 43e-12, 3.3e-12, 20e-9, 10e-9)


def test_filter_charge_rejects_a_garbled_node():
    wave = filter_wave(0.3, 0.3, 0.3, 0.3)
    wave["v(vctrl)"][-1] = np.nan
    with pytest.raises(BenchError):
        filter_charge(wave, 43e-12, 3.3e-12, 0.0, 40e-9)
    del wave["v(xcore.xloop.xfilter.c1)"]
    with pytest.raises(BenchError):
        filter_charge(wave, 43e-12, 3.3e-12, 0.0, 30e-9)


CURRENT = 6.2e-6


def pumped_charges(lags_late, lags_early, gain=1.0):
    base = 3e-15
    late = base + gain * CELLS * CURRENT * np.sum(lags_late)
    early = base + gain * CELLS * CURRENT * np.sum(lags_early)
    return late, early


def test_correction_ratio_of_a_right_loop_is_one():
    lags_late = np.array([50, 44, 37, 31, 26, 22, 19, 16, 14, 12]) * 1e-12
    lags_early = -np.array([50, 45, 39, 33, 28, 24, 20, 17, 15, 13]) * 1e-12
    late, early = pumped_charges(lags_late, lags_early)
    assert correction_ratio(late, early, lags_late, lags_early, CURRENT) == pytest.approx(1.0)


def test_correction_ratio_catches_a_factor_of_two():
    lags_late = np.full(10, 50e-12)
    lags_early = np.full(10, -50e-12)
    late, early = pumped_charges(lags_late, lags_early, gain=2.0)
    assert correction_ratio(late, early, lags_late, lags_early, CURRENT) == pytest.approx(2.0)


def test_correction_ratio_with_a_swapped_sign_fails_the_row():
    lags_late = np.full(10, 50e-12)
    lags_early = np.full(10, -50e-12)
    late, early = pumped_charges(lags_late, lags_early, gain=-1.0)
    ratio = correction_ratio(late, early, lags_late, lags_early, CURRENT)
    assert ratio == pytest.approx(-1.0)
    assert not 0.5 <= ratio <= 2


def test_correction_ratio_with_swapped_runs_fails_the_row():
    lags_late = np.full(10, 50e-12)
    lags_early = np.full(10, -50e-12)
    late, early = pumped_charges(lags_late, lags_early)
    assert correction_ratio(early, late, lags_late, lags_early, CURRENT) == pytest.approx(-1.0)


def test_correction_ratio_rejects_missing_or_equal_runs():
    lags = np.full(10, 50e-12)
    with pytest.raises(BenchError):
        correction_ratio(1e-15, 0.0, lags, lags, CURRENT)
    with pytest.raises(BenchError):
        correction_ratio(1e-15, 0.0, lags, lags[:9], CURRENT)
    with pytest.raises(BenchError):
        correction_ratio(1e-15, 0.0, [], [], CURRENT)
    with pytest.raises(BenchError):
        correction_ratio(1e-15, 0.0, lags, -lags, 0.0)
    with pytest.raises(BenchError):
        correction_ratio(np.nan, 0.0, lags, -lags, CURRENT)


# Filter capacitors from the netlist

FILTER = """* cells
.subckt loop_filter vdd vss vctrl preset vmid
R1  vctrl c1    {3.5k*rfac}
C1  c1    vss {43p*cfac}
C2  vctrl vss {3.3p*cfac}
CM  vmid  vss {4p*cfac}
.ends loop_filter
"""


def test_filter_capacitors_scale_with_cfac():
    assert filter_capacitors(FILTER, 1.2) == pytest.approx((43e-12 * 1.2, 3.3e-12 * 1.2))


def test_filter_capacitors_reject_a_missing_or_garbled_filter():
    with pytest.raises(BenchError):
        filter_capacitors(FILTER.replace("loop_filter", "filter"), 1.0)
    with pytest.raises(BenchError):
        filter_capacitors(FILTER.replace("{43p*cfac}", "43p"), 1.0)
    with pytest.raises(BenchError):
        filter_capacitors(FILTER.replace("C2  vctrl vss {3.3p*cfac}\n", ""), 1.0)


# Phase error of each comparison

def comparison_wave(lags, codes, step=1e-12):
    """pa and pb placed so that the charge-weighted feedback lags each reference edge."""
    refs = 2e-9 + np.arange(len(lags)) * TREF
    time = np.arange(0.0, refs[-1] + 2e-9, step)
    wave = {"time": time, "v(pa)": np.zeros_like(time), "v(pb)": np.zeros_like(time)}
    for bit in range(4):
        wave[f"v(mcode{bit})"] = np.zeros_like(time)
    for ref, lag, m in zip(refs, lags, codes):
        early = ref + lag - m * TVCO / 8
        wave["v(pa)"][(time >= early) & (time < early + 2 * TVCO)] = VDD
        wave["v(pb)"][(time >= early + 2 * TVCO) & (time < early + 4 * TVCO)] = VDD
        window = (time >= ref - 1.9e-9) & (time < ref + 2e-9)
        for bit in range(4):
            wave[f"v(mcode{bit})"][window] = VDD * ((m >> bit) & 1)
    return wave, refs


def test_comparison_lags_of_known_errors_and_signs():
    lags = np.array([50, -30, 12, 0]) * 1e-12
    wave, refs = comparison_wave(lags, [8, 5, 11, 4])
    assert comparison_lags(wave, VDD, refs) == pytest.approx(lags, abs=1.5e-12)


def test_comparison_lags_reject_a_missing_phase_edge():
    wave, refs = comparison_wave(np.zeros(4), [8, 8, 8, 8])
    wave["v(pb)"][wave["time"] > refs[2] - 1e-9] = 0.0
    with pytest.raises(BenchError):
        comparison_lags(wave, VDD, refs)


# First pulses

def pfd_wave(widths_a, widths_b, start=2e-9, step=1e-12):
    time = np.arange(0.0, start + len(widths_a) * TREF + 2e-9, step)
    wave = {"time": time}
    for column in PFD_OUTPUTS:
        wave[column] = np.zeros_like(time)
    for index, (width_a, width_b) in enumerate(zip(widths_a, widths_b)):
        edge = start + index * TREF
        wave[PFD_OUTPUTS[0]][(time >= edge) & (time < edge + width_a)] = VDD
        wave[PFD_OUTPUTS[1]][(time >= edge + width_a) & (time < edge + width_a + 40e-12)] = VDD
        wave[PFD_OUTPUTS[3]][(time >= edge) & (time < edge + width_b)] = VDD
    return wave


LIMIT = 2 * TVCO + 50e-12


@pytest.mark.parametrize("order", [0, 1])
def test_widest_first_pulse_in_either_order(order):
    widths = [300e-12, 150e-12] if order == 0 else [150e-12, 300e-12]
    wave = pfd_wave(widths, [100e-12, 120e-12])
    widest = widest_first_pulse(wave, VDD, 1e-9, 1e-9 + 2 * TREF, LIMIT)
    assert widest == pytest.approx(300e-12, abs=2e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_a_wide_first_pulse_fails_the_run(order):
    widths = [700e-12, 150e-12] if order == 0 else [150e-12, 700e-12]
    wave = pfd_wave([100e-12, 100e-12], widths)
    with pytest.raises(BenchError):
        widest_first_pulse(wave, VDD, 1e-9, 1e-9 + 2 * TREF, LIMIT)


def test_first_pulses_need_both_detectors():
    wave = pfd_wave([100e-12, 100e-12], [0.0, 0.0])
    with pytest.raises(BenchError):
        widest_first_pulse(wave, VDD, 1e-9, 1e-9 + 2 * TREF, LIMIT)
    wave = pfd_wave([100e-12, 100e-12], [100e-12, 100e-12])
    del wave[PFD_OUTPUTS[2]]
    with pytest.raises(BenchError):
        widest_first_pulse(wave, VDD, 1e-9, 1e-9 + 2 * TREF, LIMIT)


def test_reference_edges_are_the_measured_crossings():
    from orpal.cycles_bench import reference_edges
    time = np.arange(0.0, 12e-9, 1e-12)
    ref = np.zeros_like(time)
    for edge in (2e-9, 6e-9, 10e-9):
        ref[time >= edge + 11e-12] = VDD
        ref[time >= edge + 2e-9] = 0.0
    wave = {"time": time, "v(ref)": ref}
    edges = reference_edges(wave, VDD, [2e-9, 6e-9])
    assert edges == pytest.approx([2.0105e-9, 6.0105e-9], abs=1e-12)
    with pytest.raises(BenchError):
        reference_edges(wave, VDD, [4e-9])


# Release edges of the whole logic

def release_wave(pfd_delay=25e-12, state_lock=True):
    """Logic outputs around a close request at 2.21 ns for rises at 0.2 + k 4 ns."""
    time = np.arange(0, 14e-9, 1e-12)
    rises_ns = 0.2 + 4.0 * np.arange(4)
    ref = np.zeros_like(time)
    for rise in rises_ns * 1e-9:
        ref[(time >= rise + 10e-12) & (time < rise + TREF / 2 + 10e-12)] = VDD
    close_fall, release_fall, lock_fall = (rises_ns[:3] * 1e-9 + TREF / 2 + 10e-12)
    wave = {"time": time, "v(ref)": ref}
    wave["v(lclose)"] = np.where(time > close_fall + 21e-12, VDD, 0.0)
    wave["v(lpreset)"] = np.where((time > 1.2e-9) & (time < close_fall + 21e-12), VDD, 0.0)
    for name in ("v(lpfd_rst_n)", "v(lcp_en)"):
        wave[name] = np.where(time > release_fall + pfd_delay, VDD, 0.0)
    state = np.where(time > 2.1e-9, 5, 0)
    if state_lock:
        state = np.where(time > lock_fall + 21e-12, 6, state)
    for bit in range(4):
        wave[f"v(lstate{bit})"] = np.where((state >> bit) & 1, VDD, 0.0)
    return wave, rises_ns


def test_release_on_its_edges():
    wave, rises_ns = release_wave()
    assert check_release(wave, VDD, rises_ns) == pytest.approx(25e-12, abs=2e-12)


def test_release_a_cycle_late_fails():
    wave, rises_ns = release_wave(pfd_delay=TREF + 25e-12)
    with pytest.raises(BenchError, match="pfd_rst_n"):
        check_release(wave, VDD, rises_ns)


def test_release_without_lock_state_fails():
    wave, rises_ns = release_wave(state_lock=False)
    with pytest.raises(BenchError, match="LOCK"):
        check_release(wave, VDD, rises_ns)
