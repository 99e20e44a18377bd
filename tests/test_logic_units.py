# ----------------------------------------------------------------------------
# test_logic_units.py    self-checking testbenches of the logic modules
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "cases" / "logic_units_tb.sv"

# Checks each testbench must report
CHECKS = {"tb_vco_counter": 12, "tb_lock_detect": 8, "tb_sequence": 43, "tb_random": 1}

# One slip a designer could make in each module, which its testbench must find
MUTATIONS = {
    "tb_vco_counter": ("vco_counter.sv", "gray      <= binary_next ^ (binary_next >> 1);",
                       "gray      <= binary_next;"),
    "tb_lock_detect": ("lock_detect.sv", "LOCK_CYCLES      = 7'd64;", "LOCK_CYCLES      = 7'd63;"),
    "tb_sequence": ("sequencer.sv", "PRESET_CYCLES = 12'd50;", "PRESET_CYCLES = 12'd49;"),
    "tb_random": ("orpal_logic.sv", "assign preset = preset_request && !cp_en;",
                  "assign preset = preset_request;"),
}


def run(top, rtl_dir, folder):
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{rtl_dir}", "-s", top, "-o", str(image),
                    *map(str, sorted(rtl_dir.glob("*.sv"))), str(TESTBENCH)],
                   check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(failures) == 1, result.stdout
    return int(failures[0]), result.stdout


@pytest.mark.parametrize("top", sorted(CHECKS))
def test_unit_testbench(top, tmp_path):
    failures, log = run(top, ROOT / "rtl", tmp_path)
    assert failures == 0, log
    assert len(re.findall(r"^check ", log, re.MULTILINE)) == CHECKS[top], log


@pytest.mark.parametrize("top", sorted(MUTATIONS))
def test_unit_testbench_finds_slip(top, tmp_path):
    name, good, bad = MUTATIONS[top]
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    text = (copy / name).read_text()
    assert text.count(good) == 1
    (copy / name).write_text(text.replace(good, bad))
    failures, log = run(top, copy, tmp_path)
    assert failures >= 1, log
