# ----------------------------------------------------------------------------
# test_cycles_preroll.py    pre-roll of the whole logic, digital sources only
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

import numpy as np
import pytest

from orpal import measure, preroll
from orpal.loop_bench import CLOSE_EDGE, TREF, LoopSetup, reference_rises

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY_DIR = ROOT / "build" / "cosim_cycles"
HEADERS = LIBRARY_DIR / "cycles_cosim_obj_dir"
VDD = 0.7
BAND = 41
STOP_NS = 15.0

COLUMNS = ["v(ref_node)", "v(ck_node)", "v(lclose)", "v(lpreset)", "v(lpfd_rst_n)", "v(lcp_en)",
           "v(ldiv_rst_n)", "v(lbias_en)", "v(losc_en)", "v(ltrk_fast)",
           *[f"v(lstate{bit})" for bit in range(4)], *[f"v(lband_n{bit})" for bit in range(6)],
           *[f"v(mcode{bit})" for bit in range(4)]]


@pytest.fixture(scope="module")
def library():
    subprocess.run(["make", "-C", str(ROOT), "cosim-cycles"], check=True, capture_output=True,
                   timeout=600)
    return LIBRARY_DIR / "cycles_cosim.so"


def deck_text(setup, sources, stimulus):
    rises = reference_rises(4)
    lines = [
        "ORPAL whole-logic pre-roll, digital sources only",
        f".param vdd = {VDD}",
        f"Vref ref_node 0 PULSE(0 {{vdd}} {rises[0]:.4f}n 20p 20p 1.98n 4n)",
        "Vck  ck_node  0 PULSE(0 {vdd} 0.05n 10p 10p 118p 256p)",
        "Vlow low_node 0 0",
        *preroll.logic_lines(sources, stimulus),
        "",
        f".tran 2p {STOP_NS}n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata preroll_wave.txt " + " ".join(COLUMNS),
        "echo preroll run complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_preroll(folder, setup=None, close_fall_ns=None):
    setup = setup or LoopSetup()
    rises = reference_rises(CLOSE_EDGE + 1)
    fall = close_fall_ns if close_fall_ns is not None else float(rises[CLOSE_EDGE]) - TREF * 1e9 / 2
    events = preroll.preroll(setup, BAND, fall, float(rises[CLOSE_EDGE - 1]) + 0.02)
    (folder / "preroll.txt").write_text(events.text)
    sources = {name: "low_node" for name in preroll.ANALOG_NODES}
    sources.update({"d_ref": "ref_node", "d_ck": "ck_node"})
    deck = folder / "preroll.sp"
    deck.write_text(deck_text(setup, sources, "preroll.txt"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "preroll run complete" in log, log
    assert not re.search(r"^Error", log, re.MULTILINE | re.IGNORECASE), log
    return measure.load_wrdata(folder / "preroll_wave.txt", COLUMNS)


def rises_of(wave, name):
    return measure.crossings(wave["time"], wave[f"v({name})"], VDD / 2, "rise")


def falls_of(wave, name):
    return measure.crossings(wave["time"], wave[f"v({name})"], VDD / 2, "fall")


def word_at(wave, prefix, width, time_s, inverted=False):
    code = 0
    for bit in range(width):
        level = np.interp(time_s, wave["time"], wave[f"v({prefix}{bit})"]) > VDD / 2
        code |= (int(level) ^ int(inverted)) << bit
    return code


def test_vector_order(library):
    def vectors(header):
        return [(name, int(msb)) for name, msb in
                re.findall(r"VL_DATA\(\w*,(\w+),(\d+),0\)", header.read_text())]
    assert library.exists()
    assert vectors(HEADERS / "inputs.h") == [("din", 27)]
    assert vectors(HEADERS / "outputs.h") == [("dout_status", 15), ("dout_core", 31)]


def test_preroll_reaches_close_and_release(library, tmp_path):
    wave = run_preroll(tmp_path)
    ref_falls = falls_of(wave, "ref_node")
    ref_rises = rises_of(wave, "ref_node")
    close_fall = ref_falls[0]
    release_rise = ref_rises[CLOSE_EDGE]

    # Band from the override before the pre-roll
    assert word_at(wave, "lband_n", 6, 0.5e-9, inverted=True) == BAND

    # Close request and preset on the first falling edge of the deck's reference
    close = rises_of(wave, "lclose")
    assert close.size == 1
    assert 0 < close[0] - close_fall < 50e-12
    preset_on = rises_of(wave, "lpreset")
    preset_off = falls_of(wave, "lpreset")
    assert preset_on.size == 1 and preset_off.size == 1
    assert 0 < preset_off[0] - close_fall < 50e-12
    assert word_at(wave, "lstate", 4, close_fall - 50e-12) == preroll.STATE_CLOSE

    # Release: pfd_rst_n and cp_en on the falling edge after rising edge k,
    # div_rst_n on the first VCO edge after k
    for name in ("lpfd_rst_n", "lcp_en"):
        edges = rises_of(wave, name)
        assert edges.size == 1, name
        assert 0 < edges[0] - (release_rise + TREF / 2) < 60e-12, name
    ck = rises_of(wave, "ck_node")
    first_ck = ck[ck > release_rise][0]
    div = rises_of(wave, "ldiv_rst_n")
    assert div.size == 1
    assert 0 < div[0] - first_ck < 50e-12

    # LOCK on the falling edge after that
    lock_entry = ref_falls[2]
    assert word_at(wave, "lstate", 4, lock_entry - 50e-12) == preroll.STATE_CLOSE
    assert word_at(wave, "lstate", 4, lock_entry + 100e-12) == preroll.STATE_LOCK

    # Cell code in range once the PFDs are free
    assert 4 <= word_at(wave, "mcode", 4, release_rise + TREF) <= 12


def test_preroll_one_edge_late_misses(library, tmp_path):
    # A handover one reference cycle later moves the close request off the
    # first edge, which the release check must see
    wave = run_preroll(tmp_path, close_fall_ns=float(reference_rises(3)[2]) - TREF * 1e9 / 2)
    close = rises_of(wave, "lclose")
    assert close.size == 1
    assert not 0 < close[0] - falls_of(wave, "ref_node")[0] < 50e-12
