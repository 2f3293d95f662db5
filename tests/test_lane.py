# =============================================================================
# test_lane.py : measurements of the lane and wake benches
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from jardq import lanedeck  # noqa: E402
import lane  # noqa: E402
import wake  # noqa: E402


# ---------------------------------------------------------- first_correct ----
def test_first_correct_all_right():
    assert lanedeck.first_correct([1, 0, 1, 1], [1, 0, 1, 1]) == 0


def test_first_correct_after_early_errors():
    assert lanedeck.first_correct([1, 0, 1, 1, 0], [0, 1, 1, 1, 0]) == 2


def test_first_correct_late_error_moves_it():
    assert lanedeck.first_correct([1, 0, 1, 1, 0], [1, 0, 1, 0, 0]) == 4


def test_first_correct_none_when_short_or_last_wrong():
    assert lanedeck.first_correct([1, 0, 1], [1, 0]) is None
    assert lanedeck.first_correct([1, 0, 1], [1, 0, 0]) is None


# --------------------------------------------------------------- path_lag ----
@pytest.mark.parametrize("lag", [37e-12, 150e-12, 283e-12])
def test_path_lag_known_delay(lag):
    time = np.arange(0, 4e-9, 0.25e-12)
    pattern = np.sign(np.sin(2 * np.pi * time / 700e-12) + 0.3 * np.sin(2 * np.pi * time / 230e-12))
    late = np.interp(time - lag, time, pattern, left=pattern[0])
    assert lanedeck.path_lag(time, pattern, late) == pytest.approx(lag, abs=1e-12)


def test_path_lag_no_relation_fails():
    time = np.arange(0, 2e-9, 0.5e-12)
    early = np.sign(np.sin(2 * np.pi * time / 300e-12))
    late = np.random.default_rng(3).choice([-1.0, 1.0], time.size)
    with pytest.raises(lanedeck.LaneError):
        lanedeck.path_lag(time, early, late)


def test_path_lag_short_waveform_fails():
    time = np.arange(0, 100e-12, 0.5e-12)
    with pytest.raises(lanedeck.LaneError):
        lanedeck.path_lag(time, np.sin(time), np.sin(time))


# ------------------------------------------------------------ replica_text ----
CELLS = """.subckt sampler clk inp inn q qb vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=8 asej=1e-15
Npre lop clk vdd vdd pmos_lvt l=20n nfin=2
Nin xp inp tail vss nmos_lvt l=20n nfin=4
.ends
.subckt demux4 d ck ckb div2 div2b div4 div4b q0 q1 q2 q3 vdd vss
Na x ck vss vss nmos_lvt l=20n nfin=1
Nb y ckb vdd vdd pmos_lvt l=20n nfin=3
Nc z div4 vss vss nmos_lvt l=20n nfin=2 nf=2
.ends
"""


def test_replica_merges_clock_gates(tmp_path):
    (tmp_path / "leaf.spice").write_text(CELLS)
    (tmp_path / "cells.spice").write_text('.include "leaf.spice"\n')
    text = lanedeck.replica_text(tmp_path / "cells.spice")
    devices = {line.split()[2] + ":" + line.split()[5]: int(line.split("nfin=")[1])
               for line in text.splitlines() if line.startswith("Nload")}
    # clk: two sampler tails (8 each), the rising demux's ck (1) and the falling demux's ckb (3, pmos)
    assert devices["clk:nmos_lvt"] == 8 + 1
    assert devices["clkb:nmos_lvt"] == 8 + 1
    assert devices["clk:pmos_lvt"] == 2 + 3
    assert devices["div4:nmos_lvt"] == 2 * 2 * 2
    assert "inp" not in text


def test_replica_needs_the_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS.split(".subckt demux4")[0])
    with pytest.raises(lanedeck.LaneError):
        lanedeck.replica_text(tmp_path / "cells.spice")
    with pytest.raises(lanedeck.LaneError):
        lanedeck.replica_text(tmp_path / "missing.spice")


# ------------------------------------------------------------ settle_time ----
def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-9, 20001)
    values = 0.3 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 0.5e-9))
    # within 5 mV of 0.3 V after ln(0.3 / 0.005) time constants
    expected = 1e-9 + 0.5e-9 * np.log(0.3 / 0.005)
    assert wake.settle_time(time, values, 1e-9, 5e-3) == pytest.approx(expected, abs=5e-12)


def test_settle_time_never_settles():
    time = np.linspace(0, 10e-9, 20001)
    values = np.where(time > 9.99e-9, 1.0, 0.0)
    assert wake.settle_time(time, values, 1e-9, 5e-3) is None


def test_settle_time_needs_points():
    time = np.linspace(0, 1e-9, 5)
    with pytest.raises(wake.WakeError):
        wake.settle_time(time, time, 0.0, 1e-3)


# ------------------------------------------------------------- lane codes ----
class _Responses:
    dqs_flight = 80e-12


def _training(bit_fail=0):
    return {"codes": {"dqs": 61, "dsk": [3] + [7] * 15, "gate": 22, "gate_lead_ps": 600.0,
                      "bit_fail": [bit_fail] + [0] * 15}}


def test_lane_codes_take_the_victim_bit_and_refer_the_gate_to_the_dram():
    codes = lane.lane_codes({"responses": _Responses()}, _training())
    assert codes["dqs"] == 61 and codes["dsk"] == 3 and codes["gf"] == 22
    assert codes["gate_lead"] == pytest.approx(520e-12, abs=1e-15)


def test_lane_codes_refuse_a_failed_victim():
    with pytest.raises(lane.LaneError):
        lane.lane_codes({"responses": _Responses()}, _training(bit_fail=1))


# ----------------------------------------------------------- gate_opening ----
def gate_waves(gateb_fall, open_rise, edge_at_pads=1.0e-9, pad_to_gate=75e-12):
    """Ramps of 10 ps on a 1 ps grid: gateb falls, gate_open rises, one strobe edge at the pads."""
    time = np.arange(0.0, 1.5e-9, 1e-12)

    def step(at, rising):
        level = np.clip((time - at) / 10e-12 + 0.5, 0.0, 1.0)
        return 0.7 * (level if rising else 1.0 - level)

    pad = step(edge_at_pads, True) - 0.35
    gate_input = step(edge_at_pads + pad_to_gate, True) - 0.35
    return {"time": time, "v(xdqs.xgate.gateb)": step(gateb_fall, False), "v(gate_open)": step(open_rise, True),
            "v(pad_t)": pad, "v(pad_c)": -pad, "v(xdqs.cm_p)": gate_input, "v(xdqs.cm_n)": -gate_input}


def test_gate_opening_times_gateb_and_keeps_the_flag():
    from types import SimpleNamespace
    from jardq import lanebench
    this = SimpleNamespace(vdd=0.7)
    victim = SimpleNamespace(start=0.2e-9, first_bit=0.6e-9)
    waves = gate_waves(gateb_fall=0.90e-9, open_rise=0.91e-9)
    lead, after, flag = lanebench.gate_opening(waves, this, victim)
    # first edge at the gate input 1.075 ns, preamble start there 0.675 ns
    assert lead == pytest.approx(175e-12, abs=0.5e-12)
    assert after == pytest.approx(225e-12, abs=0.5e-12)
    assert flag == pytest.approx(165e-12, abs=0.5e-12)


def test_gate_opening_fails_without_gateb():
    from types import SimpleNamespace
    from jardq import lanebench
    waves = gate_waves(gateb_fall=0.90e-9, open_rise=0.91e-9)
    waves["v(xdqs.xgate.gateb)"] = np.full_like(waves["time"], 0.7)
    with pytest.raises(lanebench.LaneError, match="gateb never fell"):
        lanebench.gate_opening(waves, SimpleNamespace(vdd=0.7), SimpleNamespace(start=0.2e-9, first_bit=0.6e-9))


# -------------------------------------------------------- check_path_end ----
def path_end_waves(close_at, last_input_at, stop=1.5e-9, last_pad_at=1.0e-9):
    """The gate flag opens at 0.2 ns and falls at close_at; one strobe edge at the pads and at the gate input."""
    time = np.arange(0.0, stop, 1e-12)

    def level(at):
        return np.clip((time - at) / 10e-12 + 0.5, 0.0, 1.0)

    pad = 0.7 * level(last_pad_at) - 0.35
    gate_input = 0.7 * level(last_input_at) - 0.35
    return {"time": time, "v(gate_open)": 0.7 * (level(0.2e-9) - level(close_at)),
            "v(pad_t)": pad, "v(pad_c)": -pad, "v(xdqs.cm_p)": gate_input, "v(xdqs.cm_n)": -gate_input}


def test_path_end_passes_a_complete_postamble():
    from types import SimpleNamespace
    from jardq import modelbench
    modelbench.check_path_end(path_end_waves(close_at=1.2e-9, last_input_at=1.08e-9),
                              SimpleNamespace(vdd=0.7), SimpleNamespace(first_bit=0.6e-9))


def test_path_end_refuses_an_open_gate():
    from types import SimpleNamespace
    from jardq import modelbench
    with pytest.raises(modelbench.BenchError, match="had not closed"):
        modelbench.check_path_end(path_end_waves(close_at=1.6e-9, last_input_at=1.08e-9),
                                  SimpleNamespace(vdd=0.7), SimpleNamespace(first_bit=0.6e-9))


def test_path_end_refuses_a_strobe_edge_cut_off():
    from types import SimpleNamespace
    from jardq import modelbench
    with pytest.raises(modelbench.BenchError, match="gate input"):
        modelbench.check_path_end(path_end_waves(close_at=1.2e-9, last_input_at=0.9e-9, last_pad_at=1.0e-9),
                                  SimpleNamespace(vdd=0.7), SimpleNamespace(first_bit=0.6e-9))
# ---------------------------------------------------------- lane starts ----
def _deck(tmp_path, **options):
    from types import SimpleNamespace
    (tmp_path / "leaf.spice").write_text(CELLS)
    (tmp_path / "cells.spice").write_text('.include "leaf.spice"\n')
    this = SimpleNamespace(name="tt", vdd=0.7)
    codes = {"dqs": 64, "dsk": 0, "gf": 0, "gate_delay": 0.2e-9}
    return lanedeck.lane_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", this, codes, [1, 0] * 4,
                              False, **options)[0]


def test_exit_deck_leaves_power_down_with_the_core_saved(tmp_path):
    text = _deck(tmp_path)
    assert f"{lanedeck.T_PD_RISE + lanedeck.EDGE / 2:.6e} {{1*vdd}}" in text
    assert lanedeck.CORE_NODE in text.split("\nsave ")[1]
    text = _deck(tmp_path, pd_rise=1.5e-9)
    assert f"{1.5e-9 + lanedeck.EDGE / 2:.6e} {{1*vdd}}" in text
    with pytest.raises(lanedeck.LaneError, match="before the supplies are up"):
        _deck(tmp_path, pd_rise=0.0)


def test_check_start_reads_the_core_before_pd_n():
    time = np.linspace(0, 3e-9, 301)
    vnc = 0.25 + 0.05 * np.exp(-time / 0.2e-9)
    waves = {"time": time, "v(xbias.vnc)": vnc}
    lanedeck.check_start(waves, 0.25, 2.5e-9)
    with pytest.raises(lanedeck.LaneError, match="pd_n rose with vnc at 250.[0-9]+ mV, not at the settled core's 252.00"):
        lanedeck.check_start(waves, 0.252, 2.5e-9)
    with pytest.raises(lanedeck.LaneError, match="vnc at 2[0-9.]+ mV"):
        lanedeck.check_start(waves, 0.25, 0.3e-9)
    with pytest.raises(lanedeck.LaneError, match="saved no"):
        lanedeck.check_start({"time": time}, 0.25)
    with pytest.raises(lanedeck.LaneError, match="no point before"):
        lanedeck.check_start(waves, 0.25, 0.0)


def test_bias_state_reads_its_log(tmp_path, monkeypatch):
    from types import SimpleNamespace
    this = SimpleNamespace(name="tt", vdd=0.7)
    log = "v(vbp) = 3.50e-01\nv(vbn) = 2.80e-01\nv(xbias.vnc) = 2.50e-01\ni(vdd) = -1.00e-04\n"
    monkeypatch.setattr(lanedeck.spice, "run", lambda deck, folder: log)
    found = lanedeck.bias_state(tmp_path, "h", "c", this, False)
    assert found["vnc"] == pytest.approx(0.25)
    assert found["power"] == pytest.approx(70e-6)
    assert "{0*vdd}" in (tmp_path / "bias_state_pd.cir").read_text()
    monkeypatch.setattr(lanedeck.spice, "run", lambda deck, folder: log.replace("2.50e-01", "nan?"))
    with pytest.raises(lanedeck.LaneError, match="unparsed"):
        lanedeck.bias_state(tmp_path, "h", "c", this, True)
    monkeypatch.setattr(lanedeck.spice, "run", lambda deck, folder: log.split("i(vdd)")[0])
    with pytest.raises(lanedeck.LaneError, match="printed"):
        lanedeck.bias_state(tmp_path, "h", "c", this, True)


def _core_run(rows):
    def run(deck, folder, timeout_minutes=60):
        (folder / "core_wave.txt").write_text("time v(xbias.vnc)\n" + "".join(f"{t:.6e} {v}\n" for t, v in rows))
        return ""
    return run


def test_core_settle_of_an_exponential(tmp_path, monkeypatch):
    from types import SimpleNamespace
    this = SimpleNamespace(name="tt", vdd=0.7)
    time = np.linspace(0, wake.CORE_STOP, 3201)
    vnc = 0.23 - 0.23 * np.exp(-time / 0.3e-9)
    monkeypatch.setattr(wake.spice, "run", _core_run(list(zip(time, vnc))))
    # within 0.2 mV of 230 mV after ln(230 / 0.2) time constants
    expected = 0.3e-9 * np.log(0.23 / lanedeck.CORE_MATCH)
    assert wake.core_settle(tmp_path, "h", "c", this, 0.23) == pytest.approx(expected, abs=3e-12)
    with pytest.raises(wake.WakeError, match="does not settle"):
        wake.core_settle(tmp_path, "h", "c", this, 0.24)
    monkeypatch.setattr(wake.spice, "run", _core_run(list(zip(time[:100], vnc[:100]))))
    with pytest.raises(wake.waveform.WaveformError, match="before its stop time"):
        wake.core_settle(tmp_path, "h", "c", this, 0.23)
    monkeypatch.setattr(wake.spice, "run", _core_run([(0.0, "0.1"), (1e-9, "x"), (8e-9, "0.2")]))
    with pytest.raises(wake.waveform.WaveformError, match="unparsed"):
        wake.core_settle(tmp_path, "h", "c", this, 0.23)
