#!/usr/bin/env python3
# =============================================================================
# front_budget.py : amplitude budget at the rx_af output
# =============================================================================
"""Budget at the rx_af output from the channel, front-end and receiver-part runs.

Usage: front_budget.py [--corner NAME] [--work DIR] [--workers 1|2]

The runs and the budget are those of the link model's bench, without the
strobe path, the samplers or training, so its margin equals the model's
budget_margin_mv at the same corner. Under signoff the corner, header and
netlist come from the environment and the run folder is $SIGNOFF_DIR.
"""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jardq import modelbench, spice  # noqa: E402


# =============================================================================
# Entry
# =============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner")
    parser.add_argument("--work")
    parser.add_argument("--workers", type=int, default=modelbench.WORKERS, choices=(1, 2),
                        help="ngspice runs at a time")
    arguments = parser.parse_args(argv)

    this = spice.corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.work or ROOT / "build" / "front_budget" / this.name)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found, cpu = modelbench.measure_corner(folder, this, arguments.workers, only=modelbench.FRONT_JOBS)
    budget = modelbench.front_budget(found, this)

    print(f"corner = {this.name}")
    width = max(len(line.name) for line in budget["lines"])
    for line in budget["lines"]:
        print(f"budget:   {line.name:<{width}s} {line.value * 1e3:9.2f} mV")
    print(f"budget_margin_mv = {budget['margin'] * 1e3:.4f}")
    print(f"rx_eye_height_mv = {budget['rx'].height * 1e3:.4f}")
    print(f"rx_gain_db = {20 * math.log10(budget['gain']):.4f}")
    print(f"vref_error_mv = {budget['vref_error'] * 1e3:.4f}")
    print(f"receiver_parts_failed = {len(budget['failed_parts'])}")
    print(f"receiver_parts_stuck = {len(budget['stuck_parts'])}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    if budget["failed_parts"]:
        print(f"front_budget.py: the mismatch run of seeds {budget['failed_parts']} did not converge; "
              f"those bits took the worst offset of the others", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except modelbench.ERRORS as error:
        sys.exit(f"front_budget.py: {error}")
