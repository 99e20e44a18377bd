#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    logic bench around the model, and the reset test
# ----------------------------------------------------------------------------

import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from orpal import logic_bench, logic_reset  # noqa: E402


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failed = False

    # Reset test
    try:
        count, log = logic_reset.run_reset_test(folder=folder)
    except logic_reset.LogicResetError as error:
        print(f"logic reset test failed: {error}", file=sys.stderr)
        failed = True
    else:
        for line in log.splitlines():
            if line.startswith("unknown "):
                print(f"# {line}")
        print(f"unknown_outputs = {count}", flush=True)

    # Cases around the model
    result = logic_bench.run(folder / "bench")
    for line in logic_bench.report(result):
        print(line, flush=True)
    if result.error:
        print(f"logic bench failed: {result.error}", file=sys.stderr)
        failed = True

    print(f"cpu_minutes = {cpu_seconds() / 60:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
