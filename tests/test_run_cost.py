# =============================================================================
# test_run_cost.py : bench CPU summed from a made-up run
# =============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import run_cost  # noqa: E402

SUMMARY = "commit = abc1234\ncores = 8\ncpu_minutes = 90.0\nflow_cpu_minutes = 8.0\nwall_minutes = 20.0\n"


def make_run(folder, extra=None):
    spec = folder / "signoff" / "jardq" / "spec"
    for bench in run_cost.BENCHES:
        for corner in run_cost.CORNERS:
            place = spec / bench / corner
            (place / "model" / "path").mkdir(parents=True)
            (place / "command.log").write_text("cpu_s = 1\n")
            (place / "cpu.txt").write_text("deck.cir 10.00 exit 0\n")
            (place / "model" / "path" / "cpu.txt").write_text("path.sp 2.50 exit 0\nbias_op.cir 0.00 shared 8503b3cf82ab\n")
    if extra:
        (spec / "lane" / "ss" / "cpu.txt").write_text(extra)
    (folder / "ci_run.txt").write_text(SUMMARY)
    return folder


def test_sums_every_deck_of_a_corner(tmp_path):
    table, run = run_cost.costs(make_run(tmp_path))
    assert table["lane", "ss"] == pytest.approx(12.5)
    assert ("front_budget", "ss") not in table and table["front_budget", "ff"] == pytest.approx(12.5)
    assert run["cpu_minutes"] == "90.0"


def test_unequal_decks_in_both_orders(tmp_path):
    make_run(tmp_path, extra="first.cir 3.25 exit 0\nsecond.cir 40.00 exit 1\n")
    table, _ = run_cost.costs(tmp_path)
    assert table["lane", "ss"] == pytest.approx(45.75)
    (tmp_path / "signoff/jardq/spec/lane/ss/cpu.txt").write_text("second.cir 40.00 exit 1\nfirst.cir 3.25 exit 0\n")
    table, _ = run_cost.costs(tmp_path)
    assert table["lane", "ss"] == pytest.approx(45.75)


def test_garbled_line_fails(tmp_path):
    make_run(tmp_path, extra="deck.cir ten exit 0\n")
    with pytest.raises(run_cost.CostError, match="cannot read"):
        run_cost.costs(tmp_path)


def test_missing_corner_fails(tmp_path):
    make_run(tmp_path)
    for path in (tmp_path / "signoff/jardq/spec/dqs_delay/ff").rglob("*"):
        if path.is_file():
            path.unlink()
    with pytest.raises(run_cost.CostError, match="no bench run"):
        run_cost.costs(tmp_path)


def test_missing_summary_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "ci_run.txt").write_text("commit = abc1234\n")
    with pytest.raises(run_cost.CostError, match="gives no"):
        run_cost.costs(tmp_path)
