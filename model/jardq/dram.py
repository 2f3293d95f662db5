# =============================================================================
# dram.py : DRAM read bursts as PWL controls
# =============================================================================
"""Control waveforms for the dram_pin subcircuit of bench/dram.spice.

Every edge is a linear ramp of EDGE_10_90 between 10 % and 90 %, so the ramp
runs 0 to 100 % in EDGE_10_90 / 0.8, centred on its nominal time.
"""

import math
from dataclasses import dataclass

from .prbs import prbs7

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
