# ----------------------------------------------------------------------------
# test_loop_bench.py    known-answer tests of the closed-loop figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from orpal.loop_bench import (
    DEVICE_STEP_BUDGET,
    BenchError,
    LoopSetup,
    TREF,
    bits,
    circular_offset,
    count_devices,
    interpolated_phase_error,
    loop_figures,
    planned_steps,
    read_subcircuits,
    transient_cost,
)

VDD = 0.7
TVCO = 1 / 3.9e9


def pulse_train(time, edges, width):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = VDD
    return value


def code_waves(time, ref_edges, codes):
    """mcode bits that hold codes[k] from 1 ns before ref edge k."""
    waves = {f"v(mcode{bit})": np.zeros_like(time) for bit in range(4)}
    for edge, code in zip(ref_edges, codes):
        window = (time >= edge - 1e-9) & (time < edge + 3e-9)
        for bit in range(4):
            waves[f"v(mcode{bit})"][window] = VDD * ((code >> bit) & 1)
    return waves


def lock_wave(error_of_cycle, codes, cycles=40, swap=False, step=1e-12):
    """Synthetic lock: pa leads ref by m*Tvco/8 minus the error, pb is 2 Tvco later."""
    time = np.arange(0.0, cycles * TREF, step)
    ref_edges = 1e-9 + np.arange(cycles) * TREF
    early = np.array([r - m * TVCO / 8 - error_of_cycle(k)
                      for k, (r, m) in enumerate(zip(ref_edges, codes))])
    late = early + 2 * TVCO
    pa, pb = (late, early) if swap else (early, late)
    wave = {
        "time": time,
        "v(ref)": pulse_train(time, ref_edges, 2e-9),
        "v(pa)": pulse_train(time, pa, 2 * TVCO),
        "v(pb)": pulse_train(time, pb, 2 * TVCO),
    }
    wave.update(code_waves(time, ref_edges, codes))
    return wave, ref_edges


@pytest.mark.parametrize("swap", [False, True])
def test_phase_error_is_zero_in_ideal_lock(swap):
    codes = [4, 12, 7, 9, 5, 11] * 4
    wave, _ = lock_wave(lambda k: 0.0, codes, cycles=len(codes), swap=swap)
    _, error = interpolated_phase_error(wave, VDD, 0.0)
    assert np.max(np.abs(error)) < 1.5e-12


@pytest.mark.parametrize("offset", [+50e-12, -30e-12])
def test_phase_error_of_known_offset_and_sign(offset):
    codes = [8, 6, 10, 4] * 6
    wave, _ = lock_wave(lambda k: offset, codes, cycles=len(codes))
    _, error = interpolated_phase_error(wave, VDD, 0.0)
    # feedback early by offset, so the reference trails it by offset
    assert np.median(error) == pytest.approx(offset, abs=1.5e-12)


def test_phase_error_rejects_code_out_of_range():
    codes = [8, 3, 8, 8] * 4
    wave, _ = lock_wave(lambda k: 0.0, codes, cycles=len(codes))
    with pytest.raises(BenchError):
        interpolated_phase_error(wave, VDD, 0.0)


def test_phase_error_needs_edges():
    time = np.linspace(0, 40e-9, 4001)
    flat = {"time": time, "v(ref)": np.zeros_like(time), "v(pa)": np.zeros_like(time),
            "v(pb)": np.zeros_like(time)}
    flat.update({f"v(mcode{bit})": np.zeros_like(time) for bit in range(4)})
    with pytest.raises(BenchError):
        interpolated_phase_error(flat, VDD, 0.0)


def test_transient_cost_reads_rusage():
    log = "Transient analysis time = 12.5\nAccepted timepoints = 2500\n"
    assert transient_cost(log) == (12.5, 2500)


def test_transient_cost_rejects_missing_figures():
    with pytest.raises(BenchError):
        transient_cost("Transient analysis time = 12.5\n")


def test_bits_are_msb_first():
    assert bits(0b1001, 4) == [1, 0, 0, 1]
    assert bits(9, 6) == [0, 0, 1, 0, 0, 1]


def test_forced_odd_fraction():
    setup = LoopSetup(nint=15, frac_word=629146)
    assert setup.frac_forced == 629147
    assert setup.ratio == pytest.approx(15.6 + 1.4e-6, abs=1e-7)


def loop_run_wave(decay, cycles, frequency):
    """A settling run: error decays from 50 ps with time constant decay."""
    codes = [8] * cycles
    wave, ref_edges = lock_wave(lambda k: 50e-12 * np.exp(-k * TREF / decay), codes,
                                cycles=cycles, step=1e-12)
    time = wave["time"]
    wave["v(ck_out)"] = VDD * (((time * frequency) % 1.0) < 0.5)
    wave["v(vctrl)"] = np.full_like(time, 0.33)
    wave["i(vdd)"] = np.full_like(time, -10e-3)
    return wave


def test_loop_figures_of_known_run():
    setup = LoopSetup()
    wave = loop_run_wave(decay=40e-9, cycles=200, frequency=setup.target_hz * (1 + 5e-6))
    stop = wave["time"][-1]
    figures = loop_figures(type("C", (), {"vdd": VDD})(), setup, wave, 0.5e-9, stop,
                           60.0, 30000, 40, 0.33)
    assert figures["freq_error_ppm"] == pytest.approx(5.0, abs=1.0)
    assert figures["power_mw"] == pytest.approx(7.0, rel=1e-3)
    assert figures["ms_per_step"] == pytest.approx(2.0)
    # 50 ps decaying to 2 ps at 40 ns a time constant, seen through an 8-cycle mean
    assert 100 < figures["settle_ns"] < 180


def test_loop_figures_reject_an_unsettled_run():
    setup = LoopSetup()
    wave = loop_run_wave(decay=400e-9, cycles=120, frequency=setup.target_hz)
    stop = wave["time"][-1]
    with pytest.raises(BenchError):
        loop_figures(type("C", (), {"vdd": VDD})(), setup, wave, 0.5e-9, stop,
                     60.0, 30000, 40, 0.33)


# Device count and budget

NETLIST = """* cells
.subckt inv vdd vss a y
Nn y a vss vss nmos_rvt l=20n nfin=2 $ two fins
Np y a vdd vdd pmos_rvt l=20n nfin=2
Cw y vss {cwire}
.ends inv
.subckt pair vdd vss a y
X1 vdd vss a m inv
X2 vdd vss m
+ y inv
R1 a y 1k
.ends
.subckt top vdd vss a y
Xp vdd vss a b pair
Xi vdd vss b y inv
MKIT y a vss vss nmos_rvt l=2e-08 nfin=1
.ends top
"""


def test_count_devices_expands_instances(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    cells = read_subcircuits([path])
    assert count_devices(cells, "inv") == 2
    assert count_devices(cells, "pair") == 4
    assert count_devices(cells, "top") == 7


def test_count_devices_follows_includes(tmp_path):
    (tmp_path / "cells.sp").write_text(NETLIST)
    top = tmp_path / "top.sp"
    top.write_text(f".include {tmp_path / 'cells.sp'}\n")
    assert count_devices(read_subcircuits([top]), "top") == 7


def test_count_devices_rejects_missing_cell(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST.replace("X2 vdd vss m\n+ y inv", "X2 vdd vss m y buffer"))
    with pytest.raises(BenchError):
        count_devices(read_subcircuits([path]), "top")


def test_count_devices_rejects_leading_continuation(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text("+ y inv\n" + NETLIST)
    with pytest.raises(BenchError):
        read_subcircuits([path])


def test_budget_is_the_time_limit_in_device_steps():
    # 60 minutes at 4 iterations of 11 us, less a fifth
    assert DEVICE_STEP_BUDGET == int(0.8 * 3600 / 44e-6)
    assert planned_steps(LoopSetup(closed_ns=100.0)) > planned_steps(LoopSetup(closed_ns=50.0))


# Open-loop alignment near half a reference period

def test_circular_offset_across_the_wrap():
    errors = np.array([1.98e-9, -1.99e-9, 1.97e-9, -1.96e-9])
    offset, deviation = circular_offset(errors)
    assert abs(abs(offset) - 2.0e-9) < 0.03e-9
    assert np.ptp(deviation) < 0.1e-9


def test_phase_error_far_from_lock_pairs_phases():
    # feedback nearly half a period from the reference, as in an open loop
    codes = [8, 4, 10, 6] * 5
    wave, _ = lock_wave(lambda k: -1.9e-9, codes, cycles=len(codes))
    _, error = interpolated_phase_error(wave, VDD, 0.0)
    offset, deviation = circular_offset(error[1:-1])
    assert abs(offset) == pytest.approx(1.9e-9, abs=3e-12)
    assert np.ptp(deviation) < 3e-12
