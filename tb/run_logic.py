#!/usr/bin/env python3
# =============================================================================
# run_logic.py : logic bench run with its listed misses
# =============================================================================
"""Runs the Verilator logic bench and prints its failures apart from the
cases listed in tb/misses.txt.

Usage: run_logic.py BENCH PARAMS_DIR MISSES
"""

import re
import subprocess
import sys
from pathlib import Path


def listed_misses(path):
    misses = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: a case name and its reason are needed")
        misses[words[0]] = words[1]
    return misses


def main(bench, params, misses_file):
    misses = listed_misses(misses_file)
    done = subprocess.run([bench, "+verilator+quiet", f"+dir={params}"], capture_output=True, text=True)
    # the bench's own totals are printed under other names, so that each
    # figure is printed once
    sys.stdout.write(re.sub(r"(?m)^(failures|cases) = ", r"bench_\1 = ", done.stdout))
    results = dict(re.findall(r"(?m)^case\s+(\S+)\s+(pass|FAIL)\b", done.stdout))
    totals = dict(re.findall(r"(?m)^(failures|cases) = (\d+)$", done.stdout))
    if done.returncode != 0 or set(totals) != {"failures", "cases"} or len(results) != int(totals["cases"]):
        sys.exit(f"run_logic.py: the bench ended with code {done.returncode} or without a full case list")
    unknown = sorted(set(misses) - set(results))
    if unknown:
        sys.exit(f"run_logic.py: listed misses name no case of the bench: {', '.join(unknown)}")
    missed = [name for name, result in results.items() if result == "FAIL" and name in misses]
    stale = [name for name in misses if results[name] == "pass"]
    if stale:
        sys.exit(f"run_logic.py: listed misses that passed, to be taken off {misses_file}: {', '.join(stale)}")
    for name in missed:
        print(f"listed miss: {name}: {misses[name]}")
    failed = [name for name, result in results.items() if result == "FAIL" and name not in misses]
    print(f"listed_misses = {len(missed)}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(results)}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.split("\n\n")[1])
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, ValueError) as error:
        sys.exit(f"run_logic.py: {error}")
