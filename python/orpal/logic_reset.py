# ----------------------------------------------------------------------------
# logic_reset.py    count of unknown logic outputs after reset
# ----------------------------------------------------------------------------
"""Run the reset testbench of orpal_logic in Icarus and return the count of
output bits left unknown (X or Z) in reset and a few cycles after it.

A compile error, a crash, a time-out or a log without the final count raises
LogicResetError, so that a broken run can never read as zero.
"""

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "tests" / "cases" / "logic_reset_tb.sv"
TOP = "tb_logic_reset"
TIMEOUT_S = 120

_FINAL = re.compile(r"^unknown_outputs = (\d+)\s*$", re.MULTILINE)


class LogicResetError(RuntimeError):
    """The reset testbench did not run to its final count."""


def run_reset_test(rtl_dir=ROOT / "rtl", testbench=TESTBENCH, folder=None):
    """Compile rtl_dir/*.sv with the testbench, run it, return (count, log)."""
    rtl_dir = pathlib.Path(rtl_dir)
    sources = sorted(rtl_dir.glob("*.sv"))
    if not sources:
        raise LogicResetError(f"no SystemVerilog sources in {rtl_dir}")
    if not pathlib.Path(testbench).is_file():
        raise LogicResetError(f"testbench {testbench} not found")

    with tempfile.TemporaryDirectory(dir=folder) as work:
        image = pathlib.Path(work) / "logic_reset.vvp"
        try:
            compiled = subprocess.run(
                ["iverilog", "-g2012", f"-I{rtl_dir}", "-s", TOP, "-o", str(image),
                 *map(str, sources), str(testbench)],
                capture_output=True, text=True, timeout=TIMEOUT_S,
            )
        except (OSError, subprocess.TimeoutExpired) as error:
            raise LogicResetError(f"iverilog did not run: {error}") from error
        if compiled.returncode != 0 or not image.is_file():
            raise LogicResetError("iverilog failed:\n" + compiled.stdout + compiled.stderr)

        try:
            result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                    timeout=TIMEOUT_S, cwd=work)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise LogicResetError(f"vvp did not run: {error}") from error

    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise LogicResetError(f"vvp exited with {result.returncode}:\n{log}")
    counts = _FINAL.findall(result.stdout)
    if len(counts) != 1:
        raise LogicResetError("no single final line 'unknown_outputs = N' in the log:\n" + log)
    count = int(counts[0])
    listed = sum(1 for line in result.stdout.splitlines() if line.startswith("unknown "))
    if listed != count:
        raise LogicResetError(f"final count {count} but {listed} unknown bits listed:\n{log}")
    return count, result.stdout


def unknown_outputs(rtl_dir=ROOT / "rtl", testbench=TESTBENCH):
    """Count of unknown output bits of orpal_logic after reset."""
    return run_reset_test(rtl_dir, testbench)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl")
    parser.add_argument("--testbench", type=pathlib.Path, default=TESTBENCH)
    args = parser.parse_args(argv)
    count, log = run_reset_test(args.rtl, args.testbench)
    for line in log.splitlines():
        if line.startswith("unknown "):
            print(line)
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
