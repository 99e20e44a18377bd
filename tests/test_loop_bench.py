# ----------------------------------------------------------------------------
# test_loop_bench.py    known-answer tests of the closed-loop figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from orpal.measure import MeasureError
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


@pytest.mark.parametrize("swap", [False, True])
def test_phase_error_drops_an_early_edge_cut_off_by_the_end(swap):
    codes = [8, 6, 10, 4] * 6
    wave, _ = lock_wave(lambda k: 20e-12, codes, cycles=len(codes), swap=swap)
    last_pa = np.flatnonzero(np.diff(wave["v(pa)"]) > 0)[-1]
    stop = last_pa + int(1.5 * TVCO / 1e-12) if not swap else last_pa + 10
    cut = {name: values[:stop] for name, values in wave.items()}
    _, error = interpolated_phase_error(cut, VDD, 0.0)
    assert np.max(np.abs(error - 20e-12)) < 1.5e-12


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


# Start in lock

from orpal.measure import MeasureError
from orpal.loop_bench import (  # noqa: E402
    CLOSE_EDGE,
    Corner,
    Start,
    _bias_nodes,
    close_time_ns,
    first_lag,
    reference_points,
    reference_rises,
    shifted_rises,
    step_ps,
)


def first_comparison_wave(lag, m, close_ns=None, step=1e-12):
    """One comparison after the close, its charge-weighted feedback lag late."""
    close_ns = close_time_ns() if close_ns is None else close_ns
    ref = (close_ns + TREF * 1e9) * 1e-9
    time = np.arange(0.0, ref + 2e-9, step)
    early = ref + lag - m * TVCO / 8
    wave = {
        "time": time,
        "v(ref)": pulse_train(time, [close_ns * 1e-9, ref], 2e-9),
        "v(pa)": pulse_train(time, [early], 2 * TVCO),
        "v(pb)": pulse_train(time, [early + 2 * TVCO], 2 * TVCO),
    }
    for bit in range(4):
        wave[f"v(mcode{bit})"] = np.full_like(time, VDD * ((m >> bit) & 1))
    return wave


@pytest.mark.parametrize("lag, m", [(120e-12, 8), (-45e-12, 11), (0.0, 4)])
def test_first_lag_of_known_error_and_sign(lag, m):
    wave = first_comparison_wave(lag, m)
    assert first_lag(wave, VDD, close_time_ns()) == pytest.approx(lag, abs=1.5e-12)


def test_first_lag_needs_a_comparison_after_the_close():
    wave = first_comparison_wave(50e-12, 8)
    wave["v(pb)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError):
        first_lag(wave, VDD, close_time_ns())


def test_first_lag_rejects_a_start_far_from_lock():
    wave = first_comparison_wave(2.5e-9, 8)
    with pytest.raises(BenchError):
        first_lag(wave, VDD, close_time_ns())


def test_shifted_rises_move_only_the_edges_after_the_close():
    start = Start(band=45, vctrl=0.3, cell_current=6e-6, initial={}, first_lag=180e-12)
    rises = shifted_rises(start, 50e-12, 10)
    plain = reference_rises(len(rises))
    assert rises[:CLOSE_EDGE + 1] == pytest.approx(plain[:CLOSE_EDGE + 1])
    # the reference moves later by the lag to lose, so the feedback lags by 50 ps
    assert rises[CLOSE_EDGE + 1:] - plain[CLOSE_EDGE + 1:] == pytest.approx(0.13, abs=1e-9)
    assert len(rises) == CLOSE_EDGE + 12


def test_reference_points_have_half_period_pulses():
    points = reference_points([0.5, 4.5])
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert (4.5, 0) in points and (6.5, "{vdd}") in points


def test_step_ceiling_is_shorter_at_the_fast_corner():
    corner = Corner("ff", 0.735, None, None, None)
    assert step_ps(corner) < step_ps(Corner("tt", 0.7, None, None, None))
    with pytest.raises(BenchError):
        step_ps(Corner("xx", 0.7, None, None, None))


def test_bias_nodes_from_a_run(tmp_path):
    (tmp_path / "bias.txt").write_text(
        "time vbn vbp vmid vlo vhi xbias.a n.xbias.nc1#di i(vup)\n"
        "0 0 0 0 0 0 0 0 0\n"
        "1e-9 0.19 0.52 0.35 0.25 0.45 0.27 0.1 1e-6\n"
    )
    nodes = _bias_nodes(tmp_path)
    assert nodes == {"vbn": 0.19, "vbp": 0.52, "vmid": 0.35, "vlo": 0.25, "vhi": 0.45,
                     "xbias.a": 0.27}
    assert _bias_nodes(tmp_path, 0.0)["vbp"] == 0.0


def test_bias_nodes_reject_a_missing_port(tmp_path):
    (tmp_path / "bias.txt").write_text("time vbn vbp vmid vlo\n0 0.19 0.52 0.35 0.25\n")
    with pytest.raises(BenchError):
        _bias_nodes(tmp_path)
    (tmp_path / "bias.txt").write_text("time vbn vbp vmid vlo vhi\n")
    with pytest.raises(BenchError):
        _bias_nodes(tmp_path)
    (tmp_path / "bias.txt").write_text("time vbn vbp vmid vlo vhi\n0 0.19 0.52 x 0.25 0.45\n")
    with pytest.raises(BenchError):
        _bias_nodes(tmp_path)


def test_cpu_seconds_add_setup_and_analysis():
    from orpal.loop_bench import Cost, cpu_seconds
    log = ("Netlist loading time = 0.5\nSubckt and Param expansion time = 0.25\n"
           "Netlist parsing time = 0.25\nTotal analysis time (seconds) = 12\n"
           "Transient analysis time = 11.5\nAccepted timepoints = 2300\n")
    assert cpu_seconds(log) == pytest.approx(13.0)
    cost = Cost()
    cost.add(log)
    cost.add(log)
    assert (cost.seconds, cost.transient, cost.steps) == (26.0, 23.0, 4600)
    with pytest.raises(BenchError):
        cpu_seconds(log.replace("Netlist parsing time", "Netlist time"))


def test_load_wave_drops_a_repeated_last_time(tmp_path):
    from orpal.loop_bench import load_wave
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0.0 0.1\n 1.0e-9 0.2\n 2.0e-9 0.3\n 2.0e-9 0.4\n")
    wave = load_wave(path, ["v(a)"])
    assert wave["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert wave["v(a)"].tolist() == [0.1, 0.2, 0.3]
    path.write_text(" time v(a)\n 0.0 0.1\n 2.0e-9 0.2\n 1.0e-9 0.3\n")
    with pytest.raises(MeasureError):
        load_wave(path, ["v(a)"])
