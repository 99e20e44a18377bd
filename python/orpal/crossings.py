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
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = "signoff/orpal.toml"
CONFIG_NAME = "orpal_crossings.toml"
REPORT = ROOT / "doc" / "crossings.rst"

RUN_INPUTS = ("spice", "benches", "signoff", "python", "rtl", "sim")

CORNER_KEYS = ("process", "vdd", "temp")
PARAMETER_KEYS = ("rfac", "cfac", "cwire")


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    other: str
    moved: tuple


# One corner's transistors with another corner's temperature, supply or passives
CROSSINGS = (
    Crossing("slow_cold",          "ss", "ff", ("temp",)),
    Crossing("fast_hot_low",       "ff", "ss", ("temp", "vdd")),
    Crossing("slow_passives_low",  "ss", "ff", ("rfac", "cfac")),
    Crossing("fast_passives_high", "ff", "ss", ("rfac", "cfac")),
)

ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<rest>.*)$")
CLOSING_LINE = "Not a sign-off."


class CrossingError(Exception):
    """A configuration or run that cannot be read."""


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


# ----------------------------------------------------------------------------
# Crossings configuration
# ----------------------------------------------------------------------------

def read_config(path, seen=()):
    """Corners and benches of a configuration and of every file it includes."""
    path = ROOT / path
    if path in seen:
        raise CrossingError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    corners = list(data.get("corner", []))
    benches = list(data.get("bench", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_benches = read_config(name, seen + (path,))
        corners += more_corners
        benches += more_benches
    return corners, benches


def block_benches(benches):
    """Benches that run a deck, in the configuration's order."""
    return [bench["name"] for bench in benches if "deck" in bench]


def flatten(corner):
    values = {key: corner[key] for key in CORNER_KEYS}
    values.update(corner.get("params", {}))
    missing = [key for key in CORNER_KEYS + PARAMETER_KEYS if key not in values]
    if missing:
        raise CrossingError(f"corner {corner['name']} gives no " + ", ".join(missing))
    return values


def crossing_corner(crossing, corners):
    """The crossing's settings: its corner with the moved ones taken from the other corner."""
    by_name = {corner["name"]: corner for corner in corners}
    for name in (crossing.corner, crossing.other):
        if name not in by_name:
            raise CrossingError(f"crossing {crossing.name} names no corner {name}")
    values = flatten(by_name[crossing.corner])
    other = flatten(by_name[crossing.other])
    for key in crossing.moved:
        values[key] = other[key]
    return values


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def config_text(crossings, corners):
    lines = [
        "# " + "-" * 76,
        f"# {CONFIG_NAME}    block benches at the corner crossings",
        "# " + "-" * 76,
        "# Written by python/orpal/crossings.py (make crossings).",
        "",
        f'include = "{CONFIG}"',
    ]
    for crossing in crossings:
        values = crossing_corner(crossing, corners)
        params = ", ".join(f"{key} = {toml_value(values[key])}" for key in PARAMETER_KEYS)
        lines += [
            "",
            "[[corner]]",
            f'name    = "{crossing.name}"',
            f"process = {toml_value(values['process'])}",
            f"vdd     = {toml_value(values['vdd'])}",
            f"temp    = {toml_value(values['temp'])}",
            f"params  = {{{params}}}",
        ]
    return "\n".join(lines) + "\n"


def write_config(folder, corners):
    """Write the crossings configuration and have signoff read it."""
    path = folder / CONFIG_NAME
    path.write_text(config_text(CROSSINGS, corners))
    done = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise CrossingError(f"signoff validate {path} exited {done.returncode}: "
                            + (done.stdout + done.stderr).strip())
    return path


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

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


def run_one(config, bench, crossing, folder):
    out = folder / f"{bench}_{crossing.name}"
    command = ["signoff", "sim", str(config), bench, "--corner", crossing.name, "-j", "1",
               "--out", str(out)]
    log = folder / f"{bench}_{crossing.name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   text=True)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text()
    last = (text.strip().splitlines() or [""])[-1]

    if "SIGNOFF ERROR" in text:
        return Result(bench, crossing, [], error=f"run failed (exit {code}): {last}", cpu_s=cpu)
    try:
        rows = parse_rows(text)
    except CrossingError as error:
        return Result(bench, crossing, [], error=str(error), cpu_s=cpu)
    if not rows:
        return Result(bench, crossing, [], error=f"run printed no row (exit {code})", cpu_s=cpu)
    if not last.startswith(CLOSING_LINE):
        return Result(bench, crossing, rows, error=f"run did not finish (exit {code}): {last}",
                      cpu_s=cpu)

    # signoff sim exits 1 on a missed or unmeasured row, which the rows then show
    result = Result(bench, crossing, rows, cpu_s=cpu)
    if code != 0 and not result.missed:
        result.error = f"exit {code} with every row met: {last}"
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def commit():
    """HEAD, marked dirty when a file that the runs read differs from it."""
    done = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    head = done.stdout.strip() or "unknown"
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *RUN_INPUTS], cwd=ROOT)
    return head if changed.returncode == 0 else head + "-dirty"


def save(result, folder):
    record = dataclasses.asdict(result)
    record["crossing"] = result.crossing.name
    (folder / f"{result.bench}_{result.crossing.name}.json").write_text(json.dumps(record, indent=1))


def load(folder, benches):
    """Every result in the folder, from this run or an earlier one, in bench order."""
    by_name = {crossing.name: crossing for crossing in CROSSINGS}
    results = []
    for path in folder.glob("*.json"):
        record = json.loads(path.read_text())
        if record["crossing"] not in by_name or record["bench"] not in benches:
            raise CrossingError(f"{path} names an unknown bench or crossing")
        record["crossing"] = by_name[record["crossing"]]
        record["rows"] = [tuple(row) for row in record["rows"]]
        results.append(Result(**record))
    order = {crossing.name: index for index, crossing in enumerate(CROSSINGS)}
    results.sort(key=lambda result: (benches.index(result.bench), order[result.crossing.name]))
    return results


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def outcome(result):
    if result.error:
        met = f"{len(result.rows) - len(result.missed)} of {len(result.rows)}" if result.rows else "none"
        return met, result.error
    met = f"{len(result.rows) - len(result.missed)} of {len(result.rows)}"
    missed = "; ".join(f"{row} {status}: {rest}" for row, status, rest in result.missed)
    return met, missed or "none"


def write_report(results, corners, path, folder):
    config = (folder / CONFIG_NAME).relative_to(ROOT)
    runs = folder.relative_to(ROOT)
    lines = [
        ".. Generated by python/orpal/crossings.py (make crossings); do not edit by hand.",
        "",
        "Corner crossings",
        "================",
        "",
        "1. Crossings",
        "------------",
        "",
        "A crossing keeps the transistors of one of the specification's corners and takes one "
        "or two settings from the opposite corner. Each crossing is written as a corner of "
        f"{config}, a configuration that includes {CONFIG} and adds nothing but these corners, "
        "so it holds the same cells, benches and rows. signoff validate reads the file before "
        "any run.",
        "",
        "The crossings are declared as corners because signoff sim refuses --at rfac and "
        "--at cfac for a deck whose own text does not name them, although the cells that it "
        "supplies use them.",
        "",
        "The crossings are given in the table below.",
        "",
    ]
    header = ["Crossing", "Corner", "Taken from", "Supply (V)", "Temperature (C)",
              "rfac", "cfac", "cwire (F)"]
    rows = []
    for crossing in CROSSINGS:
        values = crossing_corner(crossing, corners)
        rows.append([crossing.name, crossing.corner,
                     " and ".join(crossing.moved) + f" of {crossing.other}",
                     values["vdd"], values["temp"], values["rfac"], values["cfac"],
                     values["cwire"]])
    lines += table("Crossings", header, rows)

    lines += [
        "2. Results",
        "----------",
        "",
        "Each block bench was run once at each crossing, on the schematic, by signoff sim on "
        f"that configuration, which judges each figure that a row of {CONFIG} reads, the "
        "specification's limits included. This page is written by make crossings "
        f"from the runs kept in {runs}, which are not committed. A commit marked dirty had "
        "uncommitted changes to the circuits, benches or scripts when the run was made.",
        "",
        "The results for each bench and crossing are given in the table below, with every "
        "row missed and its figure.",
        "",
    ]
    header = ["Bench", "Crossing", "Commit", "CPU minutes", "Rows met", "Missed or not run"]
    rows = []
    for result in results:
        met, note = outcome(result)
        rows.append([result.bench, result.crossing.name, result.commit,
                     f"{result.cpu_s / 60:.1f}", met, note])
    lines += table("Results", header, rows)
    total = sum(result.cpu_s for result in results) / 60
    lines += [f"The runs took {total:.1f} CPU minutes in all.", ""]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--report-only", action="store_true",
                        help="rewrite the report from the runs already in --out")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corners, bench_entries = read_config(CONFIG)
        benches = block_benches(bench_entries)
        config = write_config(folder, corners)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    chosen = args.bench or benches
    names = args.crossing or [crossing.name for crossing in CROSSINGS]
    unknown = ([bench for bench in chosen if bench not in benches]
               + [name for name in names if name not in {c.name for c in CROSSINGS}])
    if unknown:
        print("crossings: no block bench or crossing named " + ", ".join(unknown), file=sys.stderr)
        return 2
    jobs = [(bench, crossing) for bench in chosen for crossing in CROSSINGS
            if crossing.name in names]
    if args.report_only:
        write_report(load(folder, benches), corners, pathlib.Path(args.report), folder)
        return 0
    head = commit()

    def job_run(job):
        result = run_one(config, job[0], job[1], folder)
        result.commit = head
        save(result, folder)
        return result

    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for result in pool.map(job_run, jobs):
            results.append(result)
            state = result.error or f"{len(result.rows) - len(result.missed)}/{len(result.rows)} rows met"
            print(f"{result.bench:14s} {result.crossing.name:20s} {result.cpu_s / 60:5.1f} min  {state}",
                  flush=True)
            for row, status, rest in result.missed:
                print(f"    {row} {status}: {rest}", flush=True)
    write_report(load(folder, benches), corners, pathlib.Path(args.report), folder)
    failed = [result for result in results if result.missed or result.error]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
