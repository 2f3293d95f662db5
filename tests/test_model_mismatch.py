# =============================================================================
# test_model_mismatch.py : trip points of the offset ramp
# =============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from jardq import mismatch

HALF = mismatch.SWEEP_SPAN


def ramp_table(path, up_trip, down_trip, strobe=False):
    """A ramp table whose output switches at up_trip going up and down_trip going down."""
    points = mismatch.ramp_points(strobe)
    turn, stop = mismatch.ramp_turn(strobe)
    time = np.linspace(0.0, stop, 4201)
    level = np.interp(time, [when for when, _ in points], [volts for _, volts in points])
    rising = time < turn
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


@pytest.mark.parametrize("strobe", [False, True])
def test_ramp_spans_the_sweep_and_crosses_the_window_at_its_slope(strobe):
    points = mismatch.ramp_points(strobe)
    times, levels = np.array(points).T
    half = HALF / 2 if strobe else HALF
    assert levels[0] == levels[-1] == pytest.approx(mismatch.VREF - half)
    assert levels.max() == pytest.approx(mismatch.VREF + half)
    assert np.all(np.diff(times) > 0)
    turn, stop = mismatch.ramp_turn(strobe)
    assert stop == times[-1] and times[0] < turn < stop
    assert np.interp(turn, times, levels) == pytest.approx(mismatch.VREF + half)
    slopes = np.abs(np.diff(levels) / np.diff(times))
    inside = np.abs((levels[:-1] + levels[1:]) / 2 - mismatch.VREF) < 1e-9
    if strobe:
        assert slopes[slopes > 0] == pytest.approx(mismatch.STROBE_SLOPE / 2)
    else:
        assert slopes[inside] == pytest.approx(mismatch.RAMP_SLOPE)
        assert np.all(slopes[~inside & (slopes > 0)] >= mismatch.RAMP_SLOPE)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(mismatch.OffsetError):
        mismatch.swept_offset(tmp_path / "none.dat", strobe=False)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(inp) rxdiff difference\n0 0.1 x 0\n1e-9 0.1 0 0\n2e-9 0.1 0 0\n")
    with pytest.raises(mismatch.OffsetError):
        mismatch.swept_offset(garbled, strobe=False)


# =============================================================================
# Ramp deck and its retry
# =============================================================================
BLOCKS = {
    "bias": [".subckt bias pd_n vbp vbn vdd vss", "Nb vbp vbp vdd vdd pmos_lvt l=20n nfin=4", ".ends"],
    "rx_af": [".subckt rx_af inp inn outp outn vbp vbn pd_n vdd vss",
              "Na outp inp vdd vdd pmos_lvt l=20n nfin=16", ".ends"],
    "d2c": [".subckt d2c inp inn outp outn vbp vbn pd_n vdd vss", "Nd outp inp 0 0 nmos_lvt l=20n nfin=2", ".ends"],
}


def test_ramp_deck_solves_one_operating_point_and_reads_the_check_after_it():
    text, count = mismatch.offset_deck("header.spice", BLOCKS, 3, False)
    control = text.split(".control")[1]
    commands = [line.split()[0] for line in control.splitlines() if line.strip()]
    assert "op" not in commands and commands.count("tran") == 1
    assert commands.index("print") > commands.index("tran")
    assert count == 3


def test_ramp_retries_a_collapsed_step_at_the_next_step(tmp_path, monkeypatch):
    steps = []

    def fake_run(deck, folder, timeout_minutes=60):
        steps.append(float(re.search(r"(?m)^tran (\S+)", deck.read_text())[1]))
        if len(steps) == 1:
            raise mismatch.spice.SimulationError("offset_dq_3.cir failed (exit 1): Timestep too small")
        return "@ncheck0[vth] = 0.3\n", 1.0

    monkeypatch.setattr(mismatch.spice, "run_timed", fake_run)
    mismatch.run_ramp(tmp_path, "header.spice", BLOCKS, 3, False, "dq_3")
    assert steps == pytest.approx(mismatch.RAMP_STEPS[:2])


def test_ramp_raises_other_errors_and_the_last_collapse(tmp_path, monkeypatch):
    def other(deck, folder, timeout_minutes=60):
        raise mismatch.spice.SimulationError("offset_dq_3.cir failed (exit 1): Error: unknown model")

    monkeypatch.setattr(mismatch.spice, "run_timed", other)
    with pytest.raises(mismatch.spice.SimulationError, match="unknown model"):
        mismatch.run_ramp(tmp_path, "header.spice", BLOCKS, 3, False, "dq_3")

    calls = []

    def always(deck, folder, timeout_minutes=60):
        calls.append(deck)
        raise mismatch.spice.SimulationError("offset_dqs_101.cir failed (exit 1): Timestep too small")

    monkeypatch.setattr(mismatch.spice, "run_timed", always)
    with pytest.raises(mismatch.spice.SimulationError, match="Timestep too small"):
        mismatch.run_ramp(tmp_path, "header.spice", BLOCKS, 101, True, "dqs_101")
    assert len(calls) == len(mismatch.STROBE_STEPS)


# =============================================================================
# Warped strobe ramp
# =============================================================================
def warped_table(path, up_trip, down_trip, rush=5.0, tau_end=None):
    """A strobe table on warped time, the real time running rush times slower than tau."""
    points = mismatch.ramp_points(True)
    turn, stop = mismatch.ramp_turn(True)
    tau = np.linspace(0.0, stop if tau_end is None else tau_end, 4201)
    level = np.interp(tau, [when for when, _ in points], [volts for _, volts in points])
    output = np.where(tau < turn, np.tanh((level - up_trip) / 1e-4), np.tanh((level - down_trip) / 1e-4)) * 0.7
    lines = ["time v(inp) rxdiff difference v(tau)"]
    lines += [f"{t / rush:.6e} {v:.6e} {4 * (v - mismatch.VREF):.6e} {o:.6e} {t * 1e9:.6e}"
              for t, v, o in zip(tau, level, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_slow_spans_of_the_default_bounds():
    (up_first, up_last), (down_first, down_last) = mismatch.slow_spans(mismatch.default_bounds())
    assert mismatch.default_bounds() == pytest.approx((-0.013, 0.013))
    assert (up_first, up_last) == pytest.approx((1.45e-9, 4.1e-9))
    assert (down_first, down_last) == pytest.approx((5.65e-9, 8.3e-9))
    with pytest.raises(mismatch.OffsetError):
        mismatch.slow_spans((-0.05, 0.013))


def test_warped_deck_pauses_at_the_ramp_end_and_writes_tau():
    text, _ = mismatch.offset_deck("header.spice", BLOCKS, 101, True, bounds=mismatch.default_bounds())
    assert "Vsweep" not in text and re.search(r"(?m)^Bsweep inp 0 V=pwl\(v\(tau\),", text)
    assert re.search(r"(?m)^stop when v\(tau\) > 8\.3", text)
    assert re.search(r"(?m)^wrdata \S+ v\(inp\) rxdiff difference v\(tau\)$", text)
    assert "1.450000" in text and "5.650000" in text
    plain, _ = mismatch.offset_deck("header.spice", BLOCKS, 101, True)
    assert "v(tau)" not in plain and "Vsweep" in plain


def test_warped_table_is_read_on_its_own_time(tmp_path):
    table = warped_table(tmp_path / "ramp.dat", mismatch.VREF + 0.003, mismatch.VREF + 0.001 - 0.010)
    offset, hysteresis, stuck = mismatch.swept_offset(table, strobe=True)
    assert offset == pytest.approx(2 * 0.003, abs=1e-4)
    assert hysteresis == pytest.approx(2 * 0.012, abs=2e-4)
    assert stuck == []
    assert mismatch.trips_past_lead(table, mismatch.default_bounds())
    assert not mismatch.trips_past_lead(table, (0.0, 0.013))


def test_warped_table_short_of_its_end_or_on_dq_fails(tmp_path):
    short = warped_table(tmp_path / "short.dat", mismatch.VREF + 0.003, mismatch.VREF - 0.009, tau_end=7e-9)
    with pytest.raises(mismatch.OffsetError, match="before its end"):
        mismatch.swept_offset(short, strobe=True)
    table = warped_table(tmp_path / "ramp.dat", mismatch.VREF + 0.003, mismatch.VREF - 0.009)
    with pytest.raises(mismatch.OffsetError, match="v\\(tau\\)"):
        mismatch.swept_offset(table, strobe=False)


def test_learned_bounds_stay_inside_the_default():
    assert mismatch.learned_bounds([]) == mismatch.default_bounds()
    trips = [(mismatch.VREF + 0.009, mismatch.VREF - 0.0125), (mismatch.VREF + 0.015, mismatch.VREF - 0.018)]
    assert mismatch.learned_bounds(trips) == pytest.approx((0.007, -0.014))
    near = [(mismatch.VREF - 0.0015, mismatch.VREF + 0.0015)]
    assert mismatch.learned_bounds(near) == pytest.approx(mismatch.default_bounds())


def test_a_trip_short_of_its_lead_runs_again_and_a_stuck_part_runs_the_whole_ramp(tmp_path, monkeypatch):
    decks = []
    trips = {"up": mismatch.VREF + 0.003, "down": mismatch.VREF - 0.009}

    def fake_run(deck, folder, timeout_minutes=60):
        text = deck.read_text()
        table = Path(folder) / re.search(r"(?m)^wrdata (\S+)", text)[1]
        bounds = re.search(r"tanh\(\(v\(tau\)-([\d.]+)\)", text)
        decks.append(float(bounds[1]) if bounds else None)
        if bounds:
            warped_table(table, trips["up"], trips["down"])
        else:
            ramp_table(table, trips["up"], trips["down"], strobe=True)
        return "@ncheck0[vth] = 0.3\n", 1.0

    monkeypatch.setattr(mismatch.spice, "run_timed", fake_run)
    mismatch.run_ramp(tmp_path, "header.spice", BLOCKS, 101, True, "dqs_101", bounds=(0.0, -0.02))
    assert decks == pytest.approx([2.1, 1.45])

    decks.clear()
    trips["up"] = mismatch.VREF + 1.0
    mismatch.run_ramp(tmp_path, "header.spice", BLOCKS, 101, True, "dqs_101")
    assert decks[0] == pytest.approx(1.45) and decks[1:] == [None]
