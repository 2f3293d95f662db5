# =============================================================================
# test_bits.py : demux read-out and bit comparison
# =============================================================================
import numpy as np
import pytest

from jardq.bits import BitsError, compare, read_demux
from jardq.prbs import burst_bits

UI = 100e-12
VDD = 0.7
START = 1e-9
EDGE = 10e-12
Q_DELAY = 25e-12


# =============================================================================
# Synthetic demux outputs
# =============================================================================

def _steps(time, changes, first):
    """A wave from first that ramps to each (instant, level) over EDGE."""
    wave = np.full_like(time, first)
    level = first
    for instant, target in changes:
        wave += (target - level) * np.clip((time - instant) / EDGE, 0, 1)
        level = target
    return wave


def demux_waves(bits, edges_after=4):
    """div4 and q0..q7 of a burst with clk rising edge k at START + 2k UI.

    Each q starts at the level opposite to the burst's first group, so a read
    at the first div4 falling edge cannot pass.
    """
    groups = len(bits) // 8
    clk_edges = groups * 4 + edges_after
    time = np.arange(0, START + (2 * clk_edges + 4) * UI, 1e-12)
    rising = [START + 2 * k * UI for k in range(0, clk_edges, 4)]
    div4 = _steps(time, [(edge + offset, level) for edge in rising
                         for offset, level in ((0, VDD), (4 * UI, 0.0))], 0.0)
    q_waves = []
    for index in range(8):
        k, phase = index % 4, index // 4
        column = [bits[8 * g + 2 * k + phase] for g in range(groups)]
        changes = [(START + 2 * 4 * (g + 1) * UI + Q_DELAY, VDD * bit) for g, bit in enumerate(column)]
        q_waves.append(_steps(time, changes, VDD * (1 - column[0])))
    return time, q_waves, div4


# =============================================================================
# Read-out
# =============================================================================

def test_reads_the_burst_in_order():
    bits = burst_bits()
    time, q_waves, div4 = demux_waves(bits)
    assert read_demux(time, q_waves, div4, VDD) == bits
    assert read_demux(time, q_waves, div4, VDD, groups=16) == bits
    assert read_demux(time, q_waves, div4, VDD, groups=3) == bits[:24]


def test_sampler_halves_are_not_swapped():
    bits = [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0]
    time, q_waves, div4 = demux_waves(bits)
    assert read_demux(time, q_waves, div4, VDD) == bits


def test_missing_last_group():
    bits = burst_bits()
    time, q_waves, div4 = demux_waves(bits, edges_after=0)
    assert read_demux(time, q_waves, div4, VDD) == bits[:120]
    with pytest.raises(BitsError, match="15 complete groups where 16"):
        read_demux(time, q_waves, div4, VDD, groups=16)


def test_undecided_level():
    bits = burst_bits()
    time, q_waves, div4 = demux_waves(bits)
    read = START + (2 * 4 * 6 + 4) * UI
    q_waves[3] = np.where(np.abs(time - read) < UI, 0.4 * VDD, q_waves[3])
    with pytest.raises(BitsError, match="group 5: q3"):
        read_demux(time, q_waves, div4, VDD)


def test_no_group():
    time = np.linspace(0, 1e-9, 101)
    flat = np.zeros_like(time)
    with pytest.raises(BitsError, match="no complete group"):
        read_demux(time, [flat] * 8, flat, VDD)


def test_bad_waves():
    time, q_waves, div4 = demux_waves(burst_bits(16))
    with pytest.raises(BitsError, match="eight q waves"):
        read_demux(time, q_waves[:7], div4, VDD)
    with pytest.raises(BitsError, match="q2 has"):
        read_demux(time, q_waves[:2] + [q_waves[2][:-1]] + q_waves[3:], div4, VDD)
    broken = div4.copy()
    broken[100] = np.nan
    with pytest.raises(BitsError, match="not finite"):
        read_demux(time, q_waves, broken, VDD)
    with pytest.raises(BitsError, match="vdd"):
        read_demux(time, q_waves, div4, 0.0)


# =============================================================================
# Comparison
# =============================================================================

def test_clean_compare():
    bits = burst_bits()
    result = compare(bits, list(bits))
    assert (result.bits, result.errors, result.shift, result.error_indices) == (128, 0, 0, [])


@pytest.mark.parametrize("index", [0, 77, 127])
def test_flipped_bit_found_at_its_index(index):
    bits = burst_bits()
    received = list(bits)
    received[index] ^= 1
    result = compare(bits, received)
    assert (result.errors, result.error_indices, result.shift) == (1, [index], 0)


@pytest.mark.parametrize("shift", [3, -2, 16])
def test_shifted_read(shift):
    sent = burst_bits()
    received = [0] * shift + sent if shift > 0 else sent[-shift:] + [0] * -shift
    result = compare(sent, received[:128])
    assert result.shift == shift
    assert result.best_errors == 0
    assert result.errors > 30


def test_short_read_counts_missing_bits():
    sent = burst_bits()
    result = compare(sent, sent[:120])
    assert (result.bits, result.errors, result.error_indices) == (128, 8, list(range(120, 128)))
    result = compare(sent, [])
    assert (result.bits, result.errors) == (128, 128)


def test_long_read_keeps_extra_apart():
    sent = burst_bits()
    result = compare(sent, sent + [1, 0])
    assert (result.bits, result.errors, result.extra) == (128, 0, 2)


@pytest.mark.parametrize("sent, received", [([], [1]), ([1, 2], [1, 0]), ([1, 0], [1, "0"]),
                                            ([1, 0], [True, False])])
def test_bad_bits(sent, received):
    with pytest.raises(BitsError):
        compare(sent, received)


def test_compared_counts_only_the_bits_read():
    sent = [1, 0] * 64
    result = compare(sent, sent[:120])
    assert (result.bits, result.compared, result.errors) == (128, 120, 8)
    assert compare(sent, sent + [1]).compared == 128
