# ----------------------------------------------------------------------------
# test_settle_bench.py    known-answer tests of the settling run's checks
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from orpal.loop_bench import BenchError
from orpal.settle_bench import Behaviour, first_pulses

VDD = 0.7
OUTPUTS = ("up_a", "dn_a", "up_b", "dn_b")


def pulse_wave(widths, start=1e-9, step=1e-12, stop=3e-9):
    """The four PFD outputs, each with one pulse of the given width from start."""
    time = np.arange(0.0, stop, step)
    wave = {"time": time}
    for name, width in zip(OUTPUTS, widths):
        high = (time >= start) & (time < start + width) if width else np.zeros_like(time, bool)
        wave[f"v(xloop.xpfd_dac.{name})"] = np.where(high, VDD, 0.0)
    return wave


@pytest.mark.parametrize("widths", [(40e-12, 300e-12, 40e-12, 500e-12),
                                    (500e-12, 40e-12, 300e-12, 40e-12)])
def test_first_pulses_takes_the_widest_in_either_order(widths):
    wave = pulse_wave(widths)
    assert first_pulses(wave, VDD, 0.0, 3e-9) == pytest.approx(500e-12, abs=2e-12)


def test_first_pulses_ignores_pulses_outside_the_window():
    wave = pulse_wave((40e-12, 300e-12, 40e-12, 500e-12), start=2e-9)
    assert first_pulses(wave, VDD, 0.0, 1.5e-9) == 0.0


def test_first_pulses_fails_on_a_pulse_that_never_ends():
    wave = pulse_wave((40e-12, 0, 0, 0), stop=3e-9)
    column = wave["v(xloop.xpfd_dac.up_a)"]
    column[wave["time"] >= 1e-9] = VDD
    with pytest.raises(BenchError):
        first_pulses(wave, VDD, 0.0, 3e-9)


def test_first_pulses_needs_every_output():
    wave = pulse_wave((40e-12, 40e-12, 40e-12, 40e-12))
    del wave["v(xloop.xpfd_dac.dn_b)"]
    with pytest.raises(KeyError):
        first_pulses(wave, VDD, 0.0, 3e-9)


def test_behaviour_interpolates_its_tuning_curve():
    behaviour = Behaviour(band=45, vctrl=0.30, tuning_v=[0.24, 0.30, 0.36],
                          tuning_hz=[3.8e9, 3.9e9, 4.0e9])
    assert behaviour.frequency(0.33) == pytest.approx(3.95e9)
    assert behaviour.kvco_hz_per_v == pytest.approx(0.2e9 / 0.12)


# ----------------------------------------------------------------------------
# Settled test
# ----------------------------------------------------------------------------

from orpal.loop_bench import TREF, settling  # noqa: E402


def trajectory(cycles=200, step=50e-12, tau=25, wander=0.0):
    ref = np.arange(cycles) * TREF
    error = step * np.exp(-np.arange(cycles) / tau)
    error[-60:-30] += wander
    return ref, error


def test_settling_of_a_known_decay():
    # 50 ps decaying over 15 cycles is within 2 ps after 15 ln 25 = 48.3 cycles
    ref, error = trajectory(tau=15)
    settled, final, _ = settling(ref, error, ref[-1] + TREF / 2, 1)
    assert settled == pytest.approx(49 * TREF, abs=0.5 * TREF)
    assert abs(final) < 0.05e-12


def test_settling_widens_to_the_wander_in_lock():
    ref, error = trajectory(wander=2.5e-12)
    settled, _, window = settling(ref, error, ref[-1] + TREF / 2, 1)
    assert settled < window


def test_settling_fails_on_a_drift():
    ref = np.arange(200) * TREF
    error = np.linspace(0, 40e-12, 200)
    with pytest.raises(BenchError):
        settling(ref, error, ref[-1] + TREF / 2, 1)
