#!/usr/bin/env python3
# =============================================================================
# run_cost.py : ngspice CPU of each bench and corner
# =============================================================================
"""The ngspice CPU seconds of each bench at each corner of one .ci/run.

Usage: run_cost.py BUILD

BUILD is the build folder of a finished .ci/run: its sign-off run
(signoff/jardq/spec/BENCH/CORNER) and ci_run.txt. Every cpu.txt below a
bench's corner folder is summed, so a deck copied from another bench counts
with the 0 s that its line gives. The whole run's CPU and wall time are
taken from ci_run.txt.
"""

import re
import sys
from pathlib import Path

BENCHES = ("model", "lane", "dqs_delay", "rx_offset", "front_budget")
CORNERS = ("tt", "ss", "ff", "ss_wire2x")
CPU_LINE = re.compile(r"^(\S+)\s+(\d+(?:\.\d+)?)\s+(exit\s+-?\d+|shared\s+\S+)\s*$")
RUN_KEYS = ("commit", "cores", "cpu_minutes", "flow_cpu_minutes", "wall_minutes")


class CostError(Exception):
    pass


def deck_seconds(path):
    """Sum of the CPU column of one cpu.txt; any other line is an error."""
    total = 0.0
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = CPU_LINE.match(line)
        if not found:
            raise CostError(f"{path}:{number}: cannot read {line!r}")
        total += float(found[2])
    return total


def bench_seconds(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not (folder / "command.log").is_file():
        raise CostError(f"{folder} holds no bench run")
    files = sorted(folder.rglob("cpu.txt"))
    if not files:
        raise CostError(f"{folder} holds no cpu.txt")
    return sum(deck_seconds(path) for path in files)


def run_summary(path):
    if not Path(path).is_file():
        raise CostError(f"{path} is missing")
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", Path(path).read_text()))
    missing = [key for key in RUN_KEYS if key not in found]
    if missing:
        raise CostError(f"{path} gives no {', '.join(missing)}")
    return found


def costs(build):
    build = Path(build)
    spec = build / "signoff" / "jardq" / "spec"
    table = {}
    for bench in BENCHES:
        corners = ("tt", "ff") if bench == "front_budget" else CORNERS
        for corner in corners:
            table[bench, corner] = bench_seconds(spec, bench, corner)
    return table, run_summary(build / "ci_run.txt")


def main(arguments):
    if len(arguments) != 1:
        raise CostError("usage: run_cost.py BUILD")
    table, run = costs(arguments[0])
    for key in RUN_KEYS:
        print(f"{key} = {run[key]}")
    for (bench, corner), seconds in table.items():
        print(f"{bench}.{corner} = {seconds:.1f}")
    for corner in CORNERS:
        print(f"benches.{corner} = {sum(value for (_, place), value in table.items() if place == corner):.1f}")
    total = sum(table.values())
    print(f"benches_cpu_s = {total:.1f}")
    print(f"benches_cpu_minutes = {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CostError as error:
        sys.exit(f"run_cost.py: {error}")
