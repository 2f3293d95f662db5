#!/usr/bin/env python3
# =============================================================================
# dram.py : DRAM read bursts as PWL controls
# =============================================================================
"""Control waveforms for the dram_pin subcircuit of bench/dram.spice.

Usage: dram.py [--bits N] [--work DIR]   (runs the far-end eye of the channel at tt)

The bursts themselves are made by jardq.dram.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from jardq.dram import UI, VREF, BurstError, aggressor_bursts, burst, pwl_source  # noqa: E402
from jardq.eye import EyeError  # noqa: E402
from jardq.prbs import PatternError, burst_bits  # noqa: E402
from jardq.spice import SimulationError  # noqa: E402
from jardq.waveform import WaveformError  # noqa: E402


# =============================================================================
# Far-end eye at tt
# =============================================================================
EYE_DECK = """* DRAM read burst through the channel into the receiver terminations
.include "{dram}"
.include "{channel}"
{sources}
Xa1  a1_d  en a1_pad   0 dram_pin
Xv   v_d   en v_pad    0 dram_pin
Xa2  a2_d  en a2_pad   0 dram_pin
Xt   t_d   en t_pad    0 dram_pin
Xc   c_d   en c_pad    0 dram_pin
Xdq  a1_pad v_pad a2_pad a1_rx v_rx a2_rx 0 channel_dq
Xdqs t_pad c_pad t_rx c_rx 0 channel_dqs
Ra1 a1_rx 0 40
Rv  v_rx  0 40
Ra2 a2_rx 0 40
Rt  t_rx  0 40
Rc  c_rx  0 40
Ca1 a1_rx 0 150f
Cv  v_rx  0 150f
Ca2 a2_rx 0 150f
Ct  t_rx  0 150f
Cc  c_rx  0 150f
.control
{setup}
save v(v_rx) v(t_rx) v(c_rx)
tran 0.5p {stop} 0 0.5p
wrdata {out} v(v_rx) v(t_rx) v(c_rx)
.endc
.end
"""


def far_end_eye(count, folder):
    """Victim eye at the far-end pad, sampled half a UI after each far-end strobe crossing."""
    import numpy as np
    from jardq import spice
    from jardq.eye import eye_opening
    from jardq.waveform import WRDATA_SETUP, crossings, read_wrdata

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = 0.2e-9
    victim = burst(burst_bits(count, VICTIM_SEED), start)
    first, second = aggressor_bursts(count, start)
    sources = [pwl_source("Vv_d", "v_d", victim.dq), pwl_source("Va1_d", "a1_d", first.dq),
               pwl_source("Va2_d", "a2_d", second.dq), pwl_source("Vt_d", "t_d", victim.dqs_t),
               pwl_source("Vc_d", "c_d", victim.dqs_c), pwl_source("Ven", "en", victim.en)]
    stop = victim.end + 0.5e-9
    (folder / "eye.cir").write_text(EYE_DECK.format(
        dram=ROOT / "bench" / "dram.spice", channel=ROOT / "bench" / "channel" / "channel.spice",
        sources="\n".join(sources), setup=WRDATA_SETUP, stop=f"{stop:.6e}", out="eye.txt"))
    spice.run(folder / "eye.cir", folder)
    waves = read_wrdata(folder / "eye.txt", stop=stop)
    time = waves["time"]

    # Far-end strobe crossings of the data bits
    strobe = waves["v(t_rx)"] - waves["v(c_rx)"]
    after = time > victim.first_bit - 0.5 * UI
    edges = crossings(time[after], strobe[after], 0.0)[:len(victim.bits)]
    if edges.size < len(victim.bits):
        raise BurstError(f"{edges.size} strobe crossings at the far end for {len(victim.bits)} bits")
    nominal = victim.first_bit + np.arange(len(victim.bits)) * UI

    eye = eye_opening(time, waves["v(v_rx)"] - VREF, edges + UI / 2, UI, bits=victim.bits)
    return {"bits": len(victim.bits),
            "eye_height_mv": 1e3 * eye.height,
            "eye_width_ps": 1e12 * eye.width,
            "eye_centre_after_dqs_ps": 1e12 * (UI / 2 + eye.centre),
            "dqs_delay_ps": 1e12 * float(np.mean(edges - nominal))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="far-end eye of a DRAM burst through the channel at tt")
    parser.add_argument("--bits", type=int, default=128)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "work" / "channel")
    options = parser.parse_args(argv)
    try:
        for name, value in far_end_eye(options.bits, options.work).items():
            print(f"{name} = {value:.6g}")
    except (BurstError, PatternError, EyeError, SimulationError, WaveformError) as error:
        sys.exit(f"dram: {error}")


if __name__ == "__main__":
    main()
