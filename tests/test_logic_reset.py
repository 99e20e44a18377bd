# ----------------------------------------------------------------------------
# test_logic_reset.py    unknown outputs of the logic after reset
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

from orpal import logic_reset
from orpal.logic_reset import LogicResetError

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "logic_band_reset.patch"


def rtl_copy(tmp_path, patch=None):
    """A copy of rtl/ in tmp_path, with a patch applied if given."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path,
                       check=True, capture_output=True, timeout=30)
    return tmp_path / "rtl"


def test_committed_rtl_has_no_unknown_output():
    count, log = logic_reset.run_reset_test()
    assert count == 0, log


def test_register_left_out_of_reset_is_counted(tmp_path):
    assert FAULT.read_text().splitlines()[3].startswith("# Deliberate test bug")
    count, log = logic_reset.run_reset_test(rtl_copy(tmp_path, FAULT))
    # Six band bits and BAND_TRIM[5:0], in reset and after it, on both instances
    assert count == 48, log
    assert "unknown in_reset vco_stopped band[5]" in log


def test_broken_runs_raise(tmp_path):
    # A syntax error in the RTL
    broken = rtl_copy(tmp_path / "syntax")
    source = broken / "track.sv"
    source.write_text(source.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(LogicResetError, match="iverilog failed"):
        logic_reset.unknown_outputs(broken)

    # A testbench that ends without its final count, or lists too few bits
    text = logic_reset.TESTBENCH.read_text()
    silent = tmp_path / "silent_tb.sv"
    silent.write_text(text.replace('$display("unknown_outputs = %0d", unknown);', ""))
    with pytest.raises(LogicResetError, match="final line"):
        logic_reset.unknown_outputs(testbench=silent)
    wrong = tmp_path / "wrong_tb.sv"
    wrong.write_text(text.replace('"unknown_outputs = %0d", unknown', '"unknown_outputs = %0d", 3'))
    with pytest.raises(LogicResetError, match="final count 3"):
        logic_reset.unknown_outputs(testbench=wrong)

    # A crash, and no sources
    crash = tmp_path / "crash_tb.sv"
    crash.write_text(text.replace("        unknown  = 0;", '        $fatal(1, "crash");'))
    with pytest.raises(LogicResetError):
        logic_reset.unknown_outputs(testbench=crash)
    with pytest.raises(LogicResetError, match="no SystemVerilog"):
        logic_reset.unknown_outputs(tmp_path / "empty")
