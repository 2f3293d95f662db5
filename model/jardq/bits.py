# =============================================================================
# bits.py : bits read at the demux outputs, and their errors
# =============================================================================
"""Bits read at the demux outputs of one DQ, and their errors against those sent."""

from dataclasses import dataclass, field

import numpy as np

from .waveform import crossings

LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8
MAX_SHIFT = 16


class BitsError(ValueError):
    pass


# =============================================================================
# Demux read-out
# =============================================================================

def _wave(time, values, name):
    values = np.asarray(values, float)
    if values.shape != time.shape:
        raise BitsError(f"{name} has {values.size} points where time has {time.size}")
    if not np.all(np.isfinite(values)):
        raise BitsError(f"{name} holds a value that is not finite")
    return values


def read_demux(time, q_waves, div4, vdd, groups=None):
    """Bits of the burst in order, read at the div4 falling edges.

    The first div4 rising edge is clk edge 0, where the dividers leave reset,
    and nothing is read after it. Each later rising edge presents a group that
    is read at the falling edge after it: q0..q3 hold bits 8g, 8g+2, 8g+4 and
    8g+6 of the rising sampler, q4..q7 bits 8g+1 to 8g+7 of the falling one.

    groups asks for exactly that many groups and fails when fewer are
    present. By default every complete group is read. A q between 20% and 80%
    of vdd at its read instant fails.
    """
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise BitsError("time must be a finite array of two or more points")
    if np.any(np.diff(time) <= 0):
        raise BitsError("time does not rise")
    if not np.isfinite(vdd) or vdd <= 0:
        raise BitsError(f"vdd must be positive, not {vdd!r}")
    if len(q_waves) != 8:
        raise BitsError(f"eight q waves are needed, not {len(q_waves)}")
    div4 = _wave(time, div4, "div4")
    q_waves = [_wave(time, wave, f"q{index}") for index, wave in enumerate(q_waves)]
    if groups is not None and (isinstance(groups, bool) or not isinstance(groups, int) or groups < 1):
        raise BitsError(f"groups must be a positive integer, not {groups!r}")

    # Read instants
    rising = crossings(time, div4, vdd / 2, +1)
    falling = crossings(time, div4, vdd / 2, -1)
    reads = []
    for start, following in zip(rising[1:], list(rising[2:]) + [np.inf]):
        later = falling[(falling > start) & (falling < following)]
        if later.size == 0:
            break
        reads.append(later[0])
    if not reads:
        raise BitsError("div4 shows no complete group: it needs two rising edges and a falling edge")
    if groups is not None:
        if len(reads) < groups:
            raise BitsError(f"div4 shows {len(reads)} complete groups where {groups} are needed")
        reads = reads[:groups]

    # Thresholds
    bits = []
    for group, instant in enumerate(reads):
        levels = [float(np.interp(instant, time, wave)) for wave in q_waves]
        for index, level in enumerate(levels):
            if LOW_LEVEL * vdd < level < HIGH_LEVEL * vdd:
                raise BitsError(f"group {group}: q{index} is {level:.3f} V at {instant:.4e} s, "
                                f"neither low nor high")
        decided = [int(level > vdd / 2) for level in levels]
        for k in range(4):
            bits += [decided[k], decided[4 + k]]
    return bits


# =============================================================================
# Comparison with the bits sent
# =============================================================================

@dataclass(frozen=True)
class Comparison:
    """bits and errors at the intended alignment, and the best shift found.

    bits is the count sent, compared the count both sent and read.

    shift is s when received[i + s] matches sent[i] best; best_errors counts
    the errors there, over the bits that overlap.
    """
    bits: int
    errors: int
    shift: int
    best_errors: int
    error_indices: list = field(default_factory=list)
    extra: int = 0
    compared: int = 0


def _bit_list(values, name):
    values = list(values)
    for index, value in enumerate(values):
        if isinstance(value, (bool, np.bool_)) or value not in (0, 1):
            raise BitsError(f"{name}[{index}] is {value!r}, not 0 or 1")
    return [int(value) for value in values]


def compare(sent, received, max_shift=MAX_SHIFT):
    """Errors of received against sent, bit by bit from the first.

    Received bits missing at the end count as errors. Bits received beyond
    the end of sent are not compared and are counted in extra. A shift is
    tried only where at least half of sent overlaps received, and ties go to
    the smaller shift.
    """
    sent, received = _bit_list(sent, "sent"), _bit_list(received, "received")
    if not sent:
        raise BitsError("nothing was sent")

    # At the intended alignment
    overlap = min(len(sent), len(received))
    indices = [i for i in range(overlap) if sent[i] != received[i]]
    indices += list(range(overlap, len(sent)))

    # Best alignment
    best_shift, best_rate, best_errors = 0, None, len(indices)
    for shift in sorted(range(-max_shift, max_shift + 1), key=abs):
        pairs = [(sent[i], received[i + shift]) for i in range(len(sent)) if 0 <= i + shift < len(received)]
        if 2 * len(pairs) < len(sent):
            continue
        wrong = sum(a != b for a, b in pairs)
        rate = wrong / len(pairs)
        if best_rate is None or rate < best_rate:
            best_shift, best_rate, best_errors = shift, rate, wrong

    return Comparison(bits=len(sent), errors=len(indices), shift=best_shift, best_errors=best_errors,
                      error_indices=indices, extra=max(0, len(received) - len(sent)), compared=overlap)
