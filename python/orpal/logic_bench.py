# ----------------------------------------------------------------------------
# logic_bench.py    runs the cocotb logic bench and reads its cases
# ----------------------------------------------------------------------------

import dataclasses
import importlib.util
import json
import os
import pathlib
import re
import resource
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "logic"
TOPLEVEL = "orpal_logic_bench"
TEST_MODULE = "test_orpal_logic"
RESULTS = "logic_results.jsonl"


class LogicBenchError(Exception):
    """A bench that cannot be built or run."""


@dataclasses.dataclass
class CaseOutcome:
    name: str
    passed: bool
    detail: str
    figures: dict = dataclasses.field(default_factory=dict)
    cycles: int = 0


@dataclasses.dataclass
class BenchResult:
    failures: int
    cases: list
    cpu_seconds: float
    error: str = ""


def case_names():
    spec = importlib.util.spec_from_file_location("logic_cases", BENCH / "logic_cases.py")
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    return cases.case_names()


def rtl_sources():
    """Every module in rtl/ but the co-simulation wrapper, which would be a second top."""
    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "orpal_loop_cosim.sv")
    if not any(path.name == "orpal_logic.sv" for path in sources):
        raise LogicBenchError("rtl/orpal_logic.sv is missing")
    return sources


def read_results(path, names):
    """Outcome of every named case; a case with no line in the file fails."""
    found = {}
    if path.exists():
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            try:
                entry = json.loads(line)
                name, outcome = entry["case"], entry["outcome"]
            except (ValueError, KeyError, TypeError):
                found[f"line {number}"] = CaseOutcome(f"line {number}", False, "unreadable result line")
                continue
            found[name] = CaseOutcome(name, outcome == "pass", str(entry.get("detail", "")),
                                      entry.get("figures", {}), int(entry.get("cycles", 0)))
    cases = []
    for name in names:
        cases.append(found.pop(name, None) or CaseOutcome(name, False, "no outcome in the results file"))
    cases.extend(found.values())
    return cases


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(folder, cases=None):
    """Builds and runs the bench in `folder`; failures, case outcomes and CPU seconds.

    `cases` picks some case names, the long ones among them; every case but
    the long ones runs when it is None. A build
    error, a crash or a missing result counts each case without an outcome as
    a failure.
    """
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = list(cases) if cases else case_names()
    results = folder / RESULTS
    results.unlink(missing_ok=True)
    started = _cpu()
    error = ""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        error = "iverilog or vvp is not on PATH"
    else:
        runner = get_runner("icarus")
        try:
            runner.build(sources=[*rtl_sources(), BENCH / f"{TOPLEVEL}.sv"],
                         includes=[ROOT / "rtl"], hdl_toplevel=TOPLEVEL,
                         build_dir=folder / "build", build_args=["-g2012"],
                         timescale=("1ps", "1fs"), always=True,
                         log_file=folder / "build.log")
            # The runner hands its own sys.path to the simulator as PYTHONPATH
            for path in (str(ROOT / "python"), str(BENCH)):
                if path not in sys.path:
                    sys.path.insert(0, path)
            pick = r"\.(" + "|".join(re.escape(name) for name in names) + ")$"
            environment = {"ORPAL_LOGIC_RESULTS": str(results), "OMP_NUM_THREADS": "1"}
            runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=folder / "build",
                        test_dir=folder, test_filter=pick,
                        extra_env=environment, seed=1, log_file=folder / "sim.log",
                        results_xml=str(folder / "results.xml"))
        except (LogicBenchError, OSError, SystemExit, Exception) as failure:
            error = f"{type(failure).__name__}: {failure}"
    outcomes = read_results(results, names)
    failures = sum(not outcome.passed for outcome in outcomes)
    return BenchResult(failures, outcomes, _cpu() - started, error)


def report(result):
    """Lines of the bench's case outcomes and, unless it failed to run, its figures."""
    lines = [f"# {case.name:34s} {'pass' if case.passed else 'FAIL'}  {case.detail}"
             for case in result.cases]
    if not result.error:
        lines += [f"failures = {result.failures}", f"cases = {len(result.cases)}"]
    return lines


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments:
        print("usage: logic_bench.py FOLDER [CASE ...]", file=sys.stderr)
        return 2
    wall = time.monotonic()
    result = run(arguments[0], arguments[1:] or None)
    for line in report(result):
        print(line)
    if result.error:
        print(f"# bench error: {result.error}")
    print(f"cpu_minutes = {result.cpu_seconds / 60:.3f}")
    print(f"# wall {time.monotonic() - wall:.1f} s")
    return 0 if result.failures == 0 and not result.error else 1


if __name__ == "__main__":
    sys.exit(main())
