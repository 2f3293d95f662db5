#!/usr/bin/env python3
# =============================================================================
# dram.py : DRAM read bursts as PWL controls
# =============================================================================
"""Control waveforms for the dram_pin subcircuit of bench/dram.spice.

Usage: dram.py [--bits N] [--work DIR]   (runs the far-end eye of the channel at tt)

Every edge is a linear ramp of EDGE_10_90 between 10 % and 90 %, so the ramp
runs 0 to 100 % in EDGE_10_90 / 0.8, centred on its nominal time.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from jardq.eye import EyeError  # noqa: E402
from jardq.prbs import PatternError, burst_bits, prbs7  # noqa: E402
from jardq.spice import SimulationError  # noqa: E402
from jardq.waveform import WaveformError  # noqa: E402

UI           = 100e-12
EDGE_10_90   = 25e-12
PREAMBLE_UI  = 4          # DQS_t static low
POSTAMBLE_UI = 8          # DQS toggling, DQ low
STATIC_UI    = 2          # DQS_t low again before high impedance
VREF         = 0.125

VICTIM_SEED      = 0x7F
AGGRESSOR_SEEDS  = (0x2A, 0x55)    # other phases of the same PRBS7


class BurstError(Exception):
    pass


# =============================================================================
# Bursts
# =============================================================================
@dataclass(frozen=True)
class Burst:
    """PWL points (time, level) of one read burst, levels 0 to 1.

    en is shared by the DQ pin and both strobe pins. first_bit is the start of
    bit 0 and the first rising DQS_t edge; end is the falling en edge.
    """
    dq:        list
    dqs_t:     list
    dqs_c:     list
    en:        list
    bits:      tuple
    start:     float
    first_bit: float
    end:       float
    ui:        float


def ramps(changes, initial, ramp):
    """PWL points of a level that steps at each (time, level), ramped."""
    points = [(0.0, float(initial))]
    level = initial
    for time, new in changes:
        if new == level:
            continue
        begin = time - ramp / 2
        if begin <= points[-1][0]:
            raise BurstError(f"edge at {time:.4g} s overlaps the one before it")
        points += [(begin, float(level)), (time + ramp / 2, float(new))]
        level = new
    return points


def strobe_level(index):
    """DQS_t in unit interval index from bit 0: high on even intervals."""
    return 1 if index % 2 == 0 else 0


def burst(bits, start, ui=UI, edge=EDGE_10_90):
    """The controls of one read burst whose en rises at start."""
    bits = tuple(int(bit) for bit in bits)
    if not bits:
        raise BurstError("a burst needs one bit or more")
    if any(bit not in (0, 1) for bit in bits):
        raise BurstError("bits must be 0 or 1")
    if not (ui > 0 and 0 < edge / 0.8 < ui):
        raise BurstError(f"the 0-100 ramp of {edge / 0.8:.3g} s must be shorter than the UI of {ui:.3g} s")
    ramp = edge / 0.8
    if not math.isfinite(start) or start < ramp:
        raise BurstError(f"start {start!r} s must leave room for one ramp after time zero")

    first_bit = start + PREAMBLE_UI * ui
    toggling = len(bits) + POSTAMBLE_UI
    end = first_bit + (toggling + STATIC_UI) * ui

    # DQ low in the preamble and the postamble
    dq = [(first_bit + index * ui, bit) for index, bit in enumerate(bits)]
    dq.append((first_bit + len(bits) * ui, 0))

    # DQS_t toggles through the data and the postamble
    strobe = [(first_bit + index * ui, strobe_level(index)) for index in range(toggling)]
    strobe.append((first_bit + toggling * ui, 0))

    return Burst(dq=ramps(dq, 0, ramp),
                 dqs_t=ramps(strobe, 0, ramp),
                 dqs_c=ramps([(time, 1 - level) for time, level in strobe], 1, ramp),
                 en=ramps([(start, 1), (end, 0)], 0, ramp),
                 bits=bits, start=start, first_bit=first_bit, end=end, ui=ui)


def aggressor_bursts(count, start, ui=UI, edge=EDGE_10_90):
    """Two aggressor bursts over the victim's frame, each on its own PRBS7 phase."""
    return [burst(prbs7(count, seed), start, ui, edge) for seed in AGGRESSOR_SEEDS]


# =============================================================================
# ngspice source lines
# =============================================================================
def pwl_source(name, node, points, reference="0"):
    """A PWL voltage source line; a name without a leading V gets one."""
    if not str(name) or not str(node) or any(character.isspace() for character in f"{name}{node}"):
        raise BurstError(f"bad source name {name!r} or node {node!r}")
    if not points:
        raise BurstError(f"source {name} has no points")
    times = [time for time, _ in points]
    if times[0] != 0.0:
        raise BurstError(f"source {name} must start at time zero")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BurstError(f"source {name}: times must rise")
    if not all(math.isfinite(time) and math.isfinite(level) for time, level in points):
        raise BurstError(f"source {name}: a point is not finite")
    name = name if str(name)[0] in "vV" else f"V{name}"
    pairs = [f"{time:.6e} {level:.6g}" for time, level in points]
    lines = [f"{name} {node} {reference} pwl("]
    for index in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[index:index + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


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
