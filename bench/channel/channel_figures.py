#!/usr/bin/env python3
# =============================================================================
# channel_figures.py : channel loss, crosstalk and delays from ngspice
# =============================================================================
"""Channel figures from the ac and transient runs of the bare ladder.

Usage: channel_figures.py [--work DIR]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "bench" / "channel")]

import gen_channel  # noqa: E402
from jardq import channel_checks as checks  # noqa: E402
from jardq import spice, waveform  # noqa: E402

PAD = "150f"


def db(value):
    return 20 * np.log10(abs(value))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "channel_figures"))
    options = parser.parse_args(arguments)
    work = Path(options.work).resolve()
    folders = {name: work / name for name in ("ac", "tran", "pads")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)

    ac = checks.run_ac(folders["ac"])
    tran = checks.run_tran(folders["tran"])
    found = {f"loss_{ghz}ghz_db": -db(checks.at_frequency(ac, "victim", ghz * 1e9)) for ghz in (5, 10, 20)}

    # The check deck has no pads, so the padded loss comes from the generator's plot run
    frequency, padded = gen_channel.ac_gain(checks.DECK, folders["pads"], 0, 1, PAD)
    found["loss_5ghz_pads_150ff_db"] = -db(checks.at_frequency({"frequency": frequency, "gain": padded},
                                                                "gain", 5e9))
    for aggressor in ("a1", "a2"):
        found[f"fext_{aggressor}_5ghz_db"] = db(checks.at_frequency(ac, f"fext_{aggressor}", 5e9))

    victim, strobe = checks.step_delays(ac, tran)
    found["step_delay_dq_ps"] = (victim - checks.STEP_AT) * 1e12
    found["step_delay_dqs_ps"] = (strobe - checks.STEP_AT) * 1e12
    found["dqs_lead_ps"] = (victim - strobe) * 1e12

    peak, error = checks.pulse_against_ac(ac, tran)
    found["pulse_peak_v"] = peak
    found["pulse_error_pct"] = 100 * error / peak
    for name, value in found.items():
        print(f"{name:<24s} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (checks.ChannelCheckError, gen_channel.ChannelError, spice.SimulationError,
            waveform.WaveformError) as error:
        sys.exit(f"channel_figures.py: {error}")
