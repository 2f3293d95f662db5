#!/usr/bin/env python3
# =============================================================================
# plot_trace.py : training trace to a small PNG
# =============================================================================
"""Usage: plot_trace.py TRACE.csv OUT.png"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PHASES = {1: "gate", 2: "strobe", 3: "deskew", 4: "verify"}
COLUMNS = ("cycle", "phase", "code", "passing", "late")


def read_trace(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise ValueError(f"{path}: expected columns {','.join(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({key: int(row[key]) for key in COLUMNS})
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: not a row of integers") from None
    if not rows:
        raise ValueError(f"{path}: no points")
    return rows


def plot(rows, out):
    figure, (codes, passing) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    for phase, label in PHASES.items():
        points = [row for row in rows if row["phase"] == phase]
        if not points:
            continue
        cycles = [row["cycle"] for row in points]
        codes.plot(cycles, [row["code"] for row in points], ".", label=label)
        if phase == 1:
            passing.plot(cycles, [row["late"] for row in points], ".", label="gate, late strobe cycles")
        else:
            passing.plot(cycles, [row["passing"] for row in points], ".", label=f"{label}, bits passing")
    codes.set_ylabel("swept code")
    codes.legend(fontsize=7, loc="upper right")
    passing.set_ylabel("result")
    passing.set_xlabel("word cycle")
    passing.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        rows = read_trace(argv[1])
    except (OSError, ValueError) as error:
        print(f"plot_trace: {error}", file=sys.stderr)
        return 1
    plot(rows, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
