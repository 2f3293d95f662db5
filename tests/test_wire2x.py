# =============================================================================
# test_wire2x.py : margin table of the doubled wire loads
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import wire2x  # noqa: E402

RUNS = [{"name": "lane", "script": "bench/lane.py", "benches": ["model", "lane"]},
        {"name": "rx_offset", "script": "bench/rx_offset.py", "benches": ["rx_offset"]}]


def result(**figures):
    return {"exit": 0, "error": "", "cpu_s": 1.0, "figures": figures}


# ------------------------------------------------------------------- margins ----
def test_margin_follows_the_limit_side():
    low = wire2x.Row("eye_width", "lane", "eye_width_ui", 0.55, None, "UI", [])
    high = wire2x.Row("rx_offset", "rx_offset", "worst_mv", None, 25, "mV", [])
    assert low.margin(0.80) == pytest.approx(0.25)
    assert high.margin(7.0) == pytest.approx(18.0)


def test_verdicts():
    rows = [wire2x.Row("eye_width", "lane", "eye_width_ui", 0.55, None, "UI", []),
            wire2x.Row("rx_offset", "rx_offset", "worst_mv", None, 25, "mV", []),
            wire2x.Row("budget", "model", "budget_margin_mv", 0, None, "mV", [])]
    results = {("tt", "lane"): result(eye_width_ui=0.80, budget_margin_mv=10.0),
               ("tt_wire2x", "lane"): result(eye_width_ui=0.60, budget_margin_mv=-1.0),
               ("tt", "rx_offset"): result(worst_mv=7.0),
               ("tt_wire2x", "rx_offset"): result(worst_mv=7.1)}
    lines = {line["row"]: line for line in wire2x.table([("tt", "tt_wire2x")], RUNS, rows, results)}
    assert lines["eye_width"]["verdict"] == "margin under a tenth of the limit"
    assert lines["eye_width"]["change"] == pytest.approx(-0.20)
    assert lines["rx_offset"]["verdict"] == "ok"
    assert lines["budget"]["verdict"] == "fails"


def test_a_missing_figure_is_never_a_pass():
    rows = [wire2x.Row("eye_width", "lane", "eye_width_ui", 0.55, None, "UI", [])]
    failed = dict(result(), exit=1, error="lane.py: no waveform")
    for results, reason in (({("tt", "lane"): result(eye_width_ui=0.8)}, "not run"),
                            ({("tt", "lane"): result(eye_width_ui=0.8), ("tt_wire2x", "lane"): failed}, "run failed"),
                            ({("tt", "lane"): result(eye_width_ui=0.8), ("tt_wire2x", "lane"): result()}, "not printed")):
        line = wire2x.table([("tt", "tt_wire2x")], RUNS, rows, results)[0]
        assert line["verdict"].startswith("missing") and reason in line["verdict"]


def test_rows_of_one_corner_skip_the_other_pairs():
    rows = [wire2x.Row("energy", "lane", "energy_pj_bit", None, 0.3, "pJ/bit", ["tt"])]
    results = {(corner, "lane"): result(energy_pj_bit=0.05) for corner in ("tt", "tt_wire2x", "ss", "ss_wire2x")}
    lines = wire2x.table([("tt", "tt_wire2x"), ("ss", "ss_wire2x")], RUNS, rows, results)
    assert [line["pair"] for line in lines] == ["tt"]


# ---------------------------------------------------------------------- plan ----
def test_plan_pairs_differ_in_wirek_alone():
    pairs, runs = wire2x.load_plan()
    assert ("ss", "ss_wire2x") in pairs and ("tt", "tt_wire2x") in pairs
    assert {bench for entry in runs for bench in entry["benches"]} >= {"lane", "model", "dqs_delay", "rx_offset"}


def test_plan_rejects_a_pair_that_is_not_wire_alone(tmp_path):
    plan = tmp_path / "wire2x.toml"
    plan.write_text('[[pair]]\nsingle = "tt"\ndouble = "ss_wire2x"\n\n'
                    '[[run]]\nname = "lane"\nscript = "bench/lane.py"\nbenches = ["lane"]\n')
    with pytest.raises(wire2x.Wire2xError, match="differs in more than wirek"):
        wire2x.load_plan(plan)


def test_plan_missing(tmp_path):
    with pytest.raises(wire2x.Wire2xError, match="missing"):
        wire2x.load_plan(tmp_path / "none.toml")
