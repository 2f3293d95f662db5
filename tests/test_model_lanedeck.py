# =============================================================================
# test_model_lanedeck.py : port lists of the lane deck
# =============================================================================
import pytest

from jardq import lanedeck

OLD_GATE = "inp inn gate_en gf0 gf1 gf2 gf3 div4 pd_n out open rstn vdd vss".split()
NEW_GATE = "inp inn gate_en gf0 gf1 gf2 gf3 gf4 gf5 gate_clr div4 pd_n out open rstn vdd vss".split()


def test_gate_code_width_follows_the_port_list():
    assert lanedeck.gate_code_width(OLD_GATE) == 4
    assert lanedeck.gate_code_width(NEW_GATE) == 6


def test_gate_code_width_rejects_a_gap():
    with pytest.raises(lanedeck.LaneError):
        lanedeck.gate_code_width([port for port in NEW_GATE if port != "gf2"])
    with pytest.raises(lanedeck.LaneError):
        lanedeck.gate_code_width(["inp", "inn"])


def test_leaf_ports_from_a_port_list(tmp_path):
    path = tmp_path / "ports.txt"
    path.write_text("# cell ports\nterm  pad vss\ndqs_gate " + " ".join(NEW_GATE) + "  # new\n")
    assert lanedeck.leaf_ports("dqs_gate", path) == NEW_GATE
    with pytest.raises(lanedeck.LaneError):
        lanedeck.leaf_ports("sampler", path)
    with pytest.raises(lanedeck.LaneError):
        lanedeck.leaf_ports("term", tmp_path / "none.txt")


def test_subckt_ports_join_continuation_lines(tmp_path):
    path = tmp_path / "path.spice"
    path.write_text("* x\n.subckt dqs_path dqs_t dqs_c gate_en\n+ gf0 gate_clr vdd vss\nx1 a b c\n.ends\n")
    assert lanedeck.subckt_ports(path, "dqs_path") == ["dqs_t", "dqs_c", "gate_en", "gf0", "gate_clr", "vdd", "vss"]
    with pytest.raises(lanedeck.LaneError):
        lanedeck.subckt_ports(path, "dq_bit")


def test_connect_by_name_and_unknown_ports():
    nets = lanedeck.path_nets(6)
    line = lanedeck.connect("xdqs", "dqs_path", ["dqs_t", "gf5", "gate_clr", "vss"], nets)
    assert line == "xdqs pad_t gf5 gate_clr 0 dqs_path"
    with pytest.raises(lanedeck.LaneError, match="gf6"):
        lanedeck.connect("xdqs", "dqs_path", ["gf6"], nets)


def test_code_bits():
    assert lanedeck.code_bits(5, 4) == [1, 0, 1, 0]
    with pytest.raises(lanedeck.LaneError):
        lanedeck.code_bits(16, 4)
    with pytest.raises(lanedeck.LaneError):
        lanedeck.code_bits(True, 4)
