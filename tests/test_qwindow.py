# =============================================================================
# test_qwindow.py : q window against the logic's input delays
# =============================================================================
import numpy as np
import pytest

from jardq import modelbench

PS = 1e-12

MIN_LINE = "set_input_delay -clock clk_div4 -clock_fall -min 200.0 [get_ports {q[*]}]"
MAX_LINE = "set_input_delay -clock clk_div4 -clock_fall -max 330.0 [get_ports {q[*]}]"
OTHER = ["current_design jardq_ctrl",
         "create_clock -name clk_div4 -period  800 [get_ports clk_div4]",
         "set_input_delay  320 -clock clk $core_inputs",
         "# q changes after the falling edge of clk_div4"]


def sdc(tmp_path, lines):
    path = tmp_path / "constraint.sdc"
    path.write_text("\n".join(lines) + "\n")
    return path


# =============================================================================
# Parser
# =============================================================================
def test_parser_reads_both_bounds(tmp_path):
    bounds = modelbench.q_input_delays(sdc(tmp_path, OTHER + ["", "    " + MIN_LINE, MAX_LINE]))
    assert bounds == {"min": 200.0, "max": 330.0}


def test_parser_reads_the_project_constraints():
    bounds = modelbench.q_input_delays()
    assert bounds["min"] <= bounds["max"]


@pytest.mark.parametrize("lines, message", [
    ([MAX_LINE], "lacks the -min"),
    ([MIN_LINE], "lacks the -max"),
    ([], "lacks the -min and -max"),
    ([MIN_LINE, MAX_LINE, MIN_LINE], "-min input delay of q is given twice"),
    ([MIN_LINE, MAX_LINE, MAX_LINE.replace("330.0", "340.0")], "-max input delay of q is given twice"),
    ([MIN_LINE.replace("200.0", "2O0.0"), MAX_LINE], "unparsed -min value"),
    ([MIN_LINE, MAX_LINE.replace("330.0", "nan")], "unparsed -max value"),
    ([MIN_LINE.replace(" -clock_fall", ""), MAX_LINE], "unparsed input delay"),
    ([MIN_LINE, MAX_LINE.replace("{q[*]}", "{q[3]}")], "unparsed input delay"),
    ([MIN_LINE, MAX_LINE.replace("-max 330.0", "-max")], "unparsed input delay"),
    ([MIN_LINE, MAX_LINE + " ;# late"], "unparsed input delay"),
    ([MIN_LINE.replace("200.0", "400.0"), MAX_LINE], "exceeds its -max"),
])
def test_parser_rejects(tmp_path, lines, message):
    with pytest.raises(modelbench.BenchError, match=message):
        modelbench.q_input_delays(sdc(tmp_path, OTHER + lines))


def test_parser_names_the_line(tmp_path):
    path = sdc(tmp_path, OTHER + [MIN_LINE, MAX_LINE.replace("330.0", "3x0")])
    with pytest.raises(modelbench.BenchError, match=r"constraint\.sdc:6:"):
        modelbench.q_input_delays(path)


def test_parser_needs_the_file(tmp_path):
    with pytest.raises(modelbench.BenchError, match="is missing"):
        modelbench.q_input_delays(tmp_path / "none.sdc")


# =============================================================================
# Check
# =============================================================================
BOUNDS = {"min": 200.0, "max": 330.0}


def window(early, late):
    return {"early": early * PS, "late": late * PS}


@pytest.mark.parametrize("early, late", [(210.8, 320.8), (200.0, 330.0)])
def test_check_passes_inside_the_window(early, late):
    modelbench.check_q_window(window(early, late), BOUNDS, "tt")


@pytest.mark.parametrize("early, late, message", [
    (199.5, 320.0, r"corner ss: the earliest q edge, 199\.50 ps, lies below the -min of 200 ps"),
    (215.0, 334.2, r"corner ss: the latest q edge, 334\.20 ps, lies above the -max of 330 ps"),
    (190.0, 340.0, r"earliest q edge, 190\.00 ps.* and the latest q edge, 340\.00 ps"),
])
def test_check_fails_outside_the_window(early, late, message):
    with pytest.raises(modelbench.BenchError, match=message):
        modelbench.check_q_window(window(early, late), BOUNDS, "ss")


def test_check_fails_on_an_unmeasured_window():
    with pytest.raises(modelbench.BenchError, match="not measured"):
        modelbench.check_q_window(window(float("nan"), 320.0), BOUNDS, "tt")


# =============================================================================
# Window from waveforms
# =============================================================================
def square(time_axis, edges, start_high=False):
    """A 0 to 1 V wave that toggles at each edge, with 1 ps ramps."""
    times, levels = [time_axis[0]], [float(start_high)]
    for edge in sorted(edges):
        times += [edge - 0.5 * PS, edge + 0.5 * PS]
        levels += [levels[-1], 1.0 - levels[-1]]
    return np.interp(time_axis, times, levels)


def waves_of(clock_falls, q_edges):
    time_axis = np.arange(0.0, 4000e-12, 0.5e-12)
    clock_edges = sorted(list(clock_falls) + [fall + 400e-12 for fall in clock_falls])
    waves = {"time": time_axis, "v(div4)": square(time_axis, clock_edges, start_high=True)}
    for bit in range(8):
        waves[f"v(q{bit})"] = square(time_axis, q_edges.get(bit, []))
    return waves


def test_window_takes_each_demux_from_the_preceding_fall():
    falls = [1000e-12, 1800e-12, 2600e-12]
    edges = {0: [60e-12, 1218e-12, 2020e-12], 2: [2819e-12], 5: [1320e-12], 7: [2926e-12]}
    found = modelbench.q_window(waves_of(falls, edges), 0.5, 900e-12, 7e-12)
    assert found["rising"] == pytest.approx((218e-12, 220e-12), abs=0.1e-12)
    assert found["falling"] == pytest.approx((320e-12, 326e-12), abs=0.1e-12)
    assert found["early"] == pytest.approx(211e-12, abs=0.1e-12)
    assert found["late"] == pytest.approx(326e-12, abs=0.1e-12)


def test_window_needs_edges_of_both_demuxes():
    falls = [1000e-12, 1800e-12]
    with pytest.raises(modelbench.BenchError, match="falling demux hands on no q edge"):
        modelbench.q_window(waves_of(falls, {1: [1220e-12]}), 0.5, 900e-12, 0.0)


def test_window_needs_the_clock_after_the_gate_opens():
    with pytest.raises(modelbench.BenchError, match="does not fall after the gate opens"):
        modelbench.q_window(waves_of([1000e-12], {1: [1220e-12], 4: [1320e-12]}), 0.5, 1500e-12, 0.0)
