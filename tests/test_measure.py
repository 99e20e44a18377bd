# ----------------------------------------------------------------------------
# test_measure.py    known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from orpal.measure import (
    MeasureError,
    average_power_w,
    crossings,
    duty_cycle_pct,
    frequency_error_ppm,
    load_wrdata,
    phase_error_series,
    settle_time,
    step_error_pct,
    window_misses,
)


def square_wave(frequency, duty, stop, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# Waveform files

def test_load_wrdata_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, ["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-12, 3, 4], [2e-12, 5, 6]])
    data = load_wrdata(path, ["v(b)", "v(a)"])
    assert list(data["v(a)"]) == [1, 3, 5]
    assert list(data["v(b)"]) == [2, 4, 6]


def test_load_wrdata_rejects_missing_column(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, ["time", "v(a)"], [[0, 1], [1e-12, 3], [2e-12, 5]])
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(b)"])


def test_load_wrdata_rejects_garbled_row(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-12 x3\n2e-12 5\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(a)"])


def test_load_wrdata_rejects_truncated_row(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-12 3\n2e-12 5 6\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(a)"])


def test_load_wrdata_rejects_empty_and_missing_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        load_wrdata(empty, ["v(a)"])
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_load_wrdata_rejects_time_going_back(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, ["time", "v(a)"], [[0, 1], [2e-12, 3], [1e-12, 5]])
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(a)"])


# Edges

def test_crossings_interpolate_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_reject_bad_edge_name():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "up")


# Frequency

@pytest.mark.parametrize("offset_ppm", [+150.0, -40.0])
def test_frequency_error_of_known_offset(offset_ppm):
    target = 3.9e9
    frequency = target * (1 + offset_ppm * 1e-6)
    edges = np.arange(400) / frequency + 10e-12
    error = frequency_error_ppm(edges, target, 0.0, 1.0)
    assert error == pytest.approx(offset_ppm, abs=0.01)


def test_frequency_error_catches_factor_of_two():
    target = 3.9e9
    edges = np.arange(400) / (target / 2)
    assert frequency_error_ppm(edges, target, 0.0, 1.0) == pytest.approx(-5e5, rel=1e-6)


def test_frequency_error_needs_edges():
    with pytest.raises(MeasureError):
        frequency_error_ppm(np.array([1e-9, 2e-9]), 1e9, 0.0, 1.0)


def test_frequency_error_rejects_unordered_edges():
    with pytest.raises(MeasureError):
        frequency_error_ppm(np.array([1e-9, 3e-9, 2e-9, 4e-9]), 1e9, 0.0, 1.0)


# Phase

def test_phase_error_sign_follows_lag():
    ref = np.arange(10) * 4e-9
    late = ref + 50e-12
    early = ref - 30e-12
    assert phase_error_series(ref, late) == pytest.approx(np.full(10, 50e-12))
    assert phase_error_series(ref, early) == pytest.approx(np.full(10, -30e-12))


def test_settle_time_of_decaying_error():
    time = np.linspace(0, 1e-6, 1001)
    error = 50e-12 * np.exp(-time / 100e-9)
    settled = settle_time(time, error, 1e-12)
    assert settled == pytest.approx(100e-9 * np.log(50), rel=0.01)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(time, np.full(101, 1.0), 0.1)


# Duty cycle

@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_of_known_skew(duty):
    time, value = square_wave(3.9e9, duty, 5e-9, delay=3e-12)
    assert duty_cycle_pct(time, value, 0.35) == pytest.approx(100 * duty, abs=0.1)


def test_duty_of_inverted_edge():
    time, value = square_wave(3.9e9, 0.45, 5e-9, delay=3e-12)
    assert duty_cycle_pct(time, 0.7 - value, 0.35) == pytest.approx(55.0, abs=0.1)


def test_duty_rejects_a_flat_signal():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        duty_cycle_pct(time, np.zeros(100), 0.35)


# Power

def test_average_power_of_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full(1001, -10e-3)
    assert average_power_w(time, current, 0.7, 0.0, 1e-6) == pytest.approx(7e-3)
    assert average_power_w(time, -current, 0.7, 0.0, 1e-6) == pytest.approx(-7e-3)


# ----------------------------------------------------------------------------
# Lock window
# ----------------------------------------------------------------------------

TVCO = 256.4e-12
REF_PERIOD = 4e-9


def _phase_pairs(offset, cycles=20):
    """Reference edges with pa leading by offset and pb two VCO cycles after pa."""
    ref = np.arange(1, cycles + 1) * REF_PERIOD
    pa = ref - offset
    return ref, pa, pa + 2 * TVCO


def test_window_misses_none_in_lock():
    ref, pa, pb = _phase_pairs(1.1 * TVCO)
    assert window_misses(ref, pa, pb, 0, 1) == 0


def test_window_misses_counts_a_false_lock():
    # The S1 balance: both phases 1.1 to 1.9 ns after the reference
    ref, pa, pb = _phase_pairs(-1.1e-9)
    assert window_misses(ref, pa, pb, 0, 1) == ref.size


def test_window_misses_counts_only_the_window():
    ref, pa, pb = _phase_pairs(1.1 * TVCO)
    late = pa.copy()
    late[5:8] = ref[5:8] + 50e-12
    pb = late + 2 * TVCO
    assert window_misses(ref, late, pb, 0, 1) == 3
    assert window_misses(ref, late, pb, ref[8], 1) == 0


def test_window_misses_with_phases_swapped():
    ref, pa, pb = _phase_pairs(1.1 * TVCO)
    assert window_misses(ref, pb, pa, 0, 1) == 0


def test_window_misses_needs_edges():
    ref, pa, pb = _phase_pairs(1.1 * TVCO)
    with pytest.raises(MeasureError):
        window_misses(ref, [], pb, 0, 1)
    with pytest.raises(MeasureError):
        window_misses(ref, pa, pb, 2, 3)


# ----------------------------------------------------------------------------
# Step response against the model
# ----------------------------------------------------------------------------

def _decay(step, cycles=60, rate=0.1):
    return step * np.exp(-rate * np.arange(cycles))


def test_step_error_of_a_known_scale():
    # The measured response is 10 % larger than the model's at every cycle
    model = _decay(50e-12)
    error = step_error_pct(1.1 * model, model, 50e-12)
    expected = 10.0 * np.sqrt(np.mean(model ** 2)) / 50e-12
    assert error == pytest.approx(expected, rel=1e-9)
    assert 2.0 < error < 4.0


def test_step_error_is_zero_for_equal_and_large_for_a_sign_swap():
    model = _decay(-50e-12)
    assert step_error_pct(model, model, -50e-12) == 0.0
    assert step_error_pct(-model, model, -50e-12) > 40.0


def test_step_error_rejects_bad_input():
    model = _decay(50e-12)
    with pytest.raises(MeasureError):
        step_error_pct(model[:-1], model, 50e-12)
    with pytest.raises(MeasureError):
        step_error_pct(model, model, 0.0)
    garbled = model.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        step_error_pct(garbled, model, 50e-12)
