#!/usr/bin/env python3
# =============================================================================
# flow_stats.py : cells, stage CPU and router passes of a flow run
# =============================================================================
"""Prints the figures of one whole flow run that the datasheet compares with
another: the cells, flip-flops and clock gates after synthesis, the CPU of
each stage as flow/flow.sh timed it, and the design-rule markers and CPU of
each pass of the detailed router.

Usage: flow_stats.py [FLOW_FOLDER]     (default build/flow)

It fails on a missing report or log, on a stage list without a total, and on
a router log whose passes cannot be read.
"""

import re
import sys
from pathlib import Path

BASE = Path("asap7") / "jardq_ctrl" / "base"
STAGES = ("synth", "floorplan", "place", "cts", "grt", "route", "finish")


class StatsError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise StatsError(f"no {path}")
    return path.read_text(errors="replace")


def synthesis(folder):
    """Cells, flip-flops and clock gates in the synthesis report."""
    text = read(folder / "reports" / BASE / "synth_stat.txt")
    total = re.findall(r"^\s+(\d+)\s+\S+\s+cells$", text, re.M)
    if len(total) != 1:
        raise StatsError("the synthesis report has no single cell total")
    counts = re.findall(r"^\s+(\d+)\s+\S+\s+(\w+_ASAP7_75t_\w+)$", text, re.M)
    if not counts:
        raise StatsError("the synthesis report lists no cells")
    flops = sum(int(n) for n, name in counts if name.startswith("DFF"))
    gates = sum(int(n) for n, name in counts if name.startswith("ICG"))
    return {"synth_cells": int(total[0]), "flip_flops": flops, "clock_gates": gates}


def stage_cpu(folder):
    """CPU seconds of each stage, from flow/flow.sh's cpu.txt."""
    figures = {}
    for line in read(folder / "cpu.txt").splitlines():
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"\d+(\.\d+)?", words[1]):
            raise StatsError(f"cpu.txt: unparsed line {line!r}")
        figures[f"{words[0]}_cpu_s"] = float(words[1])
    if "total_cpu_s" not in figures:
        raise StatsError("cpu.txt has no total")
    missing = [stage for stage in STAGES if f"{stage}_cpu_s" not in figures]
    if missing:
        raise StatsError(f"cpu.txt lacks the stages {', '.join(missing)}: the flow did not run whole")
    return figures


def seconds(clock):
    hours, minutes, secs = (int(part) for part in clock.split(":"))
    return 3600 * hours + 60 * minutes + secs


def router_passes(folder):
    """Markers left and CPU of each pass of the detailed router."""
    text = read(folder / "logs" / BASE / "5_2_route.log")
    starts = [m.start() for m in re.finditer(r"Start (\d+)(?:st|nd|rd|th) [a-z ]+iteration", text)]
    if not starts:
        raise StatsError("the router log names no pass")
    figures = {}
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(text)
        chunk = text[start:end]
        markers = re.search(r"Number of violations = (\d+)", chunk)
        cpu = re.search(r"cpu time = (\d+:\d\d:\d\d)", chunk)
        if not markers or not cpu:
            raise StatsError(f"the router log gives no marker count or CPU for pass {number}")
        figures[f"route_pass{number}_markers"] = int(markers.group(1))
        figures[f"route_pass{number}_cpu_s"] = seconds(cpu.group(1))
    figures["route_passes"] = len(starts)
    return figures


def main(argv):
    if len(argv) > 2:
        sys.exit(__doc__.split("\n\n")[1])
    folder = Path(argv[1] if len(argv) == 2 else "build/flow")
    figures = {**synthesis(folder), **stage_cpu(folder), **router_passes(folder)}
    for key, value in figures.items():
        print(f"{key} = {value:.1f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except StatsError as error:
        sys.exit(f"flow_stats.py: {error}")
