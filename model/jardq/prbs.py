# =============================================================================
# prbs.py : PRBS7 patterns for the read burst
# =============================================================================
"""PRBS7 from the x^7 + x^6 + 1 Fibonacci LFSR.

The seven register bits are shifted out MSB first, so the first seven bits of
a pattern are the seed itself (seed 0x7F starts 1111111 0000001 ...). The bit
fed back is bit 6 XOR bit 5, which makes x[n] = x[n-7] XOR x[n-6].
"""

PERIOD = 127
GROUP = 8


class PatternError(ValueError):
    pass


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PatternError(f"{name} must be an integer, not {value!r}")
    return value


def prbs7(count, state=0x7F):
    """The first count bits (0 or 1) of PRBS7 from the given seed."""
    count, state = _whole(count, "count"), _whole(state, "state")
    if count < 1:
        raise PatternError(f"count must be at least 1, not {count}")
    if not 0 < state <= 0x7F:
        raise PatternError(f"state must be 1 to 0x7F, not {state:#x}")

    bits = []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def burst_bits(count=128, state=0x7F):
    """The bits of one read burst, whole demux groups of eight.

    At 128 this is one PRBS7 period and its first bit again.
    """
    count = _whole(count, "count")
    if count < GROUP or count % GROUP:
        raise PatternError(f"a burst holds whole groups of {GROUP} bits, not {count}")
    return prbs7(count, state)
