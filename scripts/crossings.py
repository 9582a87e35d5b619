#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/mystic_tick.toml"
VENV = ROOT / "build" / "venv" / "bin"
sys.path.insert(0, str(ROOT))

from mystic_tick import values_csv  # noqa: E402

# CROSSINGS
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=0.665, temp=-40, cap_scale=1.15),
    "ff_hot": dict(process="ff", vdd=0.665, temp=125, cap_scale=0.85),
    "ff_heavy": dict(process="ff", vdd=0.735, temp=-40, cap_scale=1.15),
    "ss_light": dict(process="ss", vdd=0.665, temp=125, cap_scale=0.85),
}

# Longest first, so the short benches fill the cores at the end.
BENCHES = ("sampler", "model", "dco", "buffer")


ReportError = values_csv.ValuesError


def run_name(crossing, bench):
    return f"{crossing}_{bench}"


def command(crossing, bench, out):
    point = CROSSINGS[crossing]
    return ["signoff", "sim", CONFIG, bench, "--corner", point["process"],
            "--at", f"temp={point['temp']}", "--at", f"vdd={point['vdd']}",
            "--at", f"cap_scale={point['cap_scale']}", "--out", str(out)]


# RUNS

def tree_commit(tree):
    return subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"],
                          check=True, capture_output=True, text=True).stdout.strip()


def run_one(crossing, bench, tree, folder, cpus, commit):
    name = run_name(crossing, bench)
    out = folder / name
    record = folder / f"{name}.run"
    record.unlink(missing_ok=True)
    argv = command(crossing, bench, out)
    env = dict(os.environ, PATH=f"{VENV}:{os.environ['PATH']}")
    started = time.time()
    # The benches start their own workers from the machine's core count, so the whole run
    # is held to our cores by affinity instead.
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(argv, cwd=tree, env=env, stdout=log, stderr=subprocess.STDOUT,
                              preexec_fn=lambda: os.sched_setaffinity(0, cpus)).returncode
    record.write_text(f"commit = {commit}\ntree = {tree}\nexit = {code}\n"
                      f"wall_minutes = {(time.time() - started) / 60:.1f}\n"
                      f"command = {' '.join(argv)}\n")
    print(f"{name}: exit {code}", flush=True)
    return code


def run_all(tree, folder, jobs, cpus, crossings, benches):
    folder.mkdir(parents=True, exist_ok=True)
    commit = tree_commit(tree)
    # Figures from a tree with edits in progress belong to no commit, so they say so.
    if subprocess.run(["git", "-C", str(tree), "status", "--porcelain", "--untracked-files=no"],
                      check=True, capture_output=True, text=True).stdout.strip():
        commit += "-modified"
    work = [(c, b) for b in benches for c in crossings]
    with ThreadPoolExecutor(jobs) as pool:
        codes = list(pool.map(lambda job: run_one(*job, tree, folder, cpus, commit), work))
    return sum(code != 0 for code in codes)


# RUN FOLDERS

FINDINGS = "Findings\n--------\n"
FIGURE = re.compile(r"^([A-Za-z_][\w.+-]*) = (.*)$")
PROCESS = re.compile(r"(?im)^\.include\s+\S*7nm_(\w+)\.pm\b")
SETTINGS = {
    "temp": re.compile(r"(?im)^\.temp\s+(\S+)"),
    "vdd": re.compile(r"(?im)^\.param\s+vdd\s*=\s*(\S+)"),
    "cap_scale": re.compile(r"(?im)^\.param\s+cap_scale\s*=\s*(\S+)"),
}


@dataclass
class Run:
    crossing: str
    bench: str
    commit: str
    exit: int
    netlist: str
    values: dict
    figures: dict = field(default_factory=dict)


def read_record(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    record = {}
    for line in path.read_text().splitlines():
        key, equals, value = line.partition(" = ")
        if not equals:
            raise ReportError(f"{path}: line {line!r} does not parse")
        record[key] = value
    if not re.fullmatch(r"[0-9a-f]{7,40}(-modified)?", record.get("commit", "")):
        raise ReportError(f"{path}: no commit")
    if not re.fullmatch(r"-?\d+", record.get("exit", "")):
        raise ReportError(f"{path}: no exit code")
    return record


def read_values(path):
    """Rows of signoff's values.csv as name: (where, value, unit, netlist)."""
    rows = {}
    for name, where, value, unit, netlist in values_csv.read(path):
        if name in rows:
            raise ReportError(f"{path}: row {name} is repeated")
        rows[name] = (where, value, unit, netlist)
    return rows


def read_figures(path):
    """Figures printed by a bench as 'name = number [number ...]'; other lines are notes."""
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text()
    if "Traceback (most recent call last)" in text:
        raise ReportError(f"{path}: the bench crashed")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            numbers = [float(word) for word in match.group(2).split()]
        except ValueError:
            raise ReportError(f"{path}: figure line {line!r} does not parse") from None
        if not numbers:
            raise ReportError(f"{path}: figure {match.group(1)} has no value")
        figures[match.group(1)] = numbers[0] if len(numbers) == 1 else numbers
    # Every bench prints cpu_minutes last, so its absence means a cut-off run.
    if "cpu_minutes" not in figures:
        raise ReportError(f"{path}: no cpu_minutes, the bench did not finish")
    return figures


def check_header(path, point):
    """The run's model header must be the crossing's process, temperature, supply and scale."""
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text()
    process = PROCESS.search(text)
    if not process or process.group(1).lower() != point["process"]:
        raise ReportError(f"{path}: model is not process {point['process']}")
    for name, pattern in SETTINGS.items():
        found = pattern.search(text)
        if not found or not math.isclose(float(found.group(1)), point[name], abs_tol=1e-9):
            raise ReportError(f"{path}: {name} is not {point[name]}")


def read_run(folder, crossing, bench):
    name = run_name(crossing, bench)
    record = read_record(folder / f"{name}.run")
    spec = folder / name / "spec"
    values = read_values(spec / "values.csv")
    points = sorted((spec / bench).glob("*/command.log"))
    if len(points) != 1:
        raise ReportError(f"{spec / bench}: {len(points)} command logs, expected 1")
    check_header(points[0].parent / "header.spice", CROSSINGS[crossing])
    netlists = {row[3] for row in values.values()}
    if len(netlists) != 1:
        raise ReportError(f"{spec}: rows on {', '.join(sorted(netlists))}")
    return Run(crossing, bench, record["commit"], int(record["exit"]), netlists.pop(),
               values, read_figures(points[0]))


# LIMITS

def read_limits(tree):
    """The [[spec]] rows of the project file and the limits file it includes."""
    project = Path(tree) / CONFIG
    if not project.is_file():
        raise ReportError(f"{project}: missing")
    config = tomllib.loads(project.read_text())
    rows = list(config.get("spec", []))
    if "include" in config:
        rows += tomllib.loads((Path(tree) / config["include"]).read_text()).get("spec", [])
    return {row["name"]: row for row in rows}


def bench_rows(limits, bench):
    """Rows a bench is judged on at a crossing: its own, less those held to named corners."""
    return sorted(name for name, row in limits.items()
                  if row["figure"].split(".")[0] == bench and "corners" not in row)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return text + (" (stretch)" if row.get("stretch") else "")


def met(row, value):
    return (row.get("min") is None or value >= row["min"]) and \
        (row.get("max") is None or value <= row["max"])


def judge(run, limits):
    """(row, value, limit, met) for every row of the run, checked against its printed figure."""
    expected = bench_rows(limits, run.bench)
    if sorted(run.values) != expected:
        raise ReportError(f"{run.crossing} {run.bench}: rows {sorted(run.values)}, "
                          f"expected {expected}")
    judged = []
    for name in expected:
        row = limits[name]
        value = run.values[name][1]
        figure = run.figures.get(row["figure"].split(".", 1)[1])
        if not isinstance(figure, float) or not math.isclose(figure, value, rel_tol=1e-3,
                                                             abs_tol=1e-9):
            raise ReportError(f"{run.crossing} {run.bench}: row {name} is {value}, "
                              f"the log says {figure}")
        judged.append((name, value, row, met(row, value)))
    if run.exit != 0 and all(ok for *_, ok in judged):
        raise ReportError(f"{run.crossing} {run.bench}: exit {run.exit} with every row met")
    return judged


# REPORT

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule, ""])


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def number(value):
    if isinstance(value, list):
        return f"{len(value)} values, {min(value):.4g} to {max(value):.4g}"
    return f"{value:.4g}"


def report(runs, limits, crossings, benches, left_out=()):
    """Text of the crossings note from the parsed runs."""
    judged = {(run.crossing, run.bench): judge(run, limits) for run in runs}
    by_key = {(run.crossing, run.bench): run for run in runs}
    commits = sorted({run.commit for run in runs})

    rows, misses, stretches = [], [], []
    for crossing in crossings:
        for bench in benches:
            if (crossing, bench) in left_out:
                continue
            run = by_key[crossing, bench]
            for name, value, row, ok in judged[crossing, bench]:
                unit = row.get("unit", "")
                shown = f"{value:.4g} {unit}".strip()
                rows.append((crossing, name, shown, limit_text(row), "met" if ok else "missed",
                             f"{bench}, {run.commit}, {run.netlist}"))
                if not ok:
                    (stretches if row.get("stretch") else misses).append(
                        f"* {name} at {crossing}: {shown}, limit {limit_text(row)} "
                        f"({row['figure']}).")

    points = [(name, CROSSINGS[name]["process"], f"{CROSSINGS[name]['vdd']:g}",
               f"{CROSSINGS[name]['temp']:g}", f"{CROSSINGS[name]['cap_scale']:g}")
              for name in crossings]
    intro = (
        "The specification's corners pair the slow process with the low supply, heat and "
        "heavy passives, and the fast process with the high supply, cold and light passives. "
        "Its ranges also allow crossings of these. We run the shortest bench of every block "
        "once at each crossing below, outside CI, to find a row that holds only because the "
        "corners pair their extremes. The crossings are slow and cold, fast and hot at the low "
        "supply, and the two cases of passives against transistors (fast devices with heavy "
        "capacitors, slow devices with light ones).")
    method = (
        "Each run is ``signoff sim signoff/mystic_tick.toml <bench> --corner <process> "
        "--at temp=<temp> --at vdd=<vdd> --at cap_scale=<cap_scale>``, on the schematics of "
        f"commit {', '.join(commits)}. The script checks that the model header "
        "of every run names the crossing's process, temperature, supply and scale. "
        f"We ran the {words(benches)} bench{'es' if len(benches) > 1 else ''}. The loop bench is not a block bench and was "
        "not run. The tdc bench (mismatch seeds) and the logic bench (RTL, no corner) were "
        "not run either. The model bench gives the nominal TDC edges.")
    left_benches = [bench for bench in BENCHES if bench not in benches]
    left_crossings = [crossing for crossing in CROSSINGS if crossing not in crossings]
    if left_benches:
        method += f" This note leaves out the {words(left_benches)} bench runs."
    if left_crossings:
        method += f" This note leaves out the runs at {words(left_crossings)}."
    for bench in benches:
        missing = [crossing for crossing in crossings if (crossing, bench) in left_out]
        if missing:
            method += f" The {bench} bench was not run at {words(missing)}."
    text = [
        ".. Generated by scripts/crossings.py from the runs in build/crossings. The Findings",
        "   section at the end is written by hand and kept when the note is written again.",
        "",
        "Corner crossings",
        "================",
        "",
        textwrap.fill(intro, 88),
        "",
        table(("Crossing", "Process", "VDD (V)", "Temp (C)", "cap_scale"), points),
        textwrap.fill(method, 88, break_on_hyphens=False),
        "",
    ]
    text += [
        "Rows",
        "----",
        "",
        table(("Crossing", "Row", "Value", "Limit", "Result", "Run"), rows),
    ]
    if misses:
        text += ["These rows were missed:", ""] + misses + [""]
    else:
        text += ["Every row that gates was met in these runs.", ""]
    if stretches:
        text += ["These stretch rows, which gate nothing, were not met:", ""] + stretches + [""]

    text += ["Other figures", "-------------", "",
             "The benches print these figures as well. They have no row at a crossing.", ""]
    for bench in benches:
        judged_figures = {limits[name]["figure"].split(".", 1)[1]
                          for name in bench_rows(limits, bench)}
        names = []
        for crossing in crossings:
            if (crossing, bench) not in left_out:
                names += [name for name in by_key[crossing, bench].figures
                          if name not in names and name not in judged_figures]

        def cell(crossing, name):
            if (crossing, bench) in left_out:
                return "not run"
            figures = by_key[crossing, bench].figures
            return number(figures[name]) if name in figures else "not printed"

        lines = [(f"{bench}.{name}",) + tuple(cell(crossing, name) for crossing in crossings)
                 for name in names]
        text.append(table(("Figure",) + tuple(crossings), lines))
    return "\n".join(text).rstrip() + "\n", misses


def write_report(tree, folder, target, crossings, benches, left_out=()):
    """The note from the run folders; every run that is not named in left_out must be there."""
    limits = read_limits(tree)
    runs = [read_run(folder, crossing, bench) for crossing in crossings for bench in benches
            if (crossing, bench) not in left_out]
    text, misses = report(runs, limits, crossings, benches, left_out)
    # The findings are written by hand, so a rewrite keeps them.
    target = Path(target)
    if target.exists() and FINDINGS in target.read_text():
        text += "\n" + FINDINGS + target.read_text().split(FINDINGS, 1)[1]
    target.write_text(text)
    print(f"{target}: {len(misses)} rows missed", flush=True)
    return misses


def default_cpus(cores):
    available = sorted(os.sched_getaffinity(0))
    return set(available[-cores:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tree", type=Path, default=ROOT)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "crossings.rst")
    parser.add_argument("--report-only", action="store_true")
    parser.add_argument("--left-out", action="append", default=[], metavar="CROSSING:BENCH",
                        help="a run the note lists as not run")
    args = parser.parse_args()
    crossings = args.crossing or list(CROSSINGS)
    benches = args.bench or list(BENCHES)

    failed = 0
    if not args.report_only:
        failed = run_all(args.tree.resolve(), args.folder.resolve(), args.jobs,
                         default_cpus(args.cores), crossings, benches)
    try:
        left_out = [tuple(item.split(":")) for item in args.left_out]
        for item in left_out:
            if len(item) != 2 or item[0] not in crossings or item[1] not in benches:
                raise ReportError(f"--left-out {':'.join(item)} is not a run of this note")
        misses = write_report(args.tree, args.folder, args.report, crossings, benches, left_out)
    except ReportError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    # A note with a run left out is incomplete, so it fails like a missed row.
    return 1 if failed or misses or left_out else 0


if __name__ == "__main__":
    sys.exit(main())
