# =============================================================================
# test_model_duty.py : strobe duty error of a DQS receiver offset
# =============================================================================
import numpy as np
import pytest

from jardq import dram, front, lanedeck, link, modelbench

UI = link.UI
PS = 1e-12


# =============================================================================
# Sign of the worst strobe duty
# =============================================================================
def test_worst_duty_moves_away_from_zero():
    worst, other = modelbench.worst_duties(3.0 * PS, 1.2 * PS)
    assert worst == pytest.approx(4.2 * PS)
    assert other == pytest.approx(1.8 * PS)


def test_worst_duty_of_a_negative_nominal_grows_more_negative():
    worst, other = modelbench.worst_duties(-0.23 * PS, 1.2 * PS)
    assert worst == pytest.approx(-1.43 * PS)
    assert other == pytest.approx(0.97 * PS)


def test_worst_duty_ignores_the_sign_of_the_error():
    assert modelbench.worst_duties(-2.0 * PS, -0.5 * PS) == pytest.approx((-2.5 * PS, -1.5 * PS))


def test_zero_nominal_duty_gives_both_signs():
    worst, other = modelbench.worst_duties(0.0, 1.0 * PS)
    assert sorted([worst, other]) == pytest.approx([-1.0 * PS, 1.0 * PS])


# =============================================================================
# Duty arithmetic
# =============================================================================
def test_duty_error_is_offset_times_sensitivity():
    model = {"duty_sensitivity": 0.3 * PS / 1e-3, "slope_input": 4.46e9}
    assert modelbench.strobe_duty_error(model, 9.207e-3) == pytest.approx(2.7621 * PS)
    assert modelbench.strobe_duty_error(model, -8.622e-3) == pytest.approx(-2.5866 * PS)


def test_part_parameters_take_the_measured_sensitivity(monkeypatch):
    base = {"pwd_ps": [0.0] * link.BITS, "strobe_duty_ps": 4.0}
    monkeypatch.setattr(modelbench, "parameter_values",
                        lambda model: {"pwd_ps": list(base["pwd_ps"]), "strobe_duty_ps": base["strobe_duty_ps"]})
    model = {"duty_sensitivity": 0.5 * PS / 1e-3, "slope_input": 4.0e9}
    values = modelbench.part_parameters(model, 0.0, 6e-3)
    assert values["strobe_duty_ps"] == pytest.approx(7.0)


# =============================================================================
# Measurement on a synthetic strobe
# =============================================================================
def square(time, edges, high, ramp=10 * PS, swing=0.3):
    """A differential clock rising at each edge and falling high later, linear ramps."""
    wave = np.full(time.size, -swing)
    for edge in edges:
        up = np.clip((time - edge) / ramp + 0.5, 0.0, 1.0)
        down = np.clip((time - edge - high) / ramp + 0.5, 0.0, 1.0)
        wave += 2 * swing * (up - down)
    return wave


def synthetic_run(burst, high, flight=80 * PS, delay=60 * PS):
    time = np.arange(0.0, burst.first_bit + 30 * UI, 0.5 * PS)
    rising = burst.first_bit + flight + 2 * UI * np.arange((front.DUTY_BITS + dram.POSTAMBLE_UI) // 2)
    pad = square(time, rising, UI)
    out = square(time, rising + delay, high)
    return {"time": time, "v(pad_t)": 0.125 + pad / 2, "v(pad_c)": 0.125 - pad / 2,
            "v(cm_p)": 0.35 + out / 2, "v(cm_n)": 0.35 - out / 2}


def test_strobe_duty_reads_the_high_time_and_sensitivity():
    burst = dram.burst([0] * front.DUTY_BITS, lanedeck.T_SETTLED)
    tables = {"plus": synthetic_run(burst, UI + 3.0 * PS), "minus": synthetic_run(burst, UI - 1.0 * PS)}
    found = front.strobe_duty(tables, burst)
    assert found["duty"]["plus"] == pytest.approx(3.0 * PS, abs=0.01 * PS)
    assert found["duty"]["minus"] == pytest.approx(-1.0 * PS, abs=0.01 * PS)
    assert found["nominal"] == pytest.approx(1.0 * PS, abs=0.01 * PS)
    span = front.DUTY_RUNS["plus"] - front.DUTY_RUNS["minus"]
    assert found["sensitivity"] == pytest.approx(4.0 * PS / span, rel=1e-3)


def test_strobe_duty_skips_the_first_periods():
    burst = dram.burst([0] * front.DUTY_BITS, lanedeck.T_SETTLED)
    run = synthetic_run(burst, UI)
    # A wide first period after the preamble must not reach the median
    first = burst.first_bit + 80 * PS + 60 * PS
    late = (run["time"] > first + UI) & (run["time"] < first + UI + 20 * PS)
    run["v(cm_p)"][late], run["v(cm_n)"][late] = 0.7, 0.0
    found = front.strobe_duty({"plus": run, "minus": synthetic_run(burst, UI)}, burst)
    assert found["duty"]["plus"] == pytest.approx(0.0, abs=0.01 * PS)


def test_strobe_duty_refuses_a_missing_run_or_vector():
    burst = dram.burst([0] * front.DUTY_BITS, lanedeck.T_SETTLED)
    with pytest.raises(front.FrontError):
        front.strobe_duty({"plus": synthetic_run(burst, UI)}, burst)
    broken = synthetic_run(burst, UI)
    del broken["v(cm_n)"]
    with pytest.raises(front.FrontError):
        front.strobe_duty({"plus": broken, "minus": synthetic_run(burst, UI)}, burst)


def test_strobe_duty_refuses_a_clock_that_stops():
    time = np.arange(0.0, 2e-9, 0.5 * PS)
    wave = square(time, [0.5e-9, 0.7e-9], UI)
    with pytest.raises(front.FrontError):
        front.high_time_error(time, wave, 0.0, 2e-9)


def test_duty_deck_places_the_offset_in_series_with_dqs_t(tmp_path):
    text, stop, burst = front.strobe_duty_deck(tmp_path / "header.spice", tmp_path / "cells.spice", (0.3, 0.35))
    lines = text.splitlines()
    assert "Voffset in_t pad_t dc 0" in lines
    assert any(line.startswith("xrx in_t pad_c ") for line in lines)
    assert [line for line in lines if line.startswith("alter")] == ["alter Voffset dc = 0.005",
                                                                     "alter Voffset dc = -0.005"]
    assert ".ic v(vbp)=0.300000 v(vbn)=0.350000" in lines
    assert all(line.endswith(" uic") for line in lines if line.startswith("tran "))
    assert stop > burst.first_bit + (front.DUTY_BITS + dram.POSTAMBLE_UI) * UI
