# =============================================================================
# test_dram.py : read burst framing of the DRAM bench model
# =============================================================================
import numpy as np
import pytest

from jardq import dram
from jardq.prbs import burst_bits
from jardq.waveform import crossings

UI = 100e-12
START = 1e-9
RAMP = 25e-12 / 0.8
BITS = burst_bits(128)
FIRST = START + 4 * UI
END = FIRST + (128 + 8 + 2) * UI
PS = 1e-12


@pytest.fixture(scope="module")
def frame():
    return dram.burst(BITS, START)


def arrays(points):
    time, level = zip(*points)
    return np.array(time), np.array(level)


def at(points, instants):
    return np.interp(instants, *arrays(points))


def edges(points, direction):
    return crossings(*arrays(points), 0.5, direction)


# =============================================================================
# Enable and high impedance
# =============================================================================

def test_enable_frames_the_burst(frame):
    assert edges(frame.en, +1) == pytest.approx([START], abs=0.01 * PS)
    assert edges(frame.en, -1) == pytest.approx([END], abs=0.01 * PS)
    assert frame.first_bit == pytest.approx(FIRST) and frame.end == pytest.approx(END)


def test_high_impedance_outside(frame):
    before = np.linspace(0, START - RAMP / 2, 50)
    after = np.linspace(END + RAMP / 2, END + 5e-9, 50)
    inside = np.linspace(START + RAMP / 2, END - RAMP / 2, 2000)
    assert np.all(at(frame.en, before) == 0) and np.all(at(frame.en, after) == 0)
    assert np.all(at(frame.en, inside) == 1)


def test_edges_are_25_ps_from_10_to_90(frame):
    time, level = arrays(frame.dqs_t)
    rising = np.nonzero(np.diff(level) > 0)[0][0]
    ramp = time[rising + 1] - time[rising]
    assert 0.8 * ramp == pytest.approx(25 * PS, rel=1e-9)


# =============================================================================
# Strobe
# =============================================================================

def test_preamble_holds_dqs_t_low(frame):
    preamble = np.linspace(START + RAMP / 2, FIRST - RAMP / 2, 100)
    assert np.all(at(frame.dqs_t, preamble) == 0)
    assert np.all(at(frame.dqs_c, preamble) == 1)


def test_strobe_toggles_every_ui_through_the_postamble(frame):
    rising, falling = edges(frame.dqs_t, +1), edges(frame.dqs_t, -1)
    assert rising.size == 68 and falling.size == 68
    assert rising == pytest.approx(FIRST + 2 * UI * np.arange(68), abs=0.01 * PS)
    assert falling == pytest.approx(FIRST + UI + 2 * UI * np.arange(68), abs=0.01 * PS)


def test_static_postamble_is_low(frame):
    static = np.linspace(FIRST + 136 * UI + RAMP / 2, END + 1e-9, 100)
    assert np.all(at(frame.dqs_t, static) == 0)
    assert np.all(at(frame.dqs_c, static) == 1)


def test_dqs_c_is_the_complement(frame):
    grid = np.linspace(0, END + 1e-9, 40001)
    assert np.allclose(at(frame.dqs_c, grid), 1 - at(frame.dqs_t, grid))


# =============================================================================
# Data
# =============================================================================

def test_bits_sit_in_their_intervals(frame):
    centres = FIRST + (np.arange(128) + 0.5) * UI
    assert np.array_equal(at(frame.dq, centres), BITS)


def test_data_edges_align_with_the_strobe(frame):
    dq = np.concatenate([edges(frame.dq, +1), edges(frame.dq, -1)])
    offsets = (dq - FIRST) / UI
    assert np.allclose(offsets, np.round(offsets), atol=1e-6)
    expected = np.count_nonzero(np.diff(np.concatenate([[0], BITS, [0]])))
    assert dq.size == expected


def test_dq_low_outside_the_data(frame):
    preamble = np.linspace(0, FIRST - RAMP / 2, 100)
    postamble = np.linspace(FIRST + 128 * UI + RAMP / 2, END + 1e-9, 100)
    assert np.all(at(frame.dq, preamble) == 0) and np.all(at(frame.dq, postamble) == 0)


def test_aggressors_share_the_frame_with_their_own_bits(frame):
    first, second = dram.aggressor_bursts(128, START)
    assert first.en == frame.en and second.en == frame.en
    assert first.bits != frame.bits and second.bits != frame.bits and first.bits != second.bits


def test_bad_bursts_fail():
    with pytest.raises(dram.BurstError):
        dram.burst([], START)
    with pytest.raises(dram.BurstError):
        dram.burst([0, 2, 1], START)
    with pytest.raises(dram.BurstError):
        dram.burst([0, 1], 10e-12)
    with pytest.raises(dram.BurstError):
        dram.burst([0, 1], START, ui=30e-12)


# =============================================================================
# PWL source lines
# =============================================================================

def test_pwl_source_round_trip(frame):
    line = dram.pwl_source("dq_d", "dq_d", frame.dq)
    assert line.startswith("Vdq_d dq_d 0 pwl(") and line.endswith(")")
    body = [text[1:] if text.startswith("+") else text for text in line.splitlines()[1:]]
    words = " ".join(body).rstrip(")").split()
    values = np.array(words, float).reshape(-1, 2)
    assert np.allclose(values, np.array(frame.dq), rtol=1e-6, atol=1e-18)


def test_pwl_source_rejects_bad_points():
    with pytest.raises(dram.BurstError):
        dram.pwl_source("Va", "a", [])
    with pytest.raises(dram.BurstError):
        dram.pwl_source("Va", "a", [(1e-12, 0.0), (2e-12, 1.0)])
    with pytest.raises(dram.BurstError):
        dram.pwl_source("Va", "a", [(0.0, 0.0), (2e-12, 1.0), (2e-12, 0.0)])
    with pytest.raises(dram.BurstError):
        dram.pwl_source("V a", "a", [(0.0, 0.0)])
