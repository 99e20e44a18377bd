# ----------------------------------------------------------------------------
# test_logic.py    known-answer tests of the loop logic RTL
# ----------------------------------------------------------------------------

import pathlib
import subprocess

import pytest

from orpal import gen_gain_lut
from orpal.logic_checks import (
    LogicCheckError,
    check_carry_count,
    check_code_latency,
    check_cosim_smoke,
    check_dwa,
    check_gain_lut,
    check_lfsr,
    check_modulator_mean,
    check_residue,
    check_swap,
    expected_carries,
    read_figures,
    read_trace,
)

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "tests" / "cases" / "logic_tb.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
COSIM_LIB = ROOT / "build" / "cosim" / "orpal_loop_cosim.so"

LOOP_COLUMNS = ["carry", "swap", "mcode", "nint_q", "sel", "residue"]
LFSR_SEED = 0x9E3779B


# ----------------------------------------------------------------------------
# Simulation and trace edits
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Run one testbench top in Icarus and return its trace file."""
    folder = tmp_path_factory.mktemp("icarus")
    compiled = {}

    def run(top, name, **plusargs):
        if top not in compiled:
            image = folder / f"{top}.vvp"
            subprocess.run(
                ["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-s", top, "-o", str(image),
                 *map(str, RTL), str(TESTBENCH)],
                check=True, capture_output=True, text=True, timeout=60,
            )
            compiled[top] = image
        trace = folder / f"{name}.txt"
        result = subprocess.run(
            ["vvp", "-n", str(compiled[top]), f"+trace={trace}",
             *(f"+{key}={value}" for key, value in plusargs.items())],
            capture_output=True, text=True, timeout=60,
        )
        assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout + result.stderr
        return trace

    return run


def loop_trace(simulate, name, frac, nint=12, cancel=1, swap=0, lut=0, dwa=1, cycles=2048):
    path = simulate("tb_loop", name, frac=frac, nint=nint, cancel=cancel, swap=swap,
                    lut=lut, dwa=dwa, cycles=cycles)
    return read_trace(path, LOOP_COLUMNS)


def edited(path, tmp_path, edit):
    """A copy of a trace with its lines passed through edit()."""
    lines = path.read_text().splitlines()
    copy = tmp_path / f"edited_{path.name}"
    copy.write_text("\n".join(edit(lines)) + "\n")
    return copy


def set_field(row, column, value):
    """Edit that replaces one field of data row `row`."""
    def edit(lines):
        fields = lines[2 + row].split()
        fields[column] = value
        lines[2 + row] = " ".join(fields)
        return lines
    return edit


# ----------------------------------------------------------------------------
# Accumulator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frac, carries", [(0x66666, 1638), (0x00000, 0), (0xFFFFF, 4095)])
def test_accumulator_carry_count(simulate, tmp_path, frac, carries):
    # 4096 * (frac | 1) / 2^20, worked by hand for each word
    assert expected_carries(frac, 4096) == carries
    path = simulate("tb_loop", f"acc_{frac:05x}", frac=frac, nint=12, cancel=1, swap=0,
                    lut=0, dwa=1, cycles=4096)
    trace = read_trace(path, LOOP_COLUMNS)
    assert check_carry_count(trace["carry"], frac, 12) == carries
    assert check_residue(trace["carry"], trace["residue"], frac) == (4096 * (frac | 1)) % (1 << 20)

    # The word without its forced LSB must be told apart
    if frac & 1 == 0 and frac:
        with pytest.raises(LogicCheckError):
            check_residue(trace["carry"], trace["residue"], frac + 2)

    # One carry moved, a truncated trace, an unknown value, an empty file
    moved = list(trace["carry"])
    moved[100], moved[101] = moved[101], moved[100]
    if moved != trace["carry"]:
        with pytest.raises(LogicCheckError):
            check_residue(moved, trace["residue"], frac)
    with pytest.raises(LogicCheckError):
        check_carry_count(trace["carry"][:4000], frac, 12)
    with pytest.raises(LogicCheckError):
        read_trace(edited(path, tmp_path, lambda lines: lines[:-5]), LOOP_COLUMNS)
    with pytest.raises(LogicCheckError):
        read_trace(edited(path, tmp_path, set_field(7, 0, "x")), LOOP_COLUMNS)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(LogicCheckError):
        read_trace(empty, LOOP_COLUMNS)
    with pytest.raises(LogicCheckError):
        read_trace(tmp_path / "missing.txt", LOOP_COLUMNS)


def test_accumulator_flipped_carry_fails(simulate, tmp_path):
    path = simulate("tb_loop", "acc_flip", frac=0x66666, nint=12, cancel=1, swap=0,
                    lut=0, dwa=1, cycles=4096)
    trace = read_trace(edited(path, tmp_path, set_field(2000, 0, "1")), LOOP_COLUMNS)
    assert trace["carry"][2000] == 1
    with pytest.raises(LogicCheckError):
        check_carry_count(trace["carry"], 0x66666, 12)


# ----------------------------------------------------------------------------
# Residue to code latency
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frac, nint, lut", [(0x4CCCC, 12, 0), (0x5EB85, 9, 1), (0xB3334, 15, 1)])
def test_code_follows_divider_edge(simulate, frac, nint, lut):
    trace = loop_trace(simulate, f"latency_{frac:05x}_{lut}", frac, nint=nint, lut=lut)
    assert all(value == nint for value in trace["nint_q"])
    assert check_code_latency(trace["carry"], trace["mcode"], frac) <= 1.25

    # One cycle late, one cycle early, inverted sign, twice the gain
    code = trace["mcode"]
    late = [code[0]] + code[:-1]
    early = code[1:] + [code[-1]]
    inverted = [16 - value for value in code]
    doubled = [min(12, 4 + 2 * (value - 4)) for value in code]
    for wrong in (late, early, inverted, doubled):
        with pytest.raises(LogicCheckError):
            check_code_latency(trace["carry"], wrong, frac)


def test_code_latency_rejects_one_bad_row(simulate, tmp_path):
    path = simulate("tb_loop", "latency_bad", frac=0x4CCCC, nint=12, cancel=1, swap=0,
                    lut=0, dwa=1, cycles=512)
    for row in (40, 470):
        trace = read_trace(path, LOOP_COLUMNS)
        code = list(trace["mcode"])
        code[row] = 12 if code[row] < 8 else 4
        with pytest.raises(LogicCheckError, match=f"row {row}:"):
            check_code_latency(trace["carry"], code, 0x4CCCC)
    with pytest.raises(LogicCheckError):
        read_trace(edited(path, tmp_path, set_field(3, 2, "z")), LOOP_COLUMNS)


def test_cancel_off_holds_eight(simulate):
    trace = loop_trace(simulate, "cancel_off", 0x4CCCC, cancel=0, cycles=256)
    assert set(trace["mcode"]) == {8}
    check_dwa(trace["sel"], 8)
    with pytest.raises(LogicCheckError):
        check_code_latency(trace["carry"], trace["mcode"], 0x4CCCC)


# ----------------------------------------------------------------------------
# Sigma-Delta modulator
# ----------------------------------------------------------------------------

# Listed miss: a constant correction that asks for a code below 4 cannot be
# followed by the clipped modulator. The loop only ever feeds it a first
# difference, so this case fails by design and stays as a record.
MODULATOR_MISS = pytest.param(1000, -13, marks=pytest.mark.xfail(
    strict=True, reason="clipped modulator cannot follow a constant input below code 4"))


@pytest.mark.parametrize("residue, correction", [(314573, 0), (314573, 13), (314573, -13),
                                                 (1000, 0), (1047000, -5), MODULATOR_MISS])
def test_modulator_mean(simulate, tmp_path, residue, correction):
    path = simulate("tb_modulator", f"mod_{residue}_{correction}", residue=residue,
                    correction=correction & 0x1F, cycles=1024)
    trace = read_trace(path, ["code"])
    mean = check_modulator_mean(trace["code"], residue, correction)
    epsilon = residue / 2**20 + correction / 2**10
    assert abs(mean - (4 + 8 * epsilon)) < 1.1 / 1024

    # Sign of the input or of the correction, and twice the gain, must fail
    with pytest.raises(LogicCheckError):
        check_modulator_mean(trace["code"], 2**20 - residue, correction)
    if correction:
        with pytest.raises(LogicCheckError):
            check_modulator_mean(trace["code"], residue, -correction)
    with pytest.raises(LogicCheckError):
        check_modulator_mean([4 + 2 * (value - 4) for value in trace["code"]], residue, correction)

    # A changed code, and a trace cut short
    with pytest.raises(LogicCheckError):
        far = "4" if epsilon > 0.5 else "c"
        changed = read_trace(edited(path, tmp_path, set_field(500, 0, far)), ["code"])
        check_modulator_mean(changed["code"], residue, correction)
    with pytest.raises(LogicCheckError):
        read_trace(edited(path, tmp_path, lambda lines: lines[:600]), ["code"])


# ----------------------------------------------------------------------------
# DWA and swap
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [4, 5, 7, 8, 11, 12])
def test_dwa_uses_every_cell_equally(simulate, tmp_path, code):
    path = simulate("tb_dwa", f"dwa_{code}", code=code, enable=1, cycles=48)
    trace = read_trace(path, ["sel", "mcode"])
    assert check_dwa(trace["sel"], code) == [code] * 16
    assert set(trace["mcode"]) == {code}
    assert check_dwa(trace["sel"][5:], code) == [code] * 16

    # Rows out of order, the wrong count, and an unknown select
    swapped = list(trace["sel"])
    swapped[10], swapped[11] = swapped[11], swapped[10]
    with pytest.raises(LogicCheckError):
        check_dwa(swapped, code)
    with pytest.raises(LogicCheckError):
        check_dwa(trace["sel"], code + 1)
    with pytest.raises(LogicCheckError):
        read_trace(edited(path, tmp_path, set_field(20, 0, "0fXf")), ["sel", "mcode"])


def test_dwa_off_is_thermometer(simulate):
    trace = read_trace(simulate("tb_dwa", "dwa_off", code=5, enable=0, cycles=32), ["sel", "mcode"])
    assert set(trace["sel"]) == {0x001F}
    check_dwa(trace["sel"], 5, rotate=False)
    with pytest.raises(LogicCheckError):
        check_dwa(trace["sel"], 5)


def test_swap_inverts_selects(simulate, tmp_path):
    path = simulate("tb_loop", "swap", frac=0x5EB85, nint=12, cancel=1, swap=1, lut=1,
                    dwa=1, cycles=1024)
    trace = read_trace(path, LOOP_COLUMNS)
    fraction = check_swap(trace["sel"], trace["swap"], trace["mcode"])
    assert 0.4 < fraction < 0.6
    check_code_latency(trace["carry"], trace["mcode"], 0x5EB85)

    # Swap held low must fail the share, and a swap row without its inversion
    held = loop_trace(simulate, "swap_off", 0x5EB85, swap=0, lut=1, cycles=256)
    with pytest.raises(LogicCheckError):
        check_swap(held["sel"], held["swap"], held["mcode"])
    row = trace["swap"].index(1, 50)
    with pytest.raises(LogicCheckError):
        broken = read_trace(edited(path, tmp_path, set_field(row, 1, "0")), LOOP_COLUMNS)
        check_swap(broken["sel"], broken["swap"], broken["mcode"])
    with pytest.raises(LogicCheckError):
        read_trace(edited(path, tmp_path, lambda lines: lines[:2] + lines[-1:]), LOOP_COLUMNS)


# ----------------------------------------------------------------------------
# Gain LUT
# ----------------------------------------------------------------------------

def test_gain_lut_table_is_current():
    text = (ROOT / "rtl" / "gain_lut_table.svh").read_text()
    assert text == gen_gain_lut.render()
    assert text.splitlines()[1].split()[2:5] == ["generated", "by", "python/orpal/gen_gain_lut.py,"]


def test_gain_lut_known_entries():
    # eps(1 - eps)/(2 Nnom) * 2^10 at bin centres, worked by hand
    assert gen_gain_lut.table(9)[31] == 13      # 0.2499/19 * 1024 = 13.47
    assert gen_gain_lut.table(15)[31] == 8      # 0.2499/31 * 1024 = 8.26
    assert gen_gain_lut.table(12)[0] == 0       # 0.00775/25 * 1024 = 0.32
    assert gen_gain_lut.table(12)[8] == 5       # 0.1299/25 * 1024 = 5.32
    for nint in gen_gain_lut.NINT_RANGE:
        entries = gen_gain_lut.table(nint)
        assert len(entries) == 64 and max(entries) < 16
        assert entries == entries[::-1]


def phase_pattern(ratio, nint, sign):
    """Oscillator phase left by the cell currents of a near-integer word.

    The cells sink 1 - m/16 (Icp = 1) from the early edge, x = 1/2 + eps
    Tvco ahead of the reference, and source m/16 until the late edge, 2 Tvco
    after the early one, with m = 8 (x + d) and d the LUT's first
    difference. A capacitor integrates the current and the oscillator phase
    integrates its voltage. Returns the rms of the phase at the end of each
    reference cycle about its straight-line fit.
    """
    entries = [value / 2**10 for value in gen_gain_lut.table(nint)]
    fraction = ratio - nint
    voltage = phase = previous = 0.0
    phases = []
    for cycle in range(3000):
        epsilon = (cycle * fraction) % 1.0
        entry = entries[int(epsilon * 64)]
        share = (0.5 + epsilon + sign * (entry - previous)) / 2
        previous = entry
        lead = 0.5 + epsilon
        segments = [(-(1 - share), -lead, 0.0), (share, 0.0, 2 - lead)]
        charge = sum(level * (end - begin) for level, begin, end in segments)
        moment = sum(level * (end**2 - begin**2) / 2 for level, begin, end in segments)
        phase += voltage * ratio + charge * ratio / 2 - moment
        voltage += charge
        phases.append(phase)
    count = len(phases)
    mean_x = (count - 1) / 2
    mean_y = sum(phases) / count
    slope = sum((index - mean_x) * (value - mean_y) for index, value in enumerate(phases))
    slope /= sum((index - mean_x) ** 2 for index in range(count))
    residual = [value - mean_y - slope * (index - mean_x) for index, value in enumerate(phases)]
    settled = residual[200:]
    return (sum(value * value for value in settled) / len(settled)) ** 0.5


@pytest.mark.parametrize("ratio, nint", [(12.01, 12), (9.02, 9)])
def test_gain_lut_sign_and_scale(ratio, nint):
    uncorrected = phase_pattern(ratio, nint, 0)
    assert phase_pattern(ratio, nint, 1) < 0.1 * uncorrected
    assert phase_pattern(ratio, nint, -1) > 1.5 * uncorrected
    assert phase_pattern(ratio, nint, 2) > 0.5 * uncorrected


@pytest.mark.parametrize("nint", [9, 12, 15])
def test_gain_lut_rtl_steps(simulate, tmp_path, nint):
    path = simulate("tb_gain_lut", f"lut_{nint}", nint=nint, stride=23, cycles=128)
    trace = read_trace(path, ["address", "step"])
    table = gen_gain_lut.table(nint)
    assert check_gain_lut(trace["address"], trace["step"], table) == max(table)

    # Another integer word's table, negated steps, and a cut trace
    other = gen_gain_lut.table(10 if nint != 10 else 11)
    with pytest.raises(LogicCheckError):
        check_gain_lut(trace["address"], trace["step"], other)
    with pytest.raises(LogicCheckError):
        check_gain_lut(trace["address"], [(-value) & 0x1F for value in trace["step"]], table)
    with pytest.raises(LogicCheckError):
        read_trace(edited(path, tmp_path, lambda lines: lines[:-1]), ["address", "step"])


# ----------------------------------------------------------------------------
# LFSR
# ----------------------------------------------------------------------------

def test_lfsr_sequence(simulate, tmp_path):
    path = simulate("tb_lfsr", "lfsr", cycles=8192)
    trace = read_trace(path, ["state"])
    assert trace["state"][0] == LFSR_SEED
    mean = check_lfsr(trace["state"])
    assert abs(mean - 0.5) < 0.03

    # A flipped bit, a stuck output, and an unknown state
    flipped = list(trace["state"])
    flipped[3000] ^= 1 << 9
    with pytest.raises(LogicCheckError):
        check_lfsr(flipped)
    with pytest.raises(LogicCheckError):
        check_lfsr([state & ~(1 << 27) or 1 for state in trace["state"]])
    with pytest.raises(LogicCheckError):
        read_trace(edited(path, tmp_path, set_field(9, 0, "x")), ["state"])


def test_lfsr_leaves_all_zero(simulate):
    trace = read_trace(simulate("tb_lfsr", "lfsr_upset", cycles=2048, upset=700), ["state"])
    states = trace["state"]
    assert states[700] == 0 and states[701] == LFSR_SEED
    with pytest.raises(LogicCheckError):
        check_lfsr(states)
    check_lfsr(states[701:])


# ----------------------------------------------------------------------------
# Co-simulation library in ngspice
# ----------------------------------------------------------------------------

def smoke_run(deck_text, folder):
    # Rebuilds the library only when a source is newer
    subprocess.run(["make", "-C", str(ROOT), "cosim"], check=True, capture_output=True, timeout=600)
    assert COSIM_LIB.exists()
    deck = folder / "cosim_smoke.sp"
    deck.write_text(deck_text.replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    return result.stdout + result.stderr


def test_cosim_smoke(tmp_path):
    text = SMOKE_DECK.read_text()
    log = smoke_run(text, tmp_path)
    assert "smoke run complete" in log
    figures = read_figures(log)
    assert check_cosim_smoke(figures, frac=629146, nint=12) == pytest.approx(0.6, abs=0.015)

    # The input list in LSB-first order must fail
    first = text.index("Alogic [") + len("Alogic [")
    last = text.index("]", first)
    nodes = text[first:last].replace("+", " ").split()
    reversed_text = text[:first] + " ".join(reversed(nodes)) + text[last:]
    with pytest.raises(LogicCheckError):
        check_cosim_smoke(read_figures(smoke_run(reversed_text, tmp_path)), frac=629146, nint=12)
    with pytest.raises(LogicCheckError):
        check_cosim_smoke({}, frac=629146, nint=12)
