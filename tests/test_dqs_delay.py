# =============================================================================
# test_dqs_delay.py : sweep figures of the strobe delay bench
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import dqs_delay  # noqa: E402

PS = 1e-12


def line(tap, fine, insertion=80.0, growth=0.0):
    """128 delays in seconds: tap k plus fine step f, the steps growing by growth a code."""
    steps = fine + growth * np.arange(dqs_delay.FINE_CODES)
    within = np.concatenate([[0.0], np.cumsum(steps[:dqs_delay.FINE_CODES - 1])])
    codes = np.arange(dqs_delay.CODES)
    return (insertion + tap * (codes // dqs_delay.FINE_CODES) + within[codes % dqs_delay.FINE_CODES]) * PS


def test_linear_line():
    found = dqs_delay.figures(line(tap=9.0, fine=1.2))
    assert found["span_ps"] == pytest.approx(15 * 9.0 + 7 * 1.2)
    assert found["carry_min_ps"] == pytest.approx(9.0 - 7 * 1.2)
    assert found["carry_max_ps"] == pytest.approx(9.0 - 7 * 1.2)
    assert found["fine_min_ps"] == pytest.approx(1.2)
    assert found["fine_max_ps"] == pytest.approx(1.2)
    assert found["max_step_ps"] == pytest.approx(1.2)
    assert found["tap_ps"] == pytest.approx(9.0)
    assert found["fine_ps"] == pytest.approx(1.2)
    assert found["insertion_ps"] == pytest.approx(80.0)
    assert found["reversals"] == 0


def test_fine_span_over_the_tap_reverses_every_carry():
    # seven growing steps add up to 7.88 ps against a 7.7 ps tap
    found = dqs_delay.figures(line(tap=7.7, fine=0.9, growth=(7.88 - 6.3) / 21))
    assert found["reversals"] == 15
    assert found["carry_min_ps"] == pytest.approx(7.7 - 7.88)
    assert found["fine_max_ps"] == pytest.approx(0.9 + 6 * (7.88 - 6.3) / 21)


def test_one_carry_in_either_direction():
    delays = line(tap=9.0, fine=1.2)
    late, early = delays.copy(), delays.copy()
    late[64:] += 2.5 * PS
    early[64:] -= 1.0 * PS
    assert dqs_delay.figures(late)["max_step_ps"] == pytest.approx(9.0 - 8.4 + 2.5)
    assert dqs_delay.figures(late)["carry_max_ps"] == pytest.approx(3.1)
    assert dqs_delay.figures(late)["reversals"] == 0
    assert dqs_delay.figures(early)["carry_min_ps"] == pytest.approx(-0.4)
    assert dqs_delay.figures(early)["carry_max_ps"] == pytest.approx(0.6)
    assert dqs_delay.figures(early)["reversals"] == 1


def test_wrong_count_or_missing_delay_fails():
    with pytest.raises(dqs_delay.DelayError):
        dqs_delay.figures(line(tap=9.0, fine=1.2)[:-1])
    delays = line(tap=9.0, fine=1.2)
    delays[40] = np.nan
    with pytest.raises(dqs_delay.DelayError):
        dqs_delay.figures(delays)


def test_far_figures_are_figures_of_the_sweep():
    assert set(dqs_delay.FAR_FIGURES) <= set(dqs_delay.figures(line(tap=9.0, fine=1.2)))
