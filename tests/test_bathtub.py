# =============================================================================
# test_bathtub.py : timing bathtub against a Gaussian
# =============================================================================
import math

import numpy as np
import pytest

from jardq import link

PS = 1e-12


def test_q_at_1e12():
    assert link.q_function_inverse(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert 0.5 * math.erfc(link.q_function_inverse(1e-6) / math.sqrt(2)) == pytest.approx(1e-6, rel=1e-6)


def test_bathtub_of_one_edge_each_side():
    # edges at -40 and +40 ps, 1 ps rms: 80 - 2 x 7.03 ps
    opening = link.bathtub_opening([-40 * PS], [40 * PS], 1 * PS)
    assert opening == pytest.approx((80 - 2 * 7.034) * PS, abs=0.01 * PS)


def test_bathtub_scales_with_sigma():
    narrow = link.bathtub_opening([-40 * PS], [40 * PS], 1 * PS)
    wide = link.bathtub_opening([-40 * PS], [40 * PS], 2 * PS)
    assert narrow - wide == pytest.approx(2 * 7.034 * PS, abs=0.01 * PS)


def test_bathtub_is_set_by_the_innermost_edges_in_either_order():
    forward = link.bathtub_opening([-45 * PS, -30 * PS], [38 * PS, 50 * PS], 1 * PS)
    backward = link.bathtub_opening([-30 * PS, -45 * PS], [50 * PS, 38 * PS], 1 * PS)
    assert forward == pytest.approx(backward)
    # the rate at the inner edge is halved by the mean over two crossings, so Q is a little smaller
    q_half = link.q_function_inverse(2e-12)
    assert forward == pytest.approx((68 - 2 * q_half) * PS, abs=0.05 * PS)


def test_bathtub_closes_below_zero():
    assert link.bathtub_opening([-5 * PS], [5 * PS], 1 * PS) < 0


def test_bathtub_rejects_missing_sides_and_bad_sigma():
    with pytest.raises(link.ModelError):
        link.bathtub_opening([], [40 * PS], 1 * PS)
    with pytest.raises(link.ModelError):
        link.bathtub_opening([-40 * PS], [40 * PS], 0.0)
    with pytest.raises(link.ModelError):
        link.bathtub_opening([np.nan], [40 * PS], 1 * PS)


def test_eye_crossings_fold_around_the_centre():
    # a square wave crossing 45 ps before and 55 ps after each edge, eye centre +5 ps
    edges = np.arange(10) * 100 * PS
    time = np.arange(-100, 1100, 0.5) * PS
    levels = np.where(np.mod(time + 45 * PS, 200 * PS) < 100 * PS, 1.0, -1.0)
    left, right = link.eye_crossings(time, levels, edges, 100 * PS, 5 * PS)
    assert np.allclose(left, -45 * PS, atol=0.6 * PS)
    assert np.allclose(right, 55 * PS, atol=0.6 * PS)
