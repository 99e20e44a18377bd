# ----------------------------------------------------------------------------
# test_model.py    known-answer tests of the loop model and its bench
# ----------------------------------------------------------------------------

import dataclasses
import importlib.util
import json
import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from orpal import logic_plant, model, model_bench, noise
from orpal.logic_checks import read_trace
from orpal.loop_bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[1]
FREF = 250e6


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench_script", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Spur and tone
# ----------------------------------------------------------------------------

def tone(amplitude, offset, cycles=4096, phase=0.3):
    k = np.arange(cycles)
    return amplitude * np.sin(2 * np.pi * offset * k / FREF + phase)


@pytest.mark.parametrize("level", [-40.0, -60.0])
def test_spur_of_known_level(level):
    # A tone between bins, so the window's scalloping counts
    amplitude = 2 * 10 ** (level / 20)
    offset = 3.3037e6
    measured, found = model.worst_spur(tone(amplitude, offset), FREF, 0.5e6)
    assert abs(measured - level) < 0.5
    assert abs(found - offset) < FREF / 4096


def test_tone_found_at_its_offset():
    for offset in (0.977e6, 17.2e6, 101.3e6):
        _, found = model.worst_spur(tone(1e-3, offset), FREF, 0.5e6)
        assert abs(found - offset) < 0.5 * FREF / 4096


def test_worst_of_two_tones_in_both_orders():
    for first, second in ((1e-3, 4e-3), (4e-3, 1e-3)):
        phase = tone(first, 2.1e6) + tone(second, 23.7e6)
        level, offset = model.worst_spur(phase, FREF, 0.5e6)
        expected = 2.1e6 if first > second else 23.7e6
        assert abs(offset - expected) < FREF / 4096
        assert abs(level - 20 * math.log10(max(first, second) / 2)) < 0.5


def test_spur_ignores_a_ramp_and_offsets_below_the_limit():
    phase = tone(1e-3, 5e6) + 1e-2 * np.arange(4096) + tone(1e-1, 0.2e6)
    level, offset = model.worst_spur(phase, FREF, 0.5e6)
    assert abs(offset - 5e6) < FREF / 4096
    assert abs(level - 20 * math.log10(0.5e-3)) < 0.5


@pytest.mark.parametrize("phase, limit", [
    (np.zeros(40), 0.5e6),
    (np.full(4096, np.nan), 0.5e6),
    (np.zeros((64, 64)), 0.5e6),
    (np.zeros(4096), 0.1e6),
])
def test_spur_of_a_garbled_record_fails(phase, limit):
    with pytest.raises(model.ModelError):
        model.worst_spur(phase, FREF, limit)


def test_density_of_a_known_tone_and_of_white_noise():
    rng = np.random.default_rng(7)
    sigma = 1e-3
    offsets, psd = model.phase_psd(rng.normal(0, sigma, 65536), FREF)
    # White noise of variance s^2 sampled at fref: s^2 / (fref / 2) one-sided
    assert model.band_density(offsets, psd, 20e6) == pytest.approx(2 * sigma ** 2 / FREF, rel=0.1)
    with pytest.raises(model.ModelError):
        model.band_density(offsets, psd, 200e6)


# ----------------------------------------------------------------------------
# Logic, bit for bit
# ----------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
@pytest.mark.parametrize("frac, nint, swap, lut", [(629146, 12, 1, 1), (4096, 15, 0, 1), (0xFF000, 9, 1, 0)])
def test_logic_matches_the_rtl(tmp_path, frac, nint, swap, lut):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-s", "tb_loop", "-o", str(image),
                    *map(str, sorted((ROOT / "rtl").glob("*.sv"))),
                    str(ROOT / "tests" / "cases" / "logic_tb.sv")],
                   check=True, capture_output=True, timeout=60)
    trace_path = tmp_path / "trace.txt"
    subprocess.run(["vvp", "-n", str(image), f"+trace={trace_path}", f"+frac={frac}", f"+nint={nint}",
                    "+cancel=1", f"+swap={swap}", f"+lut={lut}", "+dwa=1", "+cycles=1500"],
                   check=True, capture_output=True, timeout=60)
    columns = ["carry", "swap", "mcode", "nint_q", "sel", "residue"]
    trace = read_trace(trace_path, columns)
    logic = model.LoopLogic(nint, frac, True, bool(lut), True, bool(swap))
    for row in range(len(trace)):
        logic.clock()
        got = (logic.carry, logic.swap, logic.mcode, logic.nint_q, logic.sel, logic.residue)
        assert got == tuple(trace[column][row] for column in columns), f"row {row}"


def test_logic_without_cancellation_holds_eight_cells():
    logic = model.LoopLogic(12, 0x9999A, cancel=False)
    codes = set()
    for _ in range(64):
        logic.clock()
        codes.add(logic.mcode)
    assert codes == {8}


# ----------------------------------------------------------------------------
# Phase step against a second-order loop
# ----------------------------------------------------------------------------

def second_order():
    # C2 far below C1 leaves a type II second-order loop
    return model.LoopParameters(ratio=12.0, icp_a=100e-6, r_ohm=1.0e3, c1_f=200e-12, c2_f=0.05e-12,
                                kvco_hz_per_v=0.9e9, vctrl_v=0.35)


def closed_form(parameters, step, cycles):
    p = parameters
    omega = math.sqrt(p.icp_a * p.kvco_hz_per_v / (p.exact_ratio * p.c1_f))
    zeta = 0.5 * p.r_ohm * p.c1_f * omega
    damped = omega * math.sqrt(1 - zeta ** 2)
    t = np.arange(cycles) * p.tref
    ringing = np.cos(damped * t) - zeta * omega / damped * np.sin(damped * t)
    return step * np.exp(-zeta * omega * t) * ringing


def test_phase_step_against_the_closed_form():
    parameters = second_order()
    response = model.phase_step_response(parameters, 50e-12, 300, relative=True)
    expected = closed_form(parameters, 50e-12, 300)
    assert np.max(np.abs(response - expected)) < 0.05 * 50e-12
    assert response[0] == pytest.approx(50e-12, rel=0.02)


def test_phase_step_sign_and_gain_are_seen():
    parameters = second_order()
    doubled = dataclasses.replace(parameters, icp_a=200e-6)
    response = model.phase_step_response(doubled, 50e-12, 300, relative=True)
    assert np.max(np.abs(response - closed_form(parameters, 50e-12, 300))) > 0.1 * 50e-12
    negative = model.phase_step_response(parameters, -50e-12, 300, relative=True)
    assert np.allclose(negative, -closed_form(parameters, 50e-12, 300), atol=0.05 * 50e-12)


def test_phase_step_returns_the_raw_error_by_default():
    parameters = model.LoopParameters()
    raw = model.phase_step_response(parameters, 50e-12, 50)
    assert raw.shape == (50,)
    assert abs(raw[0] - 50e-12) < 40e-12


@pytest.mark.parametrize("step, cycles", [(50e-12, 0), (float("nan"), 10), (3e-9, 10), (50e-12, 2.5)])
def test_phase_step_with_a_garbled_input_fails(step, cycles):
    with pytest.raises(model.ModelError):
        model.phase_step_response(model.LoopParameters(), step, cycles)


@pytest.mark.parametrize("change", [{"c1_f": -1e-12}, {"ratio": 17.0}, {"icp_a": float("nan")},
                                    {"cell_up_error": (0.0,) * 15}, {"code_shift": 2},
                                    {"extra_spacing_s": (1e-10,), "extra_charge_c": (1e-16,)}])
def test_garbled_parameters_fail(change):
    with pytest.raises(model.ModelError):
        model.LoopParameters(**change)


def phase_error_rms(**change):
    loop = model.Loop(model.LoopParameters(ratio=15.6, **change))
    loop.start_in_lock()
    loop.run(600)
    return float(np.std([record.error for record in loop.run(1000)]))


def test_cancellation_and_code_latency():
    # Uncancelled, the residue leaves Tvco/sqrt(12) of error; cancelled, the
    # modulator's Tvco/8 steps leave about an eighth of that
    tvco = 1 / (15.6 * FREF)
    uncancelled = phase_error_rms(cancel=False)
    cancelled = phase_error_rms()
    assert uncancelled == pytest.approx(tvco / math.sqrt(12), rel=0.1)
    assert cancelled < uncancelled / 4
    for shift in (1, -1):
        assert phase_error_rms(code_shift=shift) > 4 * cancelled


# ----------------------------------------------------------------------------
# Spur of the loop
# ----------------------------------------------------------------------------

def test_up_down_difference_raises_the_near_integer_spur():
    base = model.LoopParameters(ratio=12 + 1 / 256)
    clean, _ = model.spur_dbc(base)
    worse, offset = model.spur_dbc(dataclasses.replace(base, up_down_pct=10.0))
    assert worse > clean + 6
    assert offset == pytest.approx(FREF / 256, rel=0.02)


def test_cancellation_cuts_quantization_noise():
    reduction, densities = model.quantization_reduction_db(model.LoopParameters(ratio=12.8137),
                                                           cycles=8192)
    assert reduction > 15
    assert densities[False] > densities[True]


# ----------------------------------------------------------------------------
# Band search and lock
# ----------------------------------------------------------------------------

def synthetic_table(top_hz=4.6e9):
    mid = {band: 2.0e9 * (top_hz / 2.0e9) ** (band / 63) for band in (0, 16, 32, 48, 63)}
    curve = {32: ((0.26, 0.35, 0.44), (mid[32] * 0.973, mid[32], mid[32] * 1.027))}
    return model.BandTable(mid, curve)


def test_band_search_ends_below_the_target():
    table = synthetic_table()
    for ratio in (9.6, 15.6):
        band = model.band_search(table, ratio, FREF)
        assert table.mid(band) <= ratio * FREF * 1.007 < table.mid(band + 1) * 1.007


def test_lock_from_reset_over_start_phases():
    table = synthetic_table()
    parameters = model.LoopParameters(ratio=15.6)
    for phase in (0.0, 0.5):
        run = model.lock_from_reset(parameters, table, phase)
        assert 1.0 < run.lock_us < 3.0


def exact_table(parameters, band=40, step=1.025):
    """Bands 2.5 % apart with the target at band 40 at mid-window."""
    mid = {index: parameters.f_lock_hz * step ** (index - band) for index in (0, 16, 32, band, 48, 63)}
    curve = {band: ((0.26, 0.35, 0.44), (mid[band] * 0.973, mid[band], mid[band] * 1.027))}
    return model.BandTable(mid, curve)


def test_sequence_counts_to_the_first_lock():
    # Reset edge 1, bias 8, oscillator on 8, preset 50, search 1 + 6 steps of
    # 8 + 16 + 3 + 1, close hold 2, the divider's release step 1, 64 cycles in
    # the window and the window count's 2 flops, as tb_sequence counts
    parameters = model.LoopParameters(ratio=12.0)
    run = model.lock_from_reset(parameters, exact_table(parameters), 0.0)
    assert run.band == 40 and run.band_steps == 0
    expected = 1 + 8 + 8 + 50 + (1 + 6 * (8 + 16 + 3) + 1) + 2 + 1 + 64 + 2
    assert expected == 300
    assert run.lock_us * FREF / 1e6 == pytest.approx(expected)


def test_lock_fails_after_2500_cycles_from_the_search():
    table = synthetic_table(top_hz=3.0e9)
    run = model.lock_from_reset(model.LoopParameters(ratio=15.6), table, 0.0)
    assert math.isinf(run.lock_us)
    assert run.band == 63
    assert model.FAILURE_CYCLE == 1 + 8 + 8 + 50 + (1 + 6 * 27 + 1) + 2500


LOCALPARAM = re.compile(r"\s*localparam\s+(?:logic\s*(?:\[\d+:\d+\])?|int)\s+(\w+)\s*=\s*(?:\d+'d)?(\d+)\s*;")


def rtl_localparams(name):
    values = {}
    for line in (ROOT / "rtl" / name).read_text().splitlines():
        if "localparam" in line:
            match = LOCALPARAM.fullmatch(line)
            assert match, f"rtl/{name}: localparam not parsed: {line.strip()}"
            values[match[1]] = int(match[2])
    return values


def test_sequence_constants_are_the_rtl_localparams():
    sequencer = rtl_localparams("sequencer.sv")
    search = rtl_localparams("band_search.sv")
    detector = rtl_localparams("lock_detect.sv")
    wanted = {"sequencer.sv": (sequencer, ("BIAS_CYCLES", "OSC_CYCLES", "PRESET_CYCLES", "CLOSE_HOLD",
                                           "CLOSE_CYCLES", "LOCK_TIMEOUT")),
              "band_search.sv": (search, ("SETTLE_CYCLES", "COUNT_CYCLES", "STEP_CYCLES",
                                          "OUTSIDE_CHECKS", "STEP_HOLDOFF", "BAND_MID")),
              "lock_detect.sv": (detector, ("LOCK_CYCLES",))}
    for name, (values, names) in wanted.items():
        missing = set(names) - set(values)
        assert not missing, f"rtl/{name} lacks {sorted(missing)}"

    # States
    assert model.BIAS_CYCLES == sequencer["BIAS_CYCLES"]
    assert model.OSC_ON_CYCLES == sequencer["OSC_CYCLES"]
    assert model.PRESET_CYCLES == sequencer["PRESET_CYCLES"]
    assert model.FAILURE_CYCLE - model.CLOSE_START == sequencer["LOCK_TIMEOUT"]

    # Search length, one step a band bit from bit 5 down
    assert model.SEARCH_BITS == search["BAND_MID"].bit_length()
    assert model.SEARCH_SETTLE == search["SETTLE_CYCLES"]
    assert model.SEARCH_COUNT == search["COUNT_CYCLES"]
    assert model.SEARCH_STEP == search["STEP_CYCLES"]
    assert model.SEARCH_CYCLES == 1 + model.SEARCH_BITS * search["STEP_CYCLES"] + 1

    # Close to release: the loop stays open for CLOSE_HOLD, and loop_release
    # takes one flop from the close request to pfd_rst_n
    assert model.PFD_RELEASE - model.CLOSE_START == sequencer["CLOSE_HOLD"] + 1
    assert model.LOCK_START - model.CLOSE_START == sequencer["CLOSE_CYCLES"]
    loop = model.Loop(model.LoopParameters(ratio=12.0))
    loop.start_released(model.MID_WINDOW, 0.0)
    released = []
    for _ in range(3):
        loop.step()
        released.append(loop.released)
    assert released == [False, True, True]

    # Band steps and lock
    assert model.MONITOR_CHECKS == search["OUTSIDE_CHECKS"]
    assert model.BAND_HOLDOFF == search["STEP_HOLDOFF"]
    assert model.LOCK_CYCLES == detector["LOCK_CYCLES"]


def tracking_curve(step=0.002, fast_tau_s=5e-9):
    codes = np.array([0, 64, 128, 192, 255])
    return model.TrackingCurve(tuple(codes), tuple(3.0e9 * (1 + step * (codes - 128))), 2e-6, fast_tau_s)


def test_warm_reset_needs_the_bypass():
    # vtrk left 40 codes (8 %) high: through the bypass it is at mid-scale
    # before the first count, through the 2 us RC the search lands low
    parameters = model.LoopParameters(ratio=12.0)
    table = exact_table(parameters)
    cold = model.lock_from_reset(parameters, table, 0.0, tracking_curve())
    warm = model.lock_from_reset(parameters, table, 0.0, tracking_curve(), model.TRACK_MID + 40)
    assert warm.band == cold.band == 40
    assert warm.lock_us == pytest.approx(cold.lock_us)
    slow = model.lock_from_reset(parameters, table, 0.0, tracking_curve(fast_tau_s=2e-6),
                                 model.TRACK_MID + 40)
    assert slow.band < 40
    assert slow.band_steps > 0 or math.isinf(slow.lock_us) or slow.lock_us > cold.lock_us


def test_band_table_rejects_a_falling_bank():
    with pytest.raises(model.ModelError):
        model.BandTable({0: 3e9, 63: 2e9}, {0: ((0.26, 0.35, 0.44), (2.9e9, 3e9, 3.1e9))})


def partial_table():
    """Bands 24 to 48 measured, as at tt before the sweep's own runs."""
    mid = {band: 2.0e9 * (4.6e9 / 2.0e9) ** (band / 63) for band in (24, 32, 40, 48)}
    curve = {32: ((0.26, 0.35, 0.44), (mid[32] * 0.973, mid[32], mid[32] * 1.027))}
    return model.BandTable(mid, curve)


def test_band_table_refuses_bands_it_did_not_measure():
    table = partial_table()
    assert table.mid(30) == pytest.approx(2.0e9 * 2.3 ** (30 / 63))
    for band in (16, 49):
        with pytest.raises(model.ModelError, match="outside the measured bands"):
            table.mid(band)


def test_search_beyond_the_measured_bands_only_where_the_bank_decides():
    # Band 24 at 2.68 GHz is slow for 3.2 GHz, so trial 16 below it is too,
    # while for 2.4 GHz only band 16 itself could tell
    table = partial_table()
    assert model.band_search(table, 12.8, FREF) >= 24
    with pytest.raises(model.ModelError, match="tries band 16"):
        model.band_search(table, 9.6, FREF)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_white_ring_noise_and_jitter_of_a_flat_density():
    offsets = np.logspace(4, 8, 201)
    frequency = np.logspace(3, 9, 7)
    h = 2e12
    current = 1e-22
    sensitivity = {"n0": (np.array([0.1, 0.4, 0.7]), np.full(3, h))}
    psd = {"n0": (np.array([0.0, 0.5]), np.full((2, 7), current))}
    result = noise.ring_phase_psd(offsets, sensitivity, psd, frequency)
    assert np.allclose(result, h ** 2 * current / (2 * np.pi * offsets) ** 2, rtol=1e-9)

    flat = np.full(offsets.size, 1e-14)
    carrier = 3.2e9
    expected = math.sqrt(1e-14 * (100e6 - 10e3)) / (2 * math.pi * carrier)
    assert noise.jitter_s(offsets, flat, carrier) == pytest.approx(expected, rel=1e-6)


def test_noise_with_a_garbled_input_fails():
    offsets = np.logspace(4, 8, 11)
    frequency = np.logspace(3, 9, 7)
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_psd(offsets, {"n0": (np.array([0.1, 0.4, 0.7]), np.ones(3))},
                             {"n0": (np.array([0.0]), -np.ones((1, 7)))}, frequency)
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_psd(offsets, {"n1": (np.array([0.1, 0.4, 0.7]), np.ones(3))},
                             {"n0": (np.array([0.0]), np.ones((1, 7)))}, frequency)
    with pytest.raises(noise.NoiseError):
        noise.jitter_s(np.logspace(5, 8, 11), np.ones(11), 3.2e9)


def test_loop_of_the_plan_has_its_bandwidth_and_margin():
    parameters = model.LoopParameters(ratio=12.8, kvco_hz_per_v=0.3 * 3.2e9)
    bandwidth, margin = noise.unity_gain(parameters)
    assert 3e6 < bandwidth < 5e6
    assert 50 < margin < 65


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------

def test_kick_response_recovers_known_shifts():
    period = 312.5e-12
    kicks = [(period * (6 + 3 * index + 0.4), "n0") for index in range(6)]
    shifts = np.array([0.02, -0.01, 0.03, 0.0, -0.02, 0.01])
    rises = np.arange(40) * period
    for (kick_time, _), shift in zip(kicks, shifts):
        rises[rises > kick_time] -= shift * period / (2 * np.pi)
    fitted_period, _, phases, measured = model_bench.kick_response(rises, kicks, period)
    assert fitted_period == pytest.approx(period, rel=1e-9)
    assert np.allclose(measured, shifts, atol=1e-9)
    assert np.allclose(phases, 0.4, atol=1e-6)


def test_kick_response_without_clean_edges_fails():
    period = 312.5e-12
    kicks = [(period * (3 + 0.4 + 0.5 * index), "n0") for index in range(4)]
    with pytest.raises(BenchError):
        model_bench.kick_response(np.arange(12) * period, kicks, period)


def test_probe_subcircuit_brings_out_inner_nodes():
    text = (".subckt vco vdd vss osc\nN1 n0 osc vdd vdd pmos l=20n nfin=2\n"
            "N2 osc n0 vss vss nmos l=20n nfin=2\n.ends vco\n")
    copy = model_bench.probe_subcircuit(text, "vco", ("n0",), "vco_probe")
    assert copy.startswith(".subckt vco_probe vdd vss osc n0\n")
    with pytest.raises(BenchError):
        model_bench.probe_subcircuit(text, "vco", ("n9",), "vco_probe")
    with pytest.raises(BenchError):
        model_bench.probe_subcircuit(text, "ring", ("n0",), "vco_probe")


def test_filter_values_scale_with_the_corner():
    text = (".subckt loop_filter vdd vss vctrl preset vmid\nR1 vctrl c1 {3.5k*rfac}\n"
            "C1 c1 vss {43p*cfac}\nC2 vctrl vss {3.3p*cfac}\n.ends\n")
    resistor, c1, c2 = model_bench.filter_values(text, 1.2, 0.8)
    assert (resistor, c1, c2) == pytest.approx((4.2e3, 34.4e-12, 2.64e-12))
    with pytest.raises(BenchError):
        model_bench.filter_values(text.replace("{43p*cfac}", "43p"), 1.0, 1.0)


def test_word_list_holds_28_words_near_integer_ones_included(tmp_path):
    bench = bench_module()
    words = bench.read_words()
    assert len(words) == 28
    ratios = [nint + frac / 2 ** 20 for nint, frac in words]
    assert all(9.6 <= ratio <= 15.6 for ratio in ratios)
    near = [ratio for ratio in ratios if min(ratio % 1, 1 - ratio % 1) < 0.01]
    assert len(near) >= 4
    garbled = tmp_path / "words.txt"
    garbled.write_text("12 0x01000 7\n")
    with pytest.raises(BenchError):
        bench.read_words(garbled)


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench_module().main([]) == 1
    assert bench_module().main(["--fast"]) == 2


def test_pump_noise_from_one_and_two_cells():
    own, shared = np.array([1.0, 2.0]), np.array([0.1, 0.0])
    one, two = own + shared, 2 * own + 4 * shared
    assert np.allclose(model_bench.pump_from_counts(one, two), 16 * own + 256 * shared)
    assert not np.allclose(model_bench.pump_from_counts(two, one), 16 * own + 256 * shared)
    with pytest.raises(BenchError):
        model_bench.pump_from_counts(one, two[:1])
    with pytest.raises(BenchError):
        model_bench.pump_from_counts(one, np.array([np.nan, 1.0]))


# ----------------------------------------------------------------------------
# Plant file
# ----------------------------------------------------------------------------

def test_plant_file_rebuilds_the_parameters_and_band_table(tmp_path):
    parameters = model.LoopParameters(ratio=12.8, cell_up_error=tuple(np.linspace(-0.02, 0.02, 16)),
                                      extra_spacing_s=(-7e-10, 7e-10), extra_charge_c=(-1e-16, -1.1e-16))
    mid = {37: 3.2e9, 24: np.float64(2.9e9), 48: 3.5e9}
    curves = {37: ((0.26, 0.35, 0.44), (3.11e9, 3.2e9, 3.29e9))}
    path = model_bench.write_plant(tmp_path / "plant.json",
                                   model_bench.plant_record("tt", parameters, mid, curves))
    record = json.loads(path.read_text())
    assert record["corner"] == "tt"
    rebuilt = model.LoopParameters(**{name: tuple(value) if isinstance(value, list) else value
                                      for name, value in record["parameters"].items()})
    assert rebuilt == parameters
    table = record["band_table"]
    band_table = model.BandTable({int(band): hz for band, hz in table["mid_hz"].items()},
                                 {int(band): curve for band, curve in table["curves"].items()})
    assert band_table.mid(37) == pytest.approx(3.2e9)
    assert "drift" not in record and "tracking" not in record


def test_plant_file_carries_a_measured_tracking_step(tmp_path):
    parameters = model.LoopParameters(ratio=12.8)
    mid = {24: 2.9e9, 48: 3.5e9}
    curves = {24: ((0.26, 0.35, 0.44), (2.8e9, 2.9e9, 3.0e9))}
    step = model_bench.tracking_record((0, 128, 255), (2.6e9, 3.0e9, 3.4e9), 2e-6, 5e-9)
    path = model_bench.write_plant(tmp_path / "plant.json",
                                   model_bench.plant_record("tt", parameters, mid, curves,
                                                            tracking=step))
    record = json.loads(path.read_text())
    record["run"] = {"commit": "0" * 40}
    path.write_text(json.dumps(record))
    corner = logic_plant.read_corner(path)
    assert corner.tracking.factor(255) == pytest.approx(3.4 / 3.0)
    assert corner.tracking.step_pct() == pytest.approx(100 * 0.4 / 3.0 / 127)
    with pytest.raises(model.ModelError):
        model_bench.tracking_record((0, 255), (3.0e9,), 2e-6, 5e-9)


def test_bands_are_run_until_each_target_is_bracketed(monkeypatch):
    bank = {band: 2.0e9 * 1.015 ** band for band in range(64)}
    runs = []

    def frequencies(runner, points, mid=None):
        runs.extend(band for band, _ in points)
        return [bank[band] for band, _ in points]

    monkeypatch.setattr(model_bench, "frequencies", frequencies)
    mid = {24: bank[24], 48: bank[48]}
    model_bench.bracket_bands(None, mid, [bank[9] * 1.005, bank[60] * 1.005], lambda text: None)
    assert {9, 10, 60, 61} <= set(mid)
    assert all(mid[band] == bank[band] for band in mid)
    assert len(runs) == len(set(runs)) < 12
    model_bench.bracket_bands(None, mid, [bank[0] * 0.9, bank[63] * 1.1], lambda text: None)
    assert 0 in mid and 63 in mid


def test_plant_file_refuses_a_value_that_is_not_finite(tmp_path):
    parameters = model.LoopParameters(ratio=12.8)
    with pytest.raises(BenchError):
        model_bench.plant_record("tt", parameters, {24: math.nan, 48: 3.5e9},
                                 {24: ((0.26, 0.35, 0.44), (1, 2, 3))})


# ----------------------------------------------------------------------------
# Tracking and the temperature sweep
# ----------------------------------------------------------------------------

def test_tracking_steps_after_sixteen_checks_at_most_once_in_625_cycles():
    monitor = model.Monitor()
    track = model.Tracking(tracking_curve())
    codes = []
    for cycle in range(2000):
        vctrl = 0.46 if cycle < 1500 else 0.35
        monitor.check(vctrl)
        track.follow(monitor)
        codes.append(track.code)
    codes = np.array(codes)
    # First step at the 16th check, then one every 625 cycles while outside
    assert np.nonzero(np.diff(codes))[0].tolist() == [14, 639, 1264]
    assert codes[-1] == model.TRACK_MID + 3

    monitor, track = model.Monitor(), model.Tracking(tracking_curve())
    for cycle in range(15):
        monitor.check(0.24)
        track.follow(monitor)
    monitor.check(0.30)
    track.follow(monitor)
    assert track.code == model.TRACK_MID
    for cycle in range(16):
        monitor.check(0.24)
        track.follow(monitor)
    assert track.code == model.TRACK_MID - 1


def test_tracking_code_stops_at_either_end():
    monitor = model.Monitor()
    track = model.Tracking(tracking_curve())
    track.code = model.TRACK_TOP
    for _ in range(700):
        monitor.check(0.5)
        track.follow(monitor)
    assert track.code == model.TRACK_TOP


def test_vtrk_follows_the_code_through_its_rc():
    track = model.Tracking(tracking_curve(), level=model.TRACK_MID)
    track.code = model.TRACK_MID + 10
    track.settle(2e-6)
    assert track.level == pytest.approx(model.TRACK_MID + 10 * (1 - math.exp(-1)))
    assert track.factor == pytest.approx(1 + 0.002 * 10 * (1 - math.exp(-1)))
    track.settle(100e-9, fast=True)
    assert track.level == pytest.approx(model.TRACK_MID + 10, abs=1e-6)


def quadratic_curve(coefficients, rails=(0.0, 0.7), points=15):
    """A rail-to-rail curve sampled from a quadratic f(v)."""
    volts = np.linspace(*rails, points)
    return model.TuningCurve(volts, np.polyval(coefficients, volts))


def test_monotone_curve_passes_its_points_and_a_quadratic():
    coefficients = (0.4e9, 0.9e9, 2.6e9)
    curve = quadratic_curve(coefficients)
    for vctrl in (0.0, 0.1, 0.2375, 0.35, 0.61, 0.7):
        frequency, gain = curve.evaluate(vctrl)
        assert frequency == pytest.approx(np.polyval(coefficients, vctrl), rel=1e-5)
        assert gain == pytest.approx(0.8e9 * vctrl + 0.9e9, rel=2e-3)
    assert curve.vctrl_at(curve.evaluate(0.41)[0]) == pytest.approx(0.41, abs=1e-9)
    assert curve.vctrl_at(np.polyval(coefficients, 0.41)) == pytest.approx(0.41, abs=1e-5)


def test_lean_loop_agrees_with_the_loop():
    # Below 500 cycles the modulator of N = 12 + 2^-20 holds four cells, so
    # the Loop carries no quantization that the lean loop leaves out
    parameters = model.LoopParameters(ratio=12.0, kvco_hz_per_v=0.9e9)
    cycles = 480
    scale = 1 + 2e-5 * np.maximum(np.arange(cycles) - 50, 0)
    loop = model.Loop(parameters)
    loop.start_in_lock()
    tuning = parameters.tuning()
    error = []
    for k in range(cycles):
        loop.analog.tuning = tuple(scale[k] * value for value in tuning)
        error.append(loop.step().error)
    error = np.array(error)
    lean = model.drift_loop(parameters, quadratic_curve(tuning), scale)
    assert np.max(np.abs(error)) > 25e-12
    assert np.max(np.abs(lean.error_s - error)) < 0.05 * np.max(np.abs(error))
    assert lean.excess_ui == pytest.approx(lean.error_s * parameters.f_lock_hz, rel=0.02, abs=1e-6)
    assert lean.rail_cycles == 0 and lean.slips == 0


def test_linear_drift_without_tracking_gives_the_ramp_error():
    # Holding s f(v) = f0 under s = 1 + r t needs dv/dt = -f0 r / (s^2 K),
    # which the pump gives with -Icp e a cycle on C1 + C2
    parameters = model.LoopParameters(ratio=15.6, kvco_hz_per_v=1.2e9)
    cycles = 3000
    rate = 2e3
    time = np.arange(cycles) * parameters.tref
    scale = 1 + rate * time
    curve = quadratic_curve(parameters.tuning())
    record = model.drift_loop(parameters, curve, scale)
    c_total = parameters.c1_f + parameters.c2_f
    expected = (c_total * parameters.tref * parameters.f_lock_hz * rate
                / (scale ** 2 * parameters.kvco_hz_per_v * parameters.icp_a))
    settled = slice(1500, None)
    assert np.allclose(record.error_s[settled], expected[settled], rtol=0.01)
    assert np.all(record.code == model.TRACK_MID)
    falling = model.drift_loop(parameters, curve, 1 - rate * time)
    assert np.all(falling.error_s[settled] < 0)


def test_filter_is_held_at_the_rails():
    # The oscillator slows by 30 % in 40 us, far past what 0.35 V to the
    # supply can make up at 35 %/V, so vctrl stops at 0.7 V and the
    # detectors slip cycles
    parameters = model.LoopParameters(ratio=12.0, kvco_hz_per_v=1.05e9)
    cycles = 10_000
    scale = 1 - 0.3 * np.minimum(np.arange(cycles) / cycles, 1)
    record = model.drift_loop(parameters, quadratic_curve(parameters.tuning()), scale)
    assert record.vctrl_v.max() == pytest.approx(0.7, abs=1e-3)
    assert record.vctrl_v.max() <= 0.7 + 1e-12
    assert record.rail_cycles > 1000 and record.slips > 10
    assert np.max(np.abs(record.detector_s)) < parameters.tref

    # A lower rail than the curve's end holds there
    lower = model.drift_loop(parameters, quadratic_curve(parameters.tuning()), scale,
                             rails=(0.0, 0.6))
    assert lower.vctrl_v.max() <= 0.6 + 1e-12
    assert lower.rail_cycles > record.rail_cycles


def test_queries_past_the_measured_ranges_fail():
    parameters = model.LoopParameters(ratio=12.0)
    curve = quadratic_curve(parameters.tuning(), rails=(0.1, 0.6))
    with pytest.raises(model.ModelError, match="outside the measured curve"):
        curve.evaluate(0.65)
    with pytest.raises(model.ModelError, match="reach past the measured curve"):
        model.drift_loop(parameters, curve, np.ones(10), rails=(0.0, 0.7))
    with pytest.raises(model.ModelError, match="outside the curve"):
        curve.vctrl_at(10e9)

    drift = model.Drift((-40, 25, 105), (3.5e9, 3.2e9, 3.0e9))
    assert drift.factor(105, 25) == pytest.approx(3.0 / 3.2)
    for temperature, reference in ((-41, 25), (25, 106), (np.array([0, 110]), 25)):
        with pytest.raises(model.ModelError, match="outside the measured drift"):
            drift.factor(temperature, reference)

    narrow = model.TrackingCurve((96, 128, 160), (2.9e9, 3.0e9, 3.1e9), 2e-6, 5e-9)
    assert narrow.factor(160) == pytest.approx(3.1 / 3.0)
    with pytest.raises(model.ModelError, match="outside the measured codes"):
        narrow.factor(161)


def test_sweep_needs_the_curve_of_its_band():
    parameters = model.LoopParameters(ratio=15.6, kvco_hz_per_v=0.3 * 3.9e9)
    drift = model.Drift((-40, 0, 25, 65, 105), (3.3e9, 3.15e9, 3.05e9, 2.9e9, 2.75e9))
    table = synthetic_table()
    band, _ = model.sweep_band(parameters, table, float(drift.factor(-40, 25)))
    curve = quadratic_curve(table.tuning(band), points=8)
    with pytest.raises(model.ModelError, match=f"band {band}, which has no curve"):
        model.temperature_sweep(parameters, table, drift, None, 25.0, {band + 1: curve},
                                cycles=1000)


def test_drift_interpolates_through_its_points():
    drift = model.Drift((-40, 0, 25, 65, 105), (3.5e9, 3.3e9, 3.2e9, 3.08e9, 2.99e9))
    assert drift.factor(25, 25) == pytest.approx(1.0)
    assert drift.factor(-40, 25) == pytest.approx(3.5 / 3.2)
    assert drift.factor(105, -40) == pytest.approx(2.99 / 3.5)
    between = drift.factor(np.linspace(-40, 105, 30), 25)
    assert np.all(np.diff(between) < 0)


def test_triangle_sweeps_up_and_back():
    temperature = model.triangle(1000)
    assert temperature[0] == -40 and temperature[500] == 105
    assert temperature[999] == pytest.approx(-40 + 145 * 2 / 1000)


def test_window_misses_on_both_sides():
    parameters = model.LoopParameters(ratio=12.5)
    tvco = 1 / parameters.f_lock_hz
    assert model.window_misses(parameters, np.zeros(100)) == 0
    assert model.window_misses(parameters, np.full(100, 1.6 * tvco)) > 0
    assert model.window_misses(parameters, np.full(100, -1.6 * tvco)) == 100
    assert model.window_misses(parameters, np.full(100, 0.45 * tvco)) == 0


def sweep_case():
    """The plan's loop at 3.9 GHz on the synthetic bank, drifting -17 % over the sweep."""
    parameters = model.LoopParameters(ratio=15.6, kvco_hz_per_v=0.3 * 3.9e9)
    drift = model.Drift((-40, 0, 25, 65, 105), (3.3e9, 3.15e9, 3.05e9, 2.9e9, 2.75e9))
    table = synthetic_table()
    band, _ = model.sweep_band(parameters, table, float(drift.factor(-40, 25)))
    return parameters, table, drift, {band: quadratic_curve(table.tuning(band), points=8)}


def linear_step(step, low=0, high=255):
    """A synthetic tracking step: frequency against code, linear through mid-scale."""
    codes = np.array([low, 128, high])
    return model.TrackingCurve(tuple(codes), tuple(3.0e9 * (1 + step * (codes - 128))), 2e-6, 5e-9)


def test_sweep_with_a_fine_tracking_step_holds_lock():
    parameters, table, drift, curves = sweep_case()
    run = model.temperature_sweep(parameters, table, drift, linear_step(0.002), 25.0, curves,
                                  rails=(0.0, 0.7))
    assert run.misses == 0 and run.slips == 0 and run.rail_cycles == 0 and run.slip_c == ()
    assert run.phase_ui < 0.05
    assert run.code_low == model.TRACK_MID and run.code_high - model.TRACK_MID > 80
    assert run.vctrl_low > 0.2 and run.vctrl_high < 0.5


def test_sweep_with_a_coarse_tracking_step_loses_the_phase():
    # Each 5 % step comes through the DAC's 2 us RC faster than the loop
    # follows, so the phase error passes 0.25 UI at every step
    parameters, table, drift, curves = sweep_case()
    coarse = linear_step(0.05, 112, 144)
    run = model.temperature_sweep(parameters, table, drift, coarse, 25.0, curves, rails=(0.0, 0.7))
    assert run.phase_ui > 0.25
    assert run.code_high - run.code_low < 10


def test_sweep_without_tracking_runs_to_the_rail():
    parameters, table, drift, curves = sweep_case()
    stuck = model.TrackingCurve((0, 255), (3.0e9, 3.0e9), 2e-6, 5e-9)
    for tracking in (None, stuck):
        lost = model.temperature_sweep(parameters, table, drift, tracking, 25.0, curves,
                                       rails=(0.0, 0.7), cycles=50_000)
        assert lost.phase_ui > 100 and lost.misses > 1000
        assert lost.vctrl_high == pytest.approx(0.7, abs=1e-3) and lost.rail_cycles > 1000
        assert lost.slips > 0 and -40 < lost.slip_c[0] < 105 and lost.slip_c[-1] < 105


@pytest.mark.parametrize("arguments", [
    ((-40, 25), (3.5e9, 3.2e9)),
    ((-40, 25, 25), (3.5e9, 3.2e9, 3.1e9)),
    ((-40, 25, 105), (3.5e9, math.nan, 3.1e9)),
    ((-40, 25, 105), (3.5e9, 3.2e9)),
])
def test_garbled_drift_fails(arguments):
    with pytest.raises(model.ModelError):
        model.Drift(*arguments)


@pytest.mark.parametrize("arguments", [
    ((0, 255), (3e9,), 2e-6, 5e-9),
    ((255, 0), (3e9, 3e9), 2e-6, 5e-9),
    ((0, 100), (3e9, 3e9), 2e-6, 5e-9),
    ((0, 255), (3e9, -3e9), 2e-6, 5e-9),
    ((0, 255), (3e9, 3e9), 0.0, 5e-9),
])
def test_garbled_tracking_curve_fails(arguments):
    with pytest.raises(model.ModelError):
        model.TrackingCurve(*arguments)
