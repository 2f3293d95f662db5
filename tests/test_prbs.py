# =============================================================================
# test_prbs.py : PRBS7 generator
# =============================================================================
import pytest

from jardq.prbs import PatternError, burst_bits, prbs7

# First 42 bits from seed 0x7F, from x[n] = x[n-7] XOR x[n-6]
KNOWN_START = "111111100000010000011000010100011110010001"


def test_known_start():
    assert "".join(map(str, prbs7(len(KNOWN_START)))) == KNOWN_START


def test_seed_comes_out_first():
    assert prbs7(7, state=0b1010011) == [1, 0, 1, 0, 0, 1, 1]


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    for period in range(1, 127):
        assert bits[:127] != bits[period:period + 127]


def test_every_seed_walks_the_same_sequence():
    reference = "".join(map(str, prbs7(254)))
    for state in (0x01, 0x40, 0x55):
        assert "".join(map(str, prbs7(127, state))) in reference


def test_burst_is_period_and_first_bit():
    bits = burst_bits()
    assert len(bits) == 128
    assert bits[:127] == prbs7(127)
    assert bits[127] == bits[0]


@pytest.mark.parametrize("count, state", [(10, 0), (10, 0x80), (10, -1), (0, 0x7F), (10.0, 0x7F), (10, True)])
def test_bad_arguments(count, state):
    with pytest.raises(PatternError):
        prbs7(count, state)


@pytest.mark.parametrize("count", [0, 12, 127])
def test_burst_needs_whole_groups(count):
    with pytest.raises(PatternError):
        burst_bits(count)
