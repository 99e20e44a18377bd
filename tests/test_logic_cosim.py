# ----------------------------------------------------------------------------
# test_logic_cosim.py    co-simulation library of the whole logic
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

from orpal.logic_checks import read_figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "logic_cosim_smoke.sp"
LIBRARY_DIR = ROOT / "build" / "cosim_logic"
HEADERS = LIBRARY_DIR / "orpal_logic_cosim_obj_dir"

# Vector order of d_cosim's node lists, as doc/logic.rst gives it
INPUTS = [("din_analog", 11), ("din_port", 20)]
OUTPUTS = [("dout_read", 15), ("dout_loop", 31), ("dout_codes", 20)]

# Reference falling edges at 3.01 ns + k*4 ns, reset released at 10.5 ns
EXPECTED = {
    "nint_before": 15, "nint_after": 12, "sel_reset": 255, "nint_q": 15, "trk_code": 128,
    "band_start": 32, "band_end": 0,
}
EDGES_NS = {"bias_rise_ns": 11.01, "osc_rise_ns": 43.01, "trk_fast_rise_ns": 75.01}


@pytest.fixture(scope="module")
def library():
    subprocess.run(["make", "-C", str(ROOT), "cosim-logic"], check=True, capture_output=True,
                   timeout=600)
    return LIBRARY_DIR / "orpal_logic_cosim.so"


def vectors(header):
    return [(name, int(msb)) for name, msb in
            re.findall(r"VL_DATA\(\w*,(\w+),(\d+),0\)", header.read_text())]


def smoke(text, folder):
    deck = folder / "logic_cosim_smoke.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    assert "smoke run complete" in log, log
    return read_figures(log)


def test_vector_order(library):
    assert library.exists()
    assert vectors(HEADERS / "inputs.h") == INPUTS
    assert vectors(HEADERS / "outputs.h") == OUTPUTS


def test_smoke_run(library, tmp_path):
    figures = smoke(DECK.read_text(), tmp_path)
    for name, value in EXPECTED.items():
        assert figures.get(name) == pytest.approx(value, abs=0.01), name
    for name, edge in EDGES_NS.items():
        assert figures.get(name, 0) * 1e9 == pytest.approx(edge, abs=0.1), name


def test_smoke_run_fails_with_reversed_inputs(library, tmp_path):
    # din_analog in LSB-first order puts the reference on duty_hi
    text = DECK.read_text().replace(".tran 50p 1000n", ".tran 50p 200n")
    first = text.index("Alogic [") + len("Alogic [")
    last = text.index("+       d_zero", first)
    nodes = text[first:last].replace("+", " ").split()
    assert len(nodes) == 12
    text = text[:first] + " ".join(reversed(nodes)) + "\n" + text[last:]
    figures = smoke(text, tmp_path)
    assert "bias_rise_ns" not in figures or figures["bias_rise_ns"] * 1e9 != pytest.approx(11.01,
                                                                                        abs=0.1)
