#!/usr/bin/env python3
# =============================================================================
# wire2x.py : margins with every wire load doubled
# =============================================================================
"""Run the corner benches at wirek 1 and 2 and print how each row's margin moves.

Usage: wire2x.py [--pair NAME] [--run NAME] [--slots N] [--summary] [--plot PNG]
"""

import argparse
import csv
import json
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import crossed  # noqa: E402
from jardq import spice  # noqa: E402

PLAN = ROOT / "bench" / "wire2x.toml"
WORK = ROOT / "build" / "wire2x"
SLOTS = 4


class Wire2xError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float
    high: float
    unit: str
    corners: list

    def limit(self):
        return self.low if self.low is not None else self.high

    def bound(self):
        return f">= {self.low:g}" if self.low is not None else f"<= {self.high:g}"

    def margin(self, value):
        return value - self.low if self.low is not None else self.high - value


# =============================================================================
# Plan
# =============================================================================
def load_plan(path=PLAN):
    if not Path(path).is_file():
        raise Wire2xError(f"{path} is missing")
    try:
        data = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise Wire2xError(f"{path}: {error}") from None
    pairs = [(entry.get("single"), entry.get("double")) for entry in data.get("pair", [])]
    if not pairs:
        raise Wire2xError(f"{path} gives no pair")
    for single, double in pairs:
        one, two = spice.corner(single), spice.corner(double)
        if one.params.get("wirek") != 1.0 or two.params.get("wirek") != 2.0:
            raise Wire2xError(f"pair {single}/{double} is not wirek 1 against wirek 2")
        if (one.process, one.vdd, one.temp) != (two.process, two.vdd, two.temp) or \
                {key: value for key, value in one.params.items() if key != "wirek"} != \
                {key: value for key, value in two.params.items() if key != "wirek"}:
            raise Wire2xError(f"pair {single}/{double} differs in more than wirek")
    runs = data.get("run", [])
    if not runs:
        raise Wire2xError(f"{path} gives no run")
    for entry in runs:
        missing = {"name", "script", "benches"} - set(entry)
        if missing:
            raise Wire2xError(f"run {entry.get('name')!r} has no {', '.join(sorted(missing))}")
        if not (ROOT / entry["script"]).is_file():
            raise Wire2xError(f"run {entry['name']}: {entry['script']} is missing")
        if not 1 <= int(entry.get("slots", 1)) <= SLOTS:
            raise Wire2xError(f"run {entry['name']}: slots must be 1 to {SLOTS}")
    return pairs, runs


def rows_of(runs):
    """Rows of the specification whose figures the runs print."""
    if not spice.LIMITS.is_file():
        raise Wire2xError(f"{spice.LIMITS} is missing")
    benches = {bench for entry in runs for bench in entry["benches"]}
    found = []
    for entry in tomllib.loads(spice.LIMITS.read_text()).get("spec", []):
        bench, _, figure = entry["figure"].partition(".")
        if bench in benches:
            found.append(Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"),
                             entry.get("unit", ""), entry.get("corners", [])))
    if not found:
        raise Wire2xError("no row of the specification belongs to the runs")
    return found


def jobs_of(pairs, runs, chosen_pairs=None, chosen_runs=None):
    jobs = []
    for single, double in pairs:
        if chosen_pairs and single not in chosen_pairs:
            continue
        for entry in runs:
            if chosen_runs and entry["name"] not in chosen_runs:
                continue
            for corner in (single, double):
                jobs.append(crossed.Job(entry["name"], corner, "wire2x", ROOT / entry["script"],
                                        [str(word) for word in entry.get("args", [])], int(entry.get("slots", 1)),
                                        WORK / corner / entry["name"]))
    if not jobs:
        raise Wire2xError("the choice leaves no run")
    return jobs


def make_netlist():
    done = subprocess.run(["make", "--no-print-directory", "netlist"], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        raise Wire2xError("make netlist failed")
    print(f"netlists at {crossed.git('rev-parse', '--short', 'HEAD')}, "
          f"{len(crossed.git('status', '--porcelain', '--', 'design', 'spice', 'bench', 'model').splitlines())} "
          "design, spice, bench or model files differ from it")


# =============================================================================
# Table
# =============================================================================
def stored(jobs):
    results = {}
    for job in jobs:
        path = job.folder / "result.json"
        results[(job.corner, job.run)] = json.loads(path.read_text()) if path.is_file() else None
    return results


def figure(results, runs, corner, row):
    """A row's figure at a corner, or the reason it has none."""
    for entry in runs:
        if row.bench not in entry["benches"]:
            continue
        result = results.get((corner, entry["name"]))
        if result is None:
            return None, "not run"
        if result["exit"] != 0:
            return None, f"run failed: {result['error']}"
        value = result["figures"].get(row.figure)
        if not isinstance(value, (int, float)):
            return None, "not printed"
        return float(value), ""
    return None, "no run"


def table(pairs, runs, rows, results):
    """One line a row and pair: figures, margins, change and verdict."""
    lines = []
    for single, double in pairs:
        for row in rows:
            if row.corners and single not in row.corners:
                continue
            one, why_one = figure(results, runs, single, row)
            two, why_two = figure(results, runs, double, row)
            line = {"row": row.name, "figure": f"{row.bench}.{row.figure}", "unit": row.unit, "pair": single,
                    "limit": row.bound(), "value_wirek1": one, "value_wirek2": two, "margin_wirek1": None,
                    "margin_wirek2": None, "change": None, "verdict": ""}
            if one is None or two is None:
                line["verdict"] = f"missing: {why_one or why_two}"
            else:
                line.update(margin_wirek1=row.margin(one), margin_wirek2=row.margin(two), change=two - one)
                tenth = abs(row.limit()) / 10
                if line["margin_wirek1"] < 0 or line["margin_wirek2"] < 0:
                    line["verdict"] = "fails"
                elif line["margin_wirek2"] < tenth:
                    line["verdict"] = "margin under a tenth of the limit"
                else:
                    line["verdict"] = "ok"
            lines.append(line)
    return lines


def number(value, width=9):
    return f"{'-':>{width}s}" if value is None else f"{value:>{width}.4g}"


def print_table(lines, results, pairs):
    print("\n=== wire loads doubled: each row at wirek 1 and wirek 2")
    print(f"{'row':<18s} {'pair':<4s} {'limit':>9s} {'wirek 1':>9s} {'wirek 2':>9s} {'margin 1':>9s} "
          f"{'margin 2':>9s} {'change':>9s}  verdict")
    for line in lines:
        print(f"{line['row']:<18s} {line['pair']:<4s} {line['limit']:>9s} {number(line['value_wirek1'])} "
              f"{number(line['value_wirek2'])} {number(line['margin_wirek1'])} {number(line['margin_wirek2'])} "
              f"{number(line['change'])}  {line['verdict']}")

    print("\n=== simulated")
    for single, double in pairs:
        for corner in (single, double):
            lane = results.get((corner, "lane")) or {"figures": {}}
            offset = results.get((corner, "rx_offset")) or {"figures": {}}
            print(f"{corner:<10s} lane bits = {lane['figures'].get('bits_simulated', '-')}, "
                  f"rx_offset seeds = {offset['figures'].get('samples', '-')} DQ and "
                  f"{offset['figures'].get('dqs_samples', '-')} DQS")
    cpu = sum(result["cpu_s"] for result in results.values() if result)
    print(f"\ncpu_total_s = {cpu:.1f}")


def write_csv(lines, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as target:
        writer = csv.DictWriter(target, fieldnames=list(lines[0]))
        writer.writeheader()
        writer.writerows(lines)


def plot(lines, path):
    """Margin at wirek 2 over margin at wirek 1 for every row with a nonzero margin."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    shown = [line for line in lines if line["margin_wirek1"] not in (None, 0) and line["margin_wirek2"] is not None]
    labels = [f"{line['row']} ({line['pair']})" for line in shown]
    ratios = [line["margin_wirek2"] / line["margin_wirek1"] for line in shown]
    figure_, axis = plt.subplots(figsize=(7.0, 0.22 * len(shown) + 1.0), dpi=90)
    axis.barh(range(len(shown)), ratios, color=["tab:red" if ratio < 1 else "tab:blue" for ratio in ratios])
    axis.axvline(1.0, color="k", lw=0.6)
    axis.set_yticks(range(len(shown)), labels, fontsize=7)
    axis.invert_yaxis()
    axis.set_xlabel("margin at wirek 2 / margin at wirek 1 (ratio, no unit)", fontsize=8)
    axis.set_ylabel("specification row (pair)", fontsize=8)
    axis.tick_params(axis="x", labelsize=7)
    figure_.suptitle("margin to each row's limit with every wire load doubled", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


# =============================================================================
# Entry
# =============================================================================
def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--pair", action="append", help="wirek 1 corner of a pair to run, repeatable")
    parser.add_argument("--run", action="append", help="run of the plan to make, repeatable")
    parser.add_argument("--slots", type=int, choices=range(1, SLOTS + 1), default=SLOTS,
                        help=f"ngspice processes at one time (default {SLOTS})")
    parser.add_argument("--summary", action="store_true", help="print the table of the stored results, run nothing")
    parser.add_argument("--plot", help="write the margin chart here")
    options = parser.parse_args(arguments)

    pairs, runs = load_plan()
    known_pairs, known_runs = [single for single, _ in pairs], [entry["name"] for entry in runs]
    for chosen, known, key in ((options.pair, known_pairs, "pair"), (options.run, known_runs, "run")):
        unknown = sorted(set(chosen or []) - set(known))
        if unknown:
            raise Wire2xError(f"unknown {key} {', '.join(unknown)}: choose from {', '.join(known)}")
    wide = sorted(entry["name"] for entry in runs if int(entry.get("slots", 1)) > options.slots)
    if wide and not options.summary:
        raise Wire2xError(f"{', '.join(wide)} can hold more than {options.slots} ngspice processes")
    rows = rows_of(runs)

    if not options.summary:
        make_netlist()
        crossed.run_all(jobs_of(pairs, runs, options.pair, options.run), options.slots)
    results = stored(jobs_of(pairs, runs))
    lines = table(pairs, runs, rows, results)
    print_table(lines, results, pairs)
    write_csv(lines, WORK / "table.csv")
    if options.plot:
        plot(lines, options.plot)
    missing = [line for line in lines if line["verdict"].startswith("missing")]
    failing = [line for line in lines if line["verdict"] == "fails"]
    print(f"rows = {len(lines)}")
    print(f"rows_failing = {len(failing)}")
    print(f"rows_under_a_tenth = {sum(line['verdict'].startswith('margin under') for line in lines)}")
    print(f"rows_missing = {len(missing)}")
    return 1 if missing or failing else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (Wire2xError, crossed.CrossedError, spice.SimulationError) as error:
        sys.exit(f"wire2x.py: {error}")
