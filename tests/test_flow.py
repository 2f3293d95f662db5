# =============================================================================
# test_flow.py : flow bench's reading of the flow's result
# =============================================================================
import hashlib
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
flow = importlib.util.module_from_spec(spec)
sys.modules["flow_bench"] = flow
spec.loader.exec_module(flow)


# ------------------------------------------------------------ flow status ----
def test_status_zero_is_finished(tmp_path):
    (tmp_path / "status").write_text("0\n")
    flow.finished(tmp_path)


def test_no_status_means_no_flow(tmp_path):
    with pytest.raises(flow.FlowError, match="did not run"):
        flow.finished(tmp_path)


def test_stopped_flow_names_its_error(tmp_path):
    (tmp_path / "status").write_text("2\n")
    (tmp_path / "flow.log").write_text("flow: grt\n[ERROR GRT-0116] Global routing finished with congestion.\n"
                                       "flow: grt failed with status 2\n")
    with pytest.raises(flow.FlowError, match="status 2.*grt failed"):
        flow.finished(tmp_path)


def test_garbled_status_fails(tmp_path):
    (tmp_path / "status").write_text("ok\n")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.finished(tmp_path)


# ---------------------------------------------------------------- stamp ----
def project(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "flow").mkdir()
    (tmp_path / "rtl" / "top.sv").write_text("module top; endmodule\n")
    (tmp_path / "flow" / "config.mk").write_text("export CORE_UTILIZATION = 50\n")
    lines = [f"{hashlib.sha256((tmp_path / name).read_bytes()).hexdigest()}  {name}"
             for name in ("rtl/top.sv", "flow/config.mk")]
    stamp = tmp_path / "inputs.sha256"
    stamp.write_text("\n".join(lines) + "\n")
    return stamp


def test_unchanged_inputs_are_fresh(tmp_path):
    assert flow.stale_inputs(tmp_path, project(tmp_path)) == []


def test_changed_setting_is_stale(tmp_path):
    stamp = project(tmp_path)
    (tmp_path / "flow" / "config.mk").write_text("export CORE_UTILIZATION = 60\n")
    assert flow.stale_inputs(tmp_path, stamp) == ["flow/config.mk"]


def test_new_script_is_stale(tmp_path):
    stamp = project(tmp_path)
    (tmp_path / "flow" / "extra.tcl").write_text("puts hi\n")
    assert flow.stale_inputs(tmp_path, stamp) == ["flow/extra.tcl"]


def test_missing_stamp_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no input stamp"):
        flow.stale_inputs(tmp_path, tmp_path / "inputs.sha256")


def test_garbled_stamp_fails(tmp_path):
    stamp = project(tmp_path)
    stamp.write_text("not a hash line\n")
    with pytest.raises(flow.FlowError, match="not a sha256sum line"):
        flow.stale_inputs(tmp_path, stamp)


# ------------------------------------------------------- session output ----
def test_pointer_bits_follow_the_fifo_depth():
    assert flow.sync_bits(ROOT / "rtl" / "rx_deser.sv") == 3


def test_pointer_bits_need_the_depth(tmp_path):
    rtl = tmp_path / "rx_deser.sv"
    rtl.write_text("module rx_deser; endmodule\n")
    with pytest.raises(flow.FlowError, match="no Depth"):
        flow.sync_bits(rtl)


def test_placement_counts_each_failed_check():
    text = ("placement_check = fail\n[WARNING DPL-0005] Overlap check failed (2).\n"
            "[WARNING DPL-0006] Site check failed (1).\n")
    assert flow.placement_violations(text) == 3
    assert flow.placement_violations("placement_check = fail\n") == 1
    assert flow.placement_violations("placement_check = pass\n") == 0


def test_worst_slack_needs_one_line():
    assert flow.worst_slack("worst slack max 12.50\n", "max") == 12.5
    assert flow.worst_slack("worst slack min -3.20\n", "min") == -3.2
    with pytest.raises(flow.FlowError):
        flow.worst_slack("no slack here\n", "max")


def test_figure_printed_twice_fails():
    with pytest.raises(flow.FlowError, match="2 times"):
        flow.figure("route_markers = 0\nroute_markers = 1\n", "route_markers")


def test_unconstrained_endpoints_are_counted():
    assert flow.unconstrained("unconstrained_clean = 1\n") == 0
    text = "Warning: There is 1 unconstrained endpoint.\n  gate_meta_q/D\nunconstrained_clean = 0\n"
    assert flow.unconstrained(text) == 1
    with pytest.raises(flow.FlowError, match="no count"):
        flow.unconstrained("unconstrained_clean = 0\n")
