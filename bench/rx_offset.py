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

    dq = mismatch.run_group(folder, header, blocks, mismatch.DQ_SEEDS[:arguments.seeds], False)
    dqs = mismatch.run_group(folder, header, blocks, mismatch.DQS_SEEDS[:arguments.seeds], True)
    offsets = dq["offsets"]

    # per-seed table
    rows = [f"{'part':<6s} {'seed':>5s} {'offset_mv':>10s} {'hysteresis_mv':>14s}"]
    for name, group, seeds in (("dq", dq, mismatch.DQ_SEEDS), ("dqs", dqs, mismatch.DQS_SEEDS)):
        for seed, offset, hysteresis in zip(seeds, group["offsets"], group["hysteresis"]):
            rows.append(f"{name:<6s} {seed:>5d} {offset * 1e3:>10.4f} {hysteresis * 1e3:>14.4f}")
    (folder / "offsets.txt").write_text("\n".join(rows) + "\n")

    print(f"delvtrand_check_mv = {dq['shift'] * 1e3:.3f}")
    print(f"devices_per_receiver = {dq['devices']}")
    print(f"worst_mv = {np.abs(offsets).max() * 1e3:.3f}")
    print(f"sigma_mv = {offsets.std(ddof=1) * 1e3:.3f}" if offsets.size > 1 else "sigma_mv = 0")
    print(f"mean_mv = {offsets.mean() * 1e3:.3f}")
    print(f"samples = {offsets.size}")
    print(f"hysteresis_mean_mv = {dq['hysteresis'].mean() * 1e3:.3f}")
    print(f"hysteresis_max_mv = {dq['hysteresis'].max() * 1e3:.3f}")
    print(f"dqs_worst_mv = {np.abs(dqs['offsets']).max() * 1e3:.3f}")
    print(f"dqs_hysteresis_mean_mv = {dqs['hysteresis'].mean() * 1e3:.3f}")
    print(f"dqs_samples = {dqs['offsets'].size}")
    print(f"cpu_s = {dq['cpu'] + dqs['cpu']:.1f}")

    # A part that never switched over its ramp has an offset beyond the ramp, which fails the row
    stuck = dq["stuck"] + dqs["stuck"]
    if stuck:
        print(f"rx_offset.py: seeds {stuck} never switched over the ramp of "
              f"+-{mismatch.SWEEP_SPAN * 1e3:g} mV", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (mismatch.OffsetError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"rx_offset.py: {error}")
