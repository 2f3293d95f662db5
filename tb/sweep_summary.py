#!/usr/bin/env python3
# =============================================================================
# sweep_summary.py : figures of one corner's gate start sweep
# =============================================================================
"""Usage: sweep_summary.py CORNER LOG

Prints the sweep's failures split by start code, its cases and its longest
training, each as CORNER_name = value.
"""

import re
import sys

CASE = re.compile(r"^case start_(\d+)_(-?\d+)_(\w+)\s+(pass|FAIL)\s+cycles (\d+)")
EDGE_CODES = {0, 60, 63}


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: sweep_summary.py CORNER LOG")
    corner, path = arguments
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"sweep_summary.py: {error}")

    cases = [CASE.match(line) for line in lines if line.startswith("case ")]
    if not cases or None in cases:
        sys.exit(f"sweep_summary.py: {path} holds a case line that cannot be read, or none")
    if any(found.group(3) != corner for found in cases):
        sys.exit(f"sweep_summary.py: {path} holds cases of another corner than {corner}")
    totals = [line for line in lines if line.startswith(("failures = ", "cases = "))]
    if len(totals) != 2:
        sys.exit(f"sweep_summary.py: {path} lacks the sweep's failures and cases lines")

    edge = [found for found in cases if int(found.group(1)) in EDGE_CODES]
    middle = [found for found in cases if int(found.group(1)) not in EDGE_CODES]
    print(f"{corner}_cases = {len(cases)}")
    print(f"{corner}_cases_middle = {len(middle)}")
    print(f"{corner}_cases_edge = {len(edge)}")
    print(f"{corner}_failures_middle = {sum(found.group(4) == 'FAIL' for found in middle)}")
    print(f"{corner}_failures_edge = {sum(found.group(4) == 'FAIL' for found in edge)}")
    print(f"{corner}_longest_cycles = {max(int(found.group(5)) for found in cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
