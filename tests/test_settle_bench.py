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


# ----------------------------------------------------------------------------
# Stop rule
# ----------------------------------------------------------------------------

from orpal import settle_bench  # noqa: E402
from orpal.settle_bench import Verdict, run_until_settled, settled_verdict  # noqa: E402

TARGET_HZ = 15.6 * 250e6


def record(cycles=200, ppm=0.0, step=50e-12, tau=15, ramp_ppm=0.0):
    """Reference edges, a decaying phase error and oscillator edges at ppm from the target.

    ramp_ppm makes the frequency error fall linearly to zero over the record,
    as a loop does while its frequency still drifts.
    """
    ref = np.arange(cycles) * TREF
    error = step * np.exp(-np.arange(cycles) / tau)
    stop = ref[-1] + TREF / 2
    count = int(stop * TARGET_HZ)
    nominal = np.arange(count) / TARGET_HZ
    drift = ramp_ppm * 1e-6 * (1 - nominal / stop)
    vco = np.cumsum(np.full(count, 1 / TARGET_HZ) / (1 + ppm * 1e-6 + drift))
    return ref, error, vco, stop


def test_a_settled_record_stops():
    ref, error, vco, stop = record(ppm=0.2)
    verdict = settled_verdict(ref, error, vco, TARGET_HZ, stop)
    assert verdict.settled
    assert verdict.frequency_ppm == pytest.approx(0.2, abs=0.01)


def test_the_ss_drift_at_700_ns_goes_on():
    ref, error, vco, stop = record(ppm=-6.4)
    verdict = settled_verdict(ref, error, vco, TARGET_HZ, stop)
    assert not verdict.settled
    assert verdict.frequency_ppm == pytest.approx(-6.4, abs=0.01)


def test_the_ss_drift_at_800_ns_stops():
    ref, error, vco, stop = record(ppm=-2.3)
    assert settled_verdict(ref, error, vco, TARGET_HZ, stop).settled


def test_a_drift_in_the_later_half_goes_on():
    # about 1 ppm over the last 100 cycles, but 3.5 ppm over the last 50
    ref, error, vco, stop = record(ppm=-1.0)
    later = vco > stop - 50 * TREF
    vco[later] = vco[later][0] + np.cumsum(np.diff(vco[later], prepend=vco[later][0])
                                           * (1 - 4.5e-6))
    verdict = settled_verdict(ref, error, vco, TARGET_HZ, stop)
    assert abs(verdict.frequency_ppm) < settle_bench.FREQUENCY_SETTLED_PPM
    assert abs(verdict.later_half_ppm) > settle_bench.FREQUENCY_SETTLED_PPM
    assert not verdict.settled


def test_a_phase_still_settling_goes_on():
    ref, error, vco, stop = record(tau=60)
    verdict = settled_verdict(ref, error, vco, TARGET_HZ, stop)
    assert not verdict.settled
    assert verdict.reason.startswith("phase not settled")


@pytest.mark.parametrize("garble", ["nan", "order", "ref_gap", "vco_gap", "short", "length"])
def test_a_garbled_record_fails(garble):
    ref, error, vco, stop = record()
    if garble == "nan":
        error[150] = np.nan
    elif garble == "order":
        ref[[120, 121]] = ref[[121, 120]]
    elif garble == "ref_gap":
        ref, error = np.delete(ref, 150), np.delete(error, 150)
    elif garble == "vco_gap":
        vco = np.delete(vco, np.arange(2000, 2010))
    elif garble == "short":
        ref, error = ref[:80], error[:80]
        stop = ref[-1] + TREF / 2
    elif garble == "length":
        error = error[:-1]
    with pytest.raises(BenchError):
        settled_verdict(ref, error, vco, TARGET_HZ, stop)


class FakeSession:
    def __init__(self):
        self.commands = []

    def send(self, *commands):
        self.commands.append(commands)
        return ""


def pauses(session):
    found = []
    for commands in session.commands:
        for command in commands:
            if command.startswith("stop when time > "):
                found.append(float(command.split("> ")[1].rstrip("n")))
    return found


def judge_settling_at(settled_ns, closed_at=10e-9, reach=None):
    """A judge whose record ends at each pause and settles from settled_ns."""
    state = {"pause": settle_bench.CHECK_FROM_NS}

    def judge():
        end_ns = state["pause"] if reach is None else reach
        state["pause"] = min(state["pause"] + settle_bench.CHECK_NS, settle_bench.CEILING_NS)
        return closed_at + end_ns * 1e-9, Verdict(end_ns >= settled_ns, "synthetic")
    return judge


def test_the_run_stops_at_the_first_settled_check():
    session = FakeSession()
    stop = run_until_settled(session, 10e-9, judge_settling_at(650.0), lambda text: None)
    assert stop == pytest.approx(10e-9 + 660e-9)
    assert pauses(session) == pytest.approx([610.0, 630.0, 650.0, 670.0])
    assert session.commands[0][-1] == "run"
    assert all(commands[-1] == "resume" for commands in session.commands[1:])


def test_a_run_that_never_settles_fails_at_the_ceiling():
    session = FakeSession()
    with pytest.raises(BenchError, match="ceiling"):
        run_until_settled(session, 10e-9, judge_settling_at(np.inf), lambda text: None)
    checks = int((settle_bench.CEILING_NS - settle_bench.CHECK_FROM_NS) / settle_bench.CHECK_NS)
    assert len(session.commands) == checks + 1
    assert session.commands[-1] == ("delete all", "resume")


def test_a_run_that_ends_before_its_pause_fails():
    session = FakeSession()
    with pytest.raises(BenchError, match="before the pause"):
        run_until_settled(session, 10e-9, judge_settling_at(0.0, reach=420.0), lambda text: None)
