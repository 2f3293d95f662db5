#!/usr/bin/env python3
# =============================================================================
# rx_offset.py : receiver offset over fixed mismatch seeds
# =============================================================================
"""Input-referred offset of the DQ and DQS receivers over fixed seeds.

Usage: rx_offset.py [--corner NAME] [--work DIR] [--seeds N]

The seeding and the decks are those of jardq.mismatch.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jardq import mismatch, spice, waveform  # noqa: E402


# =============================================================================
# Main
# =============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner")
    parser.add_argument("--work")
    parser.add_argument("--seeds", type=int, default=len(mismatch.DQ_SEEDS))
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.seeds <= len(mismatch.DQ_SEEDS):
        raise mismatch.OffsetError(f"--seeds must be 1 to {len(mismatch.DQ_SEEDS)}")

    this = spice.corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.work or ROOT / "build" / "rx_offset" / this.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells_used = mismatch.CELLS + [cell for cell in [mismatch.STROBE_CELL] if cell in spice.LEAVES]
    header, cells = spice.prepare(folder, this, cells=cells_used)
    blocks = mismatch.receiver_blocks(cells)

    dq, shift, devices = mismatch.run_group(folder, header, blocks, mismatch.DQ_SEEDS[:arguments.seeds], False)
    dqs, _, _ = mismatch.run_group(folder, header, blocks, mismatch.DQS_SEEDS[:arguments.seeds], True)

    print(f"delvtrand_check_mv = {shift * 1e3:.3f}")
    print(f"devices_per_receiver = {devices}")
    print(f"worst_mv = {np.abs(dq).max() * 1e3:.3f}")
    print(f"sigma_mv = {dq.std(ddof=1) * 1e3:.3f}" if dq.size > 1 else "sigma_mv = 0")
    print(f"mean_mv = {dq.mean() * 1e3:.3f}")
    print(f"samples = {dq.size}")
    print(f"dqs_worst_mv = {np.abs(dqs).max() * 1e3:.3f}")
    print(f"dqs_samples = {dqs.size}")


if __name__ == "__main__":
    try:
        main()
    except (mismatch.OffsetError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"rx_offset.py: {error}")
