# =============================================================================
# test_eye.py : folded eye, sampling point and centre error
# =============================================================================
import numpy as np
import pytest

from jardq.eye import EyeError, burst_eye, center_error, eye_opening, fold_eye, worst_error
from jardq.prbs import burst_bits

UI = 100e-12
SWING = 0.3
START = 1e-9
STEP = 0.5e-12
PS = 1e-12


# =============================================================================
# Synthetic sampler input
# =============================================================================

def nrz(levels, rise, shifts=None):
    """Linear ramps of full length rise between bit levels.

    Bit k spans START + k UI to START + (k+1) UI, and the ramp into it is
    centred on its start plus shifts[k]. The line is at levels[0] before bit 0
    and at its last level after the burst.
    """
    shifts = np.zeros(len(levels)) if shifts is None else np.asarray(shifts, float)
    time = np.arange(0, START + (len(levels) + 3) * UI, STEP)
    wave = np.full_like(time, -SWING)
    previous = -SWING
    for k, level in enumerate(levels):
        middle = START + k * UI + shifts[k]
        wave += (level - previous) * np.clip((time - middle) / rise + 0.5, 0, 1)
        previous = level
    return time, wave


def levels_of(bits):
    return np.where(np.asarray(bits) == 1, SWING, -SWING)


def data_shifts(bits, rising, falling):
    """Crossing shifts: rising for 0 to 1, falling for 1 to 0, none for no change."""
    shifts, previous = [], 0
    for bit in bits:
        shifts.append(0.0 if bit == previous else rising if bit else falling)
        previous = bit
    return shifts


def centres(count, late=0.0):
    return START + (np.arange(count) + 0.5) * UI + late


BITS = burst_bits()


# =============================================================================
# Known openings
# =============================================================================

def test_trapezoid_with_edge_dependent_crossings():
    # 0 to 1 crossings 5 ps late, 1 to 0 crossings 3 ps early
    time, diff = nrz(levels_of(BITS), 30 * PS, data_shifts(BITS, 5 * PS, -3 * PS))
    eye = eye_opening(time, diff, centres(128), UI, 0.0, BITS)
    assert eye.left == pytest.approx(-45 * PS, abs=0.01 * PS)
    assert eye.right == pytest.approx(47 * PS, abs=0.01 * PS)
    assert eye.width_ui == pytest.approx(0.92, abs=1e-4)
    assert eye.centre == pytest.approx(1 * PS, abs=0.01 * PS)
    assert eye.height == pytest.approx(2 * SWING, abs=1e-9)
    assert eye.bits == 128


def test_classes_from_the_waveform_agree():
    time, diff = nrz(levels_of(BITS), 30 * PS, data_shifts(BITS, 5 * PS, -3 * PS))
    given = eye_opening(time, diff, centres(128), UI, 0.0, BITS)
    found = eye_opening(time, diff, centres(128), UI, 0.0)
    assert (found.width, found.centre, found.height) == pytest.approx((given.width, given.centre, given.height))


def test_late_clock_moves_centre_not_opening():
    time, diff = nrz(levels_of(BITS), 30 * PS, data_shifts(BITS, 5 * PS, -3 * PS))
    eye = eye_opening(time, diff, centres(128, late=30 * PS), UI, 0.0, BITS)
    assert eye.centre == pytest.approx(-29 * PS, abs=0.01 * PS)
    assert eye.width_ui == pytest.approx(0.92, abs=1e-4)


def test_clock_at_the_boundary():
    time, diff = nrz(levels_of(BITS), 30 * PS, data_shifts(BITS, 5 * PS, -3 * PS))
    eye = eye_opening(time, diff, centres(128, late=-48 * PS), UI, 0.0, BITS)
    assert eye.centre == pytest.approx(49 * PS, abs=0.01 * PS)
    assert eye.width_ui == pytest.approx(0.92, abs=1e-4)


def test_height_is_taken_at_the_eye_centre():
    # Full-UI ramps peak exactly mid-bit, so height falls away from the centre
    time, diff = nrz(levels_of(BITS), UI)
    eye = eye_opening(time, diff, centres(128, late=10 * PS), UI, 0.0, BITS)
    assert eye.centre == pytest.approx(-10 * PS, abs=0.01 * PS)
    assert eye.height == pytest.approx(2 * SWING, abs=1e-6)
    wide = eye_opening(time, diff, centres(128, late=10 * PS), UI, 10 * PS, BITS)
    assert wide.height == pytest.approx(1.6 * SWING, abs=1e-6)


@pytest.mark.parametrize("index", [3, 121])
def test_lowest_one_at_either_end(index):
    assert BITS[index] == 1
    levels = levels_of(BITS)
    levels[index] = 0.1
    time, diff = nrz(levels, 30 * PS)
    eye = eye_opening(time, diff, centres(128), UI, 0.0, BITS)
    assert eye.height == pytest.approx(0.1 + SWING, abs=1e-9)
    assert eye.worst_one == index


@pytest.mark.parametrize("index", [7, 124])
def test_highest_zero_at_either_end(index):
    assert BITS[index] == 0
    levels = levels_of(BITS)
    levels[index] = -0.05
    time, diff = nrz(levels, 30 * PS)
    eye = eye_opening(time, diff, centres(128), UI, 0.0, BITS)
    assert eye.height == pytest.approx(SWING + 0.05, abs=1e-9)
    assert eye.worst_zero == index


@pytest.mark.parametrize("index", [13, 121])
def test_one_late_crossing_at_either_end(index):
    assert BITS[index] != BITS[index - 1]
    shifts = np.zeros(128)
    shifts[index] = 12 * PS
    time, diff = nrz(levels_of(BITS), 30 * PS, shifts)
    eye = eye_opening(time, diff, centres(128), UI, 0.0, BITS)
    assert eye.width == pytest.approx(88 * PS, abs=0.01 * PS)
    assert eye.right == pytest.approx(50 * PS, abs=0.01 * PS)
    assert eye.left == pytest.approx(-38 * PS, abs=0.01 * PS)


def test_closed_eye():
    # A one that never leaves the zero level, below every zero
    levels = levels_of(BITS)
    levels[25] = -SWING - 0.1
    time, diff = nrz(levels, 30 * PS)
    eye = eye_opening(time, diff, centres(128), UI, 0.0, BITS)
    assert eye.width == 0.0
    assert eye.height == pytest.approx(-0.1, abs=1e-9)
    assert eye.worst_one == 25


# =============================================================================
# Two samplers
# =============================================================================

@pytest.mark.parametrize("late_rising, late_falling", [(0.0, 10 * PS), (10 * PS, 0.0)])
def test_offset_between_edge_sets(late_rising, late_falling):
    time, diff = nrz(levels_of(BITS), 30 * PS, data_shifts(BITS, 5 * PS, -3 * PS))
    edges = centres(128)
    result = burst_eye(time, diff, edges[0::2] + late_rising, edges[1::2] + late_falling, UI, BITS,
                       aperture_offset=4 * PS)
    assert result.every.width_ui == pytest.approx(0.82, abs=1e-4)
    assert result.every.centre == pytest.approx(-4 * PS, abs=0.01 * PS)
    assert result.rising.centre == pytest.approx(1 * PS - late_rising, abs=0.01 * PS)
    assert result.falling.centre == pytest.approx(1 * PS - late_falling, abs=0.01 * PS)
    assert result.center_error_ui == pytest.approx(0.13, abs=1e-4)


def test_center_error_sign():
    assert center_error(-9 * PS, 4 * PS) == pytest.approx(13 * PS)
    assert center_error(9 * PS, 4 * PS) == pytest.approx(5 * PS)
    assert center_error(4 * PS, 4 * PS) == 0.0


@pytest.mark.parametrize("errors", [[3 * PS, 13 * PS], [13 * PS, 3 * PS]])
def test_worst_error_in_both_orders(errors):
    assert worst_error(errors) == pytest.approx(13 * PS)


@pytest.mark.parametrize("errors", [[], [1 * PS, np.nan], [-1 * PS]])
def test_worst_error_bad(errors):
    with pytest.raises(EyeError):
        worst_error(errors)


def test_edges_must_interleave():
    time, diff = nrz(levels_of(BITS), 30 * PS)
    edges = centres(128)
    with pytest.raises(EyeError, match="interleave"):
        burst_eye(time, diff, edges[1::2], edges[0::2], UI, BITS)


# =============================================================================
# Inputs that must fail
# =============================================================================

def test_fold_rows():
    time, diff = nrz(levels_of(BITS), 30 * PS)
    fold = fold_eye(time, diff, centres(128), UI)
    assert fold.traces.shape == (128, fold.phase.size)
    assert fold.phase[0] == pytest.approx(-UI) and fold.phase[-1] == pytest.approx(UI)
    middle = np.argmin(np.abs(fold.phase))
    assert np.array_equal(fold.traces[:, middle] > 0, np.array(BITS) == 1)


def test_no_crossing():
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(EyeError, match="never crosses zero"):
        eye_opening(time, np.full_like(time, 0.2), centres(4), UI, 0.0)


def test_waveform_not_covering_edges():
    time, diff = nrz(levels_of(BITS), 30 * PS)
    with pytest.raises(EyeError, match="does not cover"):
        eye_opening(time, diff, centres(128, late=3 * UI), UI, 0.0, BITS)
    with pytest.raises(EyeError, match="does not cover"):
        eye_opening(time, diff, centres(128) - START, UI, 0.0)


def test_not_a_number():
    time, diff = nrz(levels_of(BITS), 30 * PS)
    diff[5000] = np.nan
    with pytest.raises(EyeError, match="not finite"):
        eye_opening(time, diff, centres(128), UI, 0.0, BITS)


@pytest.mark.parametrize("bits", [BITS[:127], [2] + BITS[1:], [1] * 128])
def test_bad_bits(bits):
    time, diff = nrz(levels_of(BITS), 30 * PS)
    with pytest.raises(EyeError):
        eye_opening(time, diff, centres(128), UI, 0.0, bits)


@pytest.mark.parametrize("ui, window", [(0.0, 0.0), (-UI, 0.0), (UI, -1 * PS), (UI, UI)])
def test_bad_ui_or_window(ui, window):
    time, diff = nrz(levels_of(BITS), 30 * PS)
    with pytest.raises(EyeError):
        eye_opening(time, diff, centres(128), ui, window, BITS)
