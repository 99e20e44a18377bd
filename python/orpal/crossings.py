#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    block benches at the corner crossings
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = "signoff/orpal.toml"
REPORT = ROOT / "doc" / "crossings.rst"

BENCHES = ("bias", "osc", "clkbuf", "divider", "delay_cell", "swap_mux", "retimer",
           "pfd", "cp_cell", "loop_filter", "vctrl_monitor", "track_dac")


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    settings: tuple
    about: str


# Transistors at one end, temperature, supply or passives at the other
CROSSINGS = (
    Crossing("slow_cold", "ss", (("temp", "-40"),),
             "slow devices at -40 C, supply 0.665 V, passives 1.2"),
    Crossing("fast_hot_low", "ff", (("temp", "105"), ("vdd", "0.665")),
             "fast devices at 105 C and 0.665 V, passives 0.8"),
    Crossing("slow_passives_low", "ss", (("rfac", "0.8"), ("cfac", "0.8")),
             "slow devices at 105 C and 0.665 V, passives 0.8"),
    Crossing("fast_passives_high", "ff", (("rfac", "1.2"), ("cfac", "1.2")),
             "fast devices at -40 C and 0.735 V, passives 1.2"),
)

ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<rest>.*)$")


class CrossingError(Exception):
    """A run whose output cannot be read."""


@dataclasses.dataclass
class Result:
    bench: str
    crossing: Crossing
    rows: list
    error: str = ""
    cpu_s: float = 0.0
    commit: str = ""

    @property
    def missed(self):
        return [row for row in self.rows if not row[1].startswith("met")]


def deck_parameters(bench):
    """Passive scales that a bench's deck names, as signoff allows --at only for those."""
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.exists():
        raise CrossingError(f"bench deck {deck} is missing")
    text = deck.read_text()
    return {name for name in ("rfac", "cfac") if re.search(r"\b" + name + r"\b", text)}


def settings_for(bench, crossing):
    """The crossing's settings, or None with the reason it cannot run."""
    named = deck_parameters(bench)
    wanted = [name for name, _ in crossing.settings if name in ("rfac", "cfac")]
    refused = [name for name in wanted if name not in named]
    if refused:
        return None, ("signoff sim refuses --at " + " and ".join(refused)
                      + " for a deck whose own text does not name it, though its blocks use it")
    return list(crossing.settings), ""


def parse_rows(text):
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise CrossingError(f"unparsed row line: {line}")
        rows.append((match["row"], match["status"], match["rest"]))
    return rows


def run_one(bench, crossing, folder):
    settings, reason = settings_for(bench, crossing)
    if settings is None:
        return Result(bench, crossing, [], error="not run: tool: " + reason)
    out = folder / f"{bench}_{crossing.name}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "-j", "1",
               "--out", str(out)]
    for name, value in settings:
        command += ["--at", f"{name}={value}"]
    log = folder / f"{bench}_{crossing.name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   text=True)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    done = subprocess.CompletedProcess(command, process.returncode, log.read_text(), "")
    last = (done.stdout.strip().splitlines() or [""])[-1]
    if "SIGNOFF ERROR" in done.stdout:
        return Result(bench, crossing, [], error=f"run failed (exit {done.returncode}): {last}",
                      cpu_s=cpu)
    try:
        rows = parse_rows(done.stdout)
    except CrossingError as error:
        return Result(bench, crossing, [], error=str(error), cpu_s=cpu)
    if not rows:
        return Result(bench, crossing, [], error=f"run printed no row (exit {done.returncode})",
                      cpu_s=cpu)
    # A missed or unmeasured row makes signoff sim exit 1; the rows say which
    return Result(bench, crossing, rows, cpu_s=cpu)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def save(result, folder):
    record = dataclasses.asdict(result)
    record["crossing"] = result.crossing.name
    (folder / f"{result.bench}_{result.crossing.name}.json").write_text(json.dumps(record, indent=1))


def load(folder):
    """Every result in the folder, from this run or an earlier one, in bench order."""
    by_name = {crossing.name: crossing for crossing in CROSSINGS}
    results = []
    for path in folder.glob("*.json"):
        record = json.loads(path.read_text())
        if record["crossing"] not in by_name or record["bench"] not in BENCHES:
            raise CrossingError(f"{path} names an unknown bench or crossing")
        record["crossing"] = by_name[record["crossing"]]
        record["rows"] = [tuple(row) for row in record["rows"]]
        results.append(Result(**record))
    order = {crossing.name: index for index, crossing in enumerate(CROSSINGS)}
    results.sort(key=lambda result: (BENCHES.index(result.bench), order[result.crossing.name]))
    return results


def write_report(results, path, folder):
    lines = [
        ".. Generated by python/orpal/crossings.py (make crossings); do not edit by hand.",
        "",
        "Corner crossings",
        "================",
        "",
        "Each block bench was run once at the crossings below by `make crossings`, on the "
        f"schematic, with its runs in {folder.relative_to(ROOT)} (not committed), at the commits "
        "that the results table names. A crossing takes one of the specification's corners and "
        "moves one or two settings to the other end of their range.",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Corner and moved settings",
        "     - Conditions",
    ]
    for crossing in CROSSINGS:
        moved = ", ".join(f"{name} = {value}" for name, value in crossing.settings)
        lines += [f"   * - {crossing.name}", f"     - {crossing.corner}, {moved}",
                  f"     - {crossing.about}"]
    lines += ["", "The table below gives, for each bench and crossing, its rows met and any row "
              "missed with its figure.", "", ".. list-table:: Results", "   :header-rows: 1", "",
              "   * - Bench", "     - Crossing", "     - Commit", "     - Rows met",
              "     - Missed or not run"]
    for result in results:
        if result.error:
            met, note = "none", result.error
        else:
            met = f"{len(result.rows) - len(result.missed)} of {len(result.rows)}"
            note = "; ".join(f"{row} {status}: {rest}" for row, status, rest in result.missed) or "none"
        lines += [f"   * - {result.bench}", f"     - {result.crossing.name}",
                  f"     - {result.commit}", f"     - {met}", f"     - {note}"]
    total = sum(result.cpu_s for result in results) / 60
    lines += ["", f"The runs took {total:.1f} CPU minutes in all.", ""]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    benches = args.bench or [bench for bench in BENCHES if (ROOT / "benches" / f"{bench}.sp").exists()]
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    head = commit()

    def job_run(job):
        result = run_one(job[0], job[1], folder)
        result.commit = head
        save(result, folder)
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(job_run, jobs))
    for result in results:
        state = result.error or f"{len(result.rows) - len(result.missed)}/{len(result.rows)} rows met"
        print(f"{result.bench:14s} {result.crossing.name:20s} {state}", flush=True)
        for row, status, rest in result.missed:
            print(f"    {row} {status}: {rest}")
    write_report(load(folder), pathlib.Path(args.report), folder)
    failed = [result for result in results
              if result.missed or (result.error and not result.error.startswith("not run"))]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
