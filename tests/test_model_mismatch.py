# =============================================================================
# test_model_mismatch.py : trip points of the offset ramp
# =============================================================================
import numpy as np
import pytest

from jardq import mismatch

HALF = mismatch.SWEEP_SPAN


def ramp_table(path, up_trip, down_trip, strobe=False):
    """A ramp table whose output switches at up_trip going up and down_trip going down."""
    half = HALF / 2 if strobe else HALF
    low, high = mismatch.VREF - half, mismatch.VREF + half
    settle, ramp, hold = mismatch.RAMP_SETTLE, mismatch.RAMP_TIME, mismatch.RAMP_HOLD
    time = np.linspace(0.0, settle + 2 * ramp + hold, 4201)
    level = np.interp(time, [0, settle, settle + ramp, settle + ramp + hold, settle + 2 * ramp + hold],
                      [low, low, high, high, low])
    rising = time < settle + ramp + hold / 2
    output = np.where(rising, np.tanh((level - up_trip) / 1e-4), np.tanh((level - down_trip) / 1e-4)) * 0.7
    lines = ["time v(inp) rxdiff difference"]
    lines += [f"{t:.6e} {v:.6e} {4 * (v - mismatch.VREF):.6e} {o:.6e}" for t, v, o in zip(time, level, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_offset_is_midpoint_and_hysteresis_is_distance(tmp_path):
    table = ramp_table(tmp_path / "ramp.dat", mismatch.VREF + 0.004, mismatch.VREF - 0.002)
    offset, hysteresis, stuck = mismatch.swept_offset(table, strobe=False)
    assert offset == pytest.approx(-0.001, abs=5e-5)
    assert hysteresis == pytest.approx(0.006, abs=1e-4)
    assert stuck == []


def test_swapped_trips_give_the_opposite_offset(tmp_path):
    table = ramp_table(tmp_path / "ramp.dat", mismatch.VREF + 0.002, mismatch.VREF - 0.004)
    offset, _, _ = mismatch.swept_offset(table, strobe=False)
    assert offset == pytest.approx(0.001, abs=5e-5)


def test_strobe_offset_is_doubled(tmp_path):
    table = ramp_table(tmp_path / "ramp.dat", mismatch.VREF + 0.003, mismatch.VREF + 0.001, strobe=True)
    offset, hysteresis, _ = mismatch.swept_offset(table, strobe=True)
    assert offset == pytest.approx(-0.004, abs=1e-4)
    assert hysteresis == pytest.approx(0.004, abs=2e-4)


def test_a_part_that_never_switches_down_is_flagged(tmp_path):
    table = ramp_table(tmp_path / "ramp.dat", mismatch.VREF + 0.004, mismatch.VREF - 1.0)
    offset, hysteresis, stuck = mismatch.swept_offset(table, strobe=False)
    assert stuck == ["down"]
    assert hysteresis > HALF


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(mismatch.OffsetError):
        mismatch.swept_offset(tmp_path / "none.dat", strobe=False)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(inp) rxdiff difference\n0 0.1 x 0\n1e-9 0.1 0 0\n2e-9 0.1 0 0\n")
    with pytest.raises(mismatch.OffsetError):
        mismatch.swept_offset(garbled, strobe=False)
