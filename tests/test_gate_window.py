# =============================================================================
# test_gate_window.py : gate sweep arithmetic of the gate window bench
# =============================================================================
import sys
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import gate_window  # noqa: E402


# ---------------------------------------------------------- opening_times ----
def test_opening_times_refer_to_code_zero():
    opening = gate_window.opening_times(70.0, [140.0, 190.0, 250.0], 100.0)
    assert opening == pytest.approx([-30.0, 20.0, 80.0])


def test_opening_times_reject_a_bad_line():
    with pytest.raises(gate_window.WindowError):
        gate_window.opening_times(70.0, [140.0, float("nan")], 100.0)
    with pytest.raises(gate_window.WindowError):
        gate_window.opening_times(70.0, [], 100.0)
    with pytest.raises(gate_window.WindowError):
        gate_window.opening_times(70.0, [140.0, 190.0], float("nan"))


# ---------------------------------------------------------- inside_window ----
def test_window_edges_are_inclusive():
    passing = gate_window.inside_window([-0.1, 0.0, 150.0, 300.0, 300.1])
    assert passing.tolist() == [False, True, True, True, False]


# ------------------------------------------------------------- run_around ----
def test_run_around_counts_the_unbroken_run():
    passing = [False, True, True, True, False, True]
    assert gate_window.run_around(passing, 2) == 3
    assert gate_window.run_around(passing, 1) == 3
    assert gate_window.run_around(passing, 5) == 1


def test_run_around_zero_on_a_failing_code():
    assert gate_window.run_around([True, False, True], 1) == 0


def test_run_around_rejects_a_code_off_the_line():
    with pytest.raises(gate_window.WindowError):
        gate_window.run_around([True, True], 2)


# -------------------------------------------------------- window_margins ----
def test_margins_to_both_edges():
    early, late = gate_window.window_margins(113.7)
    assert early == pytest.approx(113.7)
    assert late == pytest.approx(186.3)


# ------------------------------------------------------ least_over_phases ----
def test_least_over_phases_on_an_even_line():
    line = np.arange(64) * 60.0
    assert gate_window.least_over_phases(line) == 5
    line = np.arange(64) * 61.0
    assert gate_window.least_over_phases(line) == 4


def test_least_over_phases_needs_a_line_longer_than_the_window():
    with pytest.raises(gate_window.WindowError):
        gate_window.least_over_phases([0.0, 100.0, 200.0])


# ---------------------------------------------------------- checked_codes ----
def test_checked_codes_add_a_code_each_side():
    passing = [False, False, True, True, False, False]
    assert gate_window.checked_codes(passing, 3, 6) == [1, 2, 3, 4]
    assert gate_window.checked_codes([True, False], 0, 2) == [0, 1]


# ----------------------------------------------------------- trained_gate ----
def test_trained_gate_given_needs_both_values(tmp_path):
    half = Namespace(trained_code=11, gate_lead_ps=None)
    with pytest.raises(gate_window.WindowError):
        gate_window.trained_gate(half, tmp_path / "none.txt", tmp_path)
    both = Namespace(trained_code=11, gate_lead_ps=600.0)
    assert gate_window.trained_gate(both, tmp_path / "none.txt", tmp_path)[:2] == (11, 600.0)


# ------------------------------------------------- recovery verdicts (bench) ----
def one_read(tag, passed):
    return {f"{tag}_edges_passed": passed, f"{tag}_first_edge": 0, f"{tag}_open_lead_ps": 210.0,
            f"{tag}_div4_after_clk0_ps": 61.0, f"{tag}_rstn_before_clk0_ps": 500.0, f"{tag}_clk_edges": passed,
            f"{tag}_div2_edges": (passed + 1) // 2, f"{tag}_div4_edges": (passed + 3) // 4, f"{tag}_closed": 1,
            f"{tag}_edges_after_close": 1, f"{tag}_close_after_fall_ps": 38.0, f"{tag}_rstn_falls": 1,
            f"{tag}_rstn_after_last_div4_ps": 563.0, f"{tag}_div2_least_pulse_ps": 189.0,
            f"{tag}_div4_least_pulse_ps": 389.0, f"{tag}_div2_low_at_end": 1, f"{tag}_div4_low_at_end": 1}


def recovery_results(shift_ps):
    results = {"rec63_open_shift_ps": shift_ps}
    results.update(one_read("rec63_read1", 11))
    results.update(one_read("rec63_read2", 11))
    return results


@pytest.fixture(scope="module")
def gate_bench():
    import dqs_gate_tb
    return dqs_gate_tb


def test_recovery_counts_a_one_word_read(gate_bench):
    verdicts = gate_bench.judge(recovery_results(0.1))
    names = ("bit0", "count", "close", "reset")
    assert all(verdicts[f"rec63_read{index}_{name}"] for index in (1, 2) for name in names)
    assert verdicts["rec63_same_open"]


def test_recovery_fails_a_moved_opening(gate_bench):
    assert not gate_bench.judge(recovery_results(-23.9))["rec63_same_open"]
    assert gate_bench.judge(recovery_results(-4.9))["rec63_same_open"]


def test_recovery_fails_a_second_read_on_edge_one(gate_bench):
    results = recovery_results(0.1)
    results["rec63_read2_first_edge"] = 1
    assert not gate_bench.judge(results)["rec63_read2_bit0"]


def test_two_word_burst_count_unchanged(gate_bench):
    verdicts = gate_bench.judge(one_read("ontime", 19))
    assert verdicts["ontime_count"]
    assert not gate_bench.judge(one_read("ontime", 11))["ontime_count"]
