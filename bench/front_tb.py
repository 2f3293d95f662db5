#!/usr/bin/env python3
# =============================================================================
# front_tb.py : block bench of bias, rx_af and d2c
# =============================================================================
"""Block bench of the receiver front end at one corner.

Usage: front_tb.py [--corner NAME] [--work DIR]

The decks and measurements are those of jardq.front.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jardq import front, spice, waveform  # noqa: E402


# =============================================================================
# Main
# =============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner")
    parser.add_argument("--work")
    arguments = parser.parse_args(argv)

    this = spice.corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.work or ROOT / "build" / "front_tb" / this.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = spice.prepare(folder, this, cells=front.CELLS)

    (folder / "front_ac.cir").write_text(front.ac_deck(header, cells))
    log = spice.run(folder / "front_ac.cir", folder)
    found = {f"rx_af_{key}": value for key, value in front.measure_ac(folder).items()}
    noise = spice.measures(log).get("onoise_total")
    if noise is None or not noise > 0:
        raise front.FrontError("the noise run printed no output noise")
    found["rx_af_noise_out_mv"] = noise * 1e3
    found["rx_af_noise_in_uv"] = noise / 10 ** (found["rx_af_gain_db"] / 20) * 1e6

    (folder / "front_start.cir").write_text(front.startup_deck(header, cells))
    spice.run(folder / "front_start.cir", folder)
    found.update(front.measure_startup(folder, this.vdd))

    text, stop = front.tran_deck(header, cells)
    (folder / "front_tran.cir").write_text(text)
    spice.run(folder / "front_tran.cir", folder)
    found.update(front.measure_tran(folder, stop, this.vdd))

    print(f"corner = {this.name}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (front.FrontError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"front_tb.py: {error}")
