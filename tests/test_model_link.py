# =============================================================================
# test_model_link.py : superposition eye, stages and sampling point
# =============================================================================
import numpy as np
import pytest

from jardq import link

UI = link.UI
DT = 0.5e-12
PER_UI = int(round(UI / DT))


# =============================================================================
# Superposition
# =============================================================================
def two_tap_pulse(main, post, length=6):
    """A pulse of main for one UI and post for the next, zero after."""
    pulse = np.zeros(length * PER_UI)
    pulse[:PER_UI] = main
    pulse[PER_UI:2 * PER_UI] = post
    return pulse


def test_superpose_places_each_bit_one_ui_later():
    pulse = two_tap_pulse(1.0, 0.25)
    wave = link.superpose(pulse, DT, [1, 0, 0, 1])
    middle = PER_UI // 2
    assert wave[[middle, PER_UI + middle, 2 * PER_UI + middle, 3 * PER_UI + middle]] == pytest.approx(
        [1.0, 0.25, 0.0, 1.0])


def test_two_tap_superposition_eye():
    # a post cursor of 0.25 closes the eye from 1 to 0.75; the threshold sits at 0.5
    bits = [int(bit) for bit in np.random.default_rng(3).integers(0, 2, 200)]
    pulse = two_tap_pulse(1.0, 0.25)
    wave = link.superpose(pulse, DT, bits) - 0.5
    found = link.superposition_eye(wave, DT, bits, reference=UI / 2, skip=4)
    assert found.height == pytest.approx(0.75, abs=1e-6)
    assert found.width_ui == pytest.approx(1.0, abs=0.02)


def test_two_tap_eye_with_a_pre_cursor_aggressor():
    bits = [int(bit) for bit in np.random.default_rng(4).integers(0, 2, 200)]
    other = [int(bit) for bit in np.random.default_rng(5).integers(0, 2, 200)]
    wave = link.pattern_waveform(two_tap_pulse(1.0, 0.25), two_tap_pulse(0.05, 0.0), two_tap_pulse(0.1, 0.0),
                                 DT, bits, other, other) - 0.5
    found = link.superposition_eye(wave, DT, bits, reference=UI / 2, skip=4)
    assert found.height == pytest.approx(0.75 - 0.15, abs=1e-6)


def test_superpose_rejects_a_ui_off_the_grid_and_bad_bits():
    with pytest.raises(link.ModelError):
        link.superpose(np.ones(10), 0.3e-12, [1, 0])
    with pytest.raises(link.ModelError):
        link.superpose(np.ones(10), DT, [1, 2])
    with pytest.raises(link.ModelError):
        link.pattern_waveform(np.ones(10), np.ones(10), np.ones(10), DT, [1, 0], [1], [1, 0])


def test_pulse_response_keeps_dc_gain_and_delays():
    step = np.ones(4000)
    out = link.pulse_response(step, DT, 4.0, 10e9, 0.7)
    assert out[-1] == pytest.approx(4.0, rel=2e-3)
    # half of the final value is reached after the input, not before
    assert np.argmax(out > 2.0) > 10


def test_pulse_response_rejects_bad_poles():
    with pytest.raises(link.ModelError):
        link.pulse_response(np.ones(100), DT, 4.0, -1e9, 0.7)
    with pytest.raises(link.ModelError):
        link.pulse_response(np.array([1.0, np.nan, 1.0, 1.0]), DT, 4.0, 1e9, 0.7)


def test_limiter_clips_and_shifts():
    stage = link.Limiter(gain=10.0, swing=0.7, tau=0.0, delay=5e-12)
    out = stage.apply(np.array([-1.0] * 20 + [1.0] * 40), DT)
    assert out[-1] == pytest.approx(0.7, rel=1e-6)
    assert out[0] == pytest.approx(-0.7, rel=1e-6)
    assert np.argmax(out > 0) == 20 + 10


def test_strobe_eye_narrows_with_duty_error():
    bits = [int(bit) for bit in np.random.default_rng(6).integers(0, 2, 200)]
    time = np.arange(len(bits) * PER_UI) * DT
    ramp = 20e-12
    levels = np.repeat(np.array(bits, float) * 2 - 1, PER_UI)
    wave = np.convolve(levels, np.ones(int(ramp / DT)) / int(ramp / DT), mode="same")
    assert time.size == wave.size
    straight = link.strobe_eye(wave, DT, bits, UI / 2, 4, duty=0.0)
    skewed = link.strobe_eye(wave, DT, bits, UI / 2, 4, duty=-8e-12)
    assert straight.every.width - skewed.every.width == pytest.approx(8e-12, abs=1e-12)


def test_crossing_slope_of_a_ramp():
    wave = np.linspace(-1.0, 1.0, 401)
    assert link.crossing_slope(wave, DT) == pytest.approx(2.0 / (400 * DT), rel=1e-6)


# =============================================================================
# The byte
# =============================================================================
def test_bit_slices():
    assert link.bit_slice(0) == ("left", 7)
    assert link.bit_slice(7) == ("left", 0)
    assert link.bit_slice(8) == ("right", 0)
    assert link.bit_slice(15) == ("right", 7)
    with pytest.raises(link.ModelError):
        link.bit_slice(16)


def test_trace_skew_table():
    assert len(link.TRACE_SKEW_PS) == 16
    assert link.TRACE_SKEW_PS[0] == 20 and max(link.TRACE_SKEW_PS) == 20 and min(link.TRACE_SKEW_PS) == 0
    assert sorted(link.TRACE_SKEW_PS) != list(link.TRACE_SKEW_PS)


def timing(**changes):
    spine = {(branch, index): index * 1e-12 for branch in ("left", "right") for index in range(8)}
    values = dict(strobe_insertion=200e-12, strobe_line=np.arange(128) * 2e-12, strobe_duty=-3e-12, spine=spine,
                  data_insertion=150e-12, deskew=np.arange(16) * 2.5e-12, aperture=4e-12, eye_width=70e-12)
    values.update(changes)
    return link.Timing(**values)


def test_sampling_point_for_a_known_offset():
    # clk at bit 0: 200 + 2 c + 7 (far slice) + 4 aperture; eye centre: 20 + 150 + 2.5 d + 50
    rising, falling = link.sampling_error(timing(), 0, 10, 2)
    assert rising == pytest.approx((200 + 20 + 7 + 4 - (20 + 150 + 5 + 50)) * 1e-12)
    assert falling == pytest.approx(rising - 3e-12)


def test_sampling_point_moves_with_strobe_and_deskew_codes():
    first, _ = link.sampling_error(timing(), 3, 10, 0)
    later, _ = link.sampling_error(timing(), 3, 11, 0)
    held, _ = link.sampling_error(timing(), 3, 10, 1)
    assert later - first == pytest.approx(2e-12)
    assert held - first == pytest.approx(-2.5e-12)


def test_eye_edges_in_codes():
    found = link.eye_edges_in_codes(timing(), 0)
    # centre of bit 0 is 220 ps, the clock without line 211 ps, so the centre sits at code 4.5
    assert found[("rising", "left")] == pytest.approx(4.5 - 17.5)
    assert found[("rising", "right")] == pytest.approx(4.5 + 17.5)
    assert found[("falling", "left")] == pytest.approx(4.5 - 17.5 + 1.5)


def test_eye_edges_beyond_the_line_are_reported_as_found():
    found = link.eye_edges_in_codes(timing(strobe_insertion=500e-12), 0)
    assert found[("rising", "right")] < 0


def test_deskew_margin_for_known_skews():
    steps, need, latest, earliest = link.deskew_margin_steps(timing(), [0.0] * 16)
    # lateness is skew less spine: bit 0 20 - 7, bit 10 0 - 5 (right slice 2)
    lateness = [link.TRACE_SKEW_PS[bit] - link.bit_slice(bit)[1] for bit in range(16)]
    assert need == pytest.approx((max(lateness) - min(lateness)) * 1e-12)
    assert steps == pytest.approx((37.5 - max(lateness) + min(lateness)) / 2.5)
    assert lateness[latest] == max(lateness) and lateness[earliest] == min(lateness)


def test_deskew_margin_counts_offsets_both_ways():
    plain = link.deskew_margin_steps(timing(), [0.0] * 16)[0]
    spread = link.deskew_margin_steps(timing(), [1.25e-12] * 16)[0]
    assert plain - spread == pytest.approx(1.0)
    with pytest.raises(link.ModelError):
        link.deskew_margin_steps(timing(), [0.0] * 15)


def test_agreement_in_both_directions():
    assert link.agreement_pct(0.8, 1.0) == pytest.approx(20.0)
    assert link.agreement_pct(1.2, 1.0) == pytest.approx(20.0)
    assert link.agreement_pct(1.0, 0.8) == pytest.approx(25.0)
    with pytest.raises(link.ModelError):
        link.agreement_pct(1.0, 0.0)


def test_minimum_input_interpolates_on_a_log_scale():
    from jardq import clocking
    inputs = clocking.MIN_INPUT_MV
    limit = clocking.DECISION_TIME
    worst = [limit * 3] * 5 + [limit * 1.5, limit * 0.5] + [limit * 0.4] * (len(inputs) - 7)
    found = clocking.minimum_input(worst)
    assert inputs[5] * 1e-3 < found < inputs[6] * 1e-3
    assert found == pytest.approx(np.sqrt(inputs[5] * inputs[6]) * 1e-3, rel=1e-6)


def test_minimum_input_with_an_undecided_point_takes_the_next_input():
    from jardq import clocking
    limit = clocking.DECISION_TIME
    worst = [np.inf] * 4 + [limit * 0.5] * (len(clocking.MIN_INPUT_MV) - 4)
    assert clocking.minimum_input(worst) == pytest.approx(clocking.MIN_INPUT_MV[4] * 1e-3)
    with pytest.raises(clocking.ClockingError):
        clocking.minimum_input([limit * 2] * len(clocking.MIN_INPUT_MV))


def test_minimum_input_beyond_the_test_inputs_uses_full_levels():
    from jardq import clocking
    limit = clocking.DECISION_TIME
    worst = [limit * 1.2] * len(clocking.MIN_INPUT_MV)
    found = clocking.minimum_input(worst, full=(limit * 0.8, 0.7))
    assert found == pytest.approx(np.sqrt(0.2 * 0.7))
    with pytest.raises(clocking.ClockingError):
        clocking.minimum_input(worst, full=(limit * 1.1, 0.7))
