# =============================================================================
# test_line_mismatch.py : seeding, steps and duty of the line mismatch bench
# =============================================================================
import re

import numpy as np
import pytest

from jardq import linemismatch as lm

PS = 1e-12

CELL = {"inv": [".subckt inv a y vdd vss",
                "Np y a vdd vdd pmos_lvt l=20n nfin=1",
                "Nn y a vss vss nmos_lvt l=20n nfin=4",
                ".ends inv"]}


def shifts(lines):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", "\n".join(lines))]


# =============================================================================
# Seeds and parts
# =============================================================================
def test_seeds_are_consecutive_and_need_one():
    assert lm.seeds(301, 4) == [301, 302, 303, 304]
    with pytest.raises(lm.LineMismatchError):
        lm.seeds(301, 0)


def test_same_seed_gives_the_same_part():
    first, count = lm.part_copy(CELL, 301)
    again, _ = lm.part_copy(CELL, 301)
    other, _ = lm.part_copy(CELL, 302)
    assert first == again and count == 2
    assert shifts(first) != shifts(other)
    assert first[0].split()[1] == "inv_s301"


def test_nominal_part_is_renamed_without_shifts():
    lines, count = lm.part_copy(CELL, None)
    assert count == 0 and not shifts(lines)
    assert lines[0].split()[1] == "inv_nominal"


def test_shift_spread_falls_with_the_root_of_the_fins():
    drawn = np.array([shifts(lm.part_copy(CELL, seed)[0]) for seed in range(1000, 1400)])
    one_fin, four_fins = drawn[:, 0].std(), drawn[:, 1].std()
    assert one_fin == pytest.approx(0.015, rel=0.12)
    assert four_fins == pytest.approx(0.0075, rel=0.12)


def test_worst_keeps_the_sign():
    assert lm.worst([0.3, -0.5, 0.4]) == (-0.5, 1)
    with pytest.raises(lm.LineMismatchError):
        lm.worst([])


# =============================================================================
# Line steps
# =============================================================================
def linear_line(tap=9 * PS, fine=1.2 * PS, start=95 * PS):
    return {code: start + (code // 8) * tap + (code % 8) * fine for code in range(128)}


def test_codes_cover_taps_and_tap_zero_fine_steps():
    assert lm.line_codes() == list(range(8)) + [8 * tap for tap in range(1, 16)]
    nominal = lm.line_codes(nominal=True)
    assert 63 in nominal and 64 in nominal and 127 not in nominal


def test_carry_is_tap_less_fine_span():
    found = lm.step_figures(linear_line())
    assert found["carry_max"] == pytest.approx(9 * PS - 7 * 1.2 * PS)
    assert found["carry_min"] == pytest.approx(found["carry_max"])
    assert found["step_max"] == pytest.approx(1.2 * PS)
    assert found["reversals"] == 0


def test_a_short_tap_is_a_reversal_at_its_carry():
    delays = linear_line()
    for code in range(16, 128):
        delays[code] -= 1.5 * PS
    found = lm.step_figures(delays)
    assert found["carry_min"] == pytest.approx(0.6 * PS - 1.5 * PS)
    assert found["reversals"] == 1
    assert np.argmin(found["carries"]) == 1


def test_a_long_tap_sets_the_largest_step_and_its_code():
    delays = linear_line()
    for code in range(64, 128):
        delays[code] += 2.5 * PS
    found = lm.step_figures(delays)
    assert found["step_max"] == pytest.approx(0.6 * PS + 2.5 * PS)
    assert found["carry_worst_code"] == 63


def test_missing_or_bad_code_fails():
    delays = linear_line()
    del delays[40]
    with pytest.raises(lm.LineMismatchError, match="40"):
        lm.step_figures(delays)
    delays = linear_line()
    delays[3] = np.nan
    with pytest.raises(lm.LineMismatchError):
        lm.step_figures(delays)


def test_carry_check_of_a_separable_line_is_zero():
    error, spread = lm.carry_check(linear_line())
    assert error == pytest.approx(0, abs=1e-18) and spread == pytest.approx(0, abs=1e-18)
    delays = linear_line()
    delays[63] += 0.2 * PS
    error, spread = lm.carry_check(delays)
    assert error == pytest.approx(0.2 * PS) and spread == pytest.approx(0.2 * PS)


def test_carry_check_needs_the_last_fine_codes():
    delays = {code: value for code, value in linear_line().items() if code in lm.line_codes()}
    with pytest.raises(lm.LineMismatchError):
        lm.carry_check(delays)


# =============================================================================
# clkbuf phase
# =============================================================================
def square(time, rises, high, delay_rise=0.0, delay_fall=0.0, vdd=0.7):
    """Trapezoid clock with 10 ps edges, rising at rises, high for high."""
    points_t, points_v = [0.0], [0.0]
    for rise in rises:
        up, down = rise + delay_rise, rise + high + delay_fall
        points_t += [up - 5 * PS, up + 5 * PS, down - 5 * PS, down + 5 * PS]
        points_v += [0.0, vdd, vdd, 0.0]
    return np.interp(time, points_t, points_v)


def test_phase_errors_of_known_edges():
    period = lm.DUTY_PERIOD
    time = np.arange(0, 7 * period, 0.25 * PS)
    rises = 20 * PS + period * np.arange(7)
    lout = square(time, rises, 0.5 * period - 2 * PS)
    clk = square(time, rises, 0.5 * period, delay_rise=20 * PS, delay_fall=20 * PS)
    # clkb rises 20.7 ps after the input falls and falls 20 ps after it rises
    clkb = square(time, rises + 0.5 * period - 2 * PS + 20.7 * PS, 0.5 * period + 1.3 * PS)
    own, total = lm.phase_errors(time, lout, clk, clkb, 0.7)
    assert own == pytest.approx(0.7 * PS, abs=0.02 * PS)
    assert total == pytest.approx(0.7 * PS - 2 * PS, abs=0.02 * PS)


def test_phase_errors_need_enough_cycles():
    time = np.arange(0, 2 * lm.DUTY_PERIOD, 1 * PS)
    wave = square(time, [20 * PS], 100 * PS)
    with pytest.raises(lm.LineMismatchError):
        lm.phase_errors(time, wave, wave, 0.7 - wave, 0.7)
