# =============================================================================
# test_budget.py : amplitude budget on known residuals
# =============================================================================
import pytest

from jardq import link

MV = 1e-3


def test_budget_of_a_known_residual():
    # half of 138 mV, less 14.1 x 0.5 mV, 2 mV minimum input and offsets of 4, 15 and 10 mV
    margin = link.budget_margin(138 * MV, 0.5 * MV, 2 * MV, [4 * MV, 15 * MV, 10 * MV])
    assert margin == pytest.approx((69 - 7.05 - 2 - 4 - 15 - 10) * MV)


def test_budget_offsets_count_whatever_their_sign():
    plus = link.budget_margin(138 * MV, 0.5 * MV, 2 * MV, [4 * MV, 15 * MV])
    minus = link.budget_margin(138 * MV, 0.5 * MV, 2 * MV, [-4 * MV, -15 * MV])
    assert plus == pytest.approx(minus)


def test_budget_goes_negative_when_noise_doubles_past_the_residual():
    assert link.budget_margin(40 * MV, 1 * MV, 0, []) == pytest.approx(5.9 * MV)
    assert link.budget_margin(40 * MV, 2 * MV, 0, []) == pytest.approx(-8.2 * MV)


def test_amplitude_budget_lines_add_to_the_margin():
    lines, margin = link.amplitude_budget(eye_no_crosstalk=600 * MV, eye_height=540 * MV, noise_rms=2 * MV,
                                          min_input=10 * MV, stage_offset=-5 * MV, receiver_offset=6 * MV,
                                          vref_error=-10 * MV, gain=4.0)
    assert sum(line.value for line in lines) == pytest.approx(margin)
    # 300 - 30 crosstalk - 40 VREF - 24 offset - 5 - 10 - 28.2 noise
    assert margin == pytest.approx((300 - 30 - 40 - 24 - 5 - 10 - 28.2) * MV)
    names = [line.name for line in lines]
    assert any("crosstalk" in name for name in names) and any("noise" in name for name in names)


def test_gain_multiplies_only_the_receiver_terms():
    low = link.amplitude_budget(600 * MV, 600 * MV, 0, 0, 5 * MV, 6 * MV, 10 * MV, 2.0)[1]
    high = link.amplitude_budget(600 * MV, 600 * MV, 0, 0, 5 * MV, 6 * MV, 10 * MV, 4.0)[1]
    assert low - high == pytest.approx(2 * 16 * MV)


@pytest.mark.parametrize("values, expected", [([3.0, -7.0, 5.0], -7.0), ([-7.0, 5.0, 3.0], -7.0),
                                              ([5.0, 3.0, 7.5], 7.5), ([7.5, 3.0, 5.0], 7.5)])
def test_worst_is_the_largest_magnitude_in_any_order(values, expected):
    assert link.worst(values) == expected


def test_budget_rejects_garbled_inputs():
    with pytest.raises(link.ModelError):
        link.budget_margin(float("nan"), 0.5 * MV, 0, [])
    with pytest.raises(link.ModelError):
        link.budget_margin(100 * MV, -0.5 * MV, 0, [])
    with pytest.raises(link.ModelError):
        link.budget_margin(100 * MV, 0.5 * MV, 0, [float("inf")])
    with pytest.raises(link.ModelError):
        link.worst([])


def test_pulse_width_distortion_of_an_offset():
    # 15 mV on 3.3 mV/ps
    assert link.pulse_width_distortion(15 * MV, 3.3e9) == pytest.approx(15 / 3.3 * 1e-12)
    assert link.pulse_width_distortion(-15 * MV, 3.3e9) == pytest.approx(-15 / 3.3 * 1e-12)
    with pytest.raises(link.ModelError):
        link.pulse_width_distortion(15 * MV, 0.0)


# =============================================================================
# Front-end budget bench
# =============================================================================
def test_front_jobs_are_block_measurements(tmp_path):
    from jardq import modelbench, spice
    with pytest.raises(modelbench.BenchError, match="no block measurement is named lane"):
        modelbench.measure_corner(tmp_path, spice.corner("tt"), only=["front", "lane"])


def test_part_offsets_give_a_failed_part_the_worst_offset():
    from jardq import modelbench
    part = {"offset": 3 * MV, "rx_offset": 2 * MV, "d2c_offset": 1 * MV, "stuck": False, "hysteresis": 4 * MV}
    worse = dict(part, offset=-7 * MV, stuck=True, hysteresis=6 * MV)
    found = modelbench.part_offsets({"dq": [part, worse, RuntimeError("no convergence")]})
    assert list(found["total"]) == pytest.approx([3 * MV, -7 * MV, -7 * MV])
    assert found["worst_bit"] == 1
    assert found["failed"] == [3] and found["stuck"] == [2]
    assert found["hysteresis"] == pytest.approx(6 * MV)
