# =============================================================================
# test_model_store.py : one block measurement a circuit and corner
# =============================================================================
import pytest

from jardq import modelbench, spice


def write_corner(folder, device_line, comment="* cells"):
    """A header of the tt corner and a one-cell netlist, as signoff hands them to a bench."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("* tt\n" + spice.header_text(spice.corner("tt")))
    netlist = folder / "cells.spice"
    netlist.write_text(f"{comment}\n.subckt inv a y vdd vss\n{device_line}\n.ends\n")
    return header, netlist


def test_key_follows_devices_not_comments(tmp_path):
    base = modelbench.measurement_key(*write_corner(tmp_path / "a", "N1 y a vss vss nmos_lvt l=20n nfin=2"))
    comment = modelbench.measurement_key(*write_corner(tmp_path / "b", "N1 y a vss vss nmos_lvt l=20n nfin=2",
                                                       comment="* The cells of bench lane"))
    sized = modelbench.measurement_key(*write_corner(tmp_path / "c", "N1 y a vss vss nmos_lvt l=20n nfin=3"))
    assert base == comment
    assert base != sized


def test_second_bench_reads_the_first_measurement(tmp_path, monkeypatch):
    calls = []

    def measure(folder, this, workers=2):
        calls.append(folder)
        return {"path": len(calls)}, {"path": 1.5}

    monkeypatch.setattr(modelbench, "STORE", tmp_path / "store")
    monkeypatch.setattr(modelbench, "measure_corner", measure)
    header, netlist = write_corner(tmp_path / "given", "N1 y a vss vss nmos_lvt l=20n nfin=2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    this = spice.corner("tt")
    first = modelbench.measure_once(tmp_path / "model_bench", this)
    second = modelbench.measure_once(tmp_path / "lane_bench", this)
    assert first == ({"path": 1}, {"path": 1.5}, False)
    assert second == ({"path": 1}, {"path": 1.5}, True)
    assert len(calls) == 1

    # another netlist is measured afresh
    netlist.write_text(netlist.read_text().replace("nfin=2", "nfin=4"))
    third = modelbench.measure_once(tmp_path / "fault_bench", this)
    assert third == ({"path": 2}, {"path": 1.5}, False)


def test_failed_measurement_is_not_stored(tmp_path, monkeypatch):
    def measure(folder, this, workers=2):
        raise modelbench.BenchError("the deck failed")

    monkeypatch.setattr(modelbench, "STORE", tmp_path / "store")
    monkeypatch.setattr(modelbench, "measure_corner", measure)
    header, netlist = write_corner(tmp_path / "given", "N1 y a vss vss nmos_lvt l=20n nfin=2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(modelbench.BenchError):
        modelbench.measure_once(tmp_path / "model_bench", spice.corner("tt"))
    assert not list((tmp_path / "store").glob("*.pickle"))
