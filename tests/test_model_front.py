# =============================================================================
# test_model_front.py : parallel copies of the quiet receivers
# =============================================================================
import re

import pytest

from jardq import front

DEVICE = ("Ntail tail vbp vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 "
          "psej=1.088e-06 pdej=1.088e-06")
CELL = [".subckt stage inp outp vbp vdd vss",
        "*.PININFO inp:I outp:O vbp:I vdd:B vss:B",
        DEVICE,
        "R2p outp vss {6.5k*rscale} m=1",
        "Cband outp vss {0.5f*cscale} m=1",
        "* wire loads",
        "Cwire_0 tail vss {0.15f*wirek}",
        ".ends"]


def term(line, name):
    return re.search(rf"(?<!\S){name}=(\S+)", line)[1]


def test_parallel_copy_scales_fins_and_every_junction_term():
    copy = front.parallel_copy(CELL, 16)
    assert copy[0].split()[1] == "stage_x16"
    device = copy[2]
    assert term(device, "nfin") == "256"
    for name, single in (("asej", 1.469e-14), ("adej", 1.469e-14), ("psej", 1.088e-06), ("pdej", 1.088e-06)):
        assert float(term(device, name)) == pytest.approx(16 * single, rel=1e-12)
    assert device.split()[:6] == DEVICE.split()[:6]


def test_parallel_copy_scales_resistors_and_capacitors():
    copy = front.parallel_copy(CELL, 16)
    assert copy[3].split()[3] == "{(6.5k*rscale)/16}"
    assert copy[4].split()[3] == "{(0.5f*cscale)*16}"
    assert copy[6].split()[3] == "{(0.15f*wirek)*16}"
    assert copy[1] == CELL[1] and copy[5] == CELL[5] and copy[7] == ".ends"


@pytest.mark.parametrize("missing", front.SCALED_TERMS)
def test_a_device_without_a_scaled_term_fails(missing):
    line = re.sub(rf"\s{missing}=\S+", "", DEVICE)
    with pytest.raises(front.FrontError, match=missing):
        front.parallel_copy(CELL[:2] + [line] + CELL[3:], 16)


def test_a_device_with_a_term_twice_or_unreadable_fails():
    with pytest.raises(front.FrontError, match="asej"):
        front.parallel_copy(CELL[:2] + [DEVICE + " asej=1e-15"] + CELL[3:], 16)
    with pytest.raises(front.FrontError, match="pdej"):
        front.parallel_copy(CELL[:2] + [DEVICE.replace("pdej=1.088e-06", "pdej={pj}")] + CELL[3:], 16)
    with pytest.raises(front.FrontError, match="nfin"):
        front.parallel_copy(CELL[:2] + [DEVICE.replace("nfin=16", "nfin={fins}")] + CELL[3:], 16)


def test_an_unknown_line_fails():
    with pytest.raises(front.FrontError):
        front.parallel_copy(CELL[:2] + ["Lpar outp vss 1n"] + CELL[2:], 16)
