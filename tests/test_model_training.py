# =============================================================================
# test_model_training.py : figures of a training run read from its codes
# =============================================================================
from pathlib import Path

import pytest

from jardq import modelbench

CASES = Path(__file__).resolve().parent / "cases"


def test_training_figures_of_a_run_with_two_failed_bits():
    found = modelbench.training_figures(CASES / "codes_two_failed.txt")
    assert found["train_time_us"] == pytest.approx(0.7232)
    assert found["train_fails"] == 2
    assert found["codes"]["dqs"] == 57
    assert found["codes"]["dsk"][13] == 6


def test_train_fail_alone_counts_one(tmp_path):
    text = (CASES / "codes_two_failed.txt").read_text().replace("bit_fail 4 1", "bit_fail 4 0")
    text = text.replace("bit_fail 9 1", "bit_fail 9 0")
    (tmp_path / "codes.txt").write_text(text)
    assert modelbench.training_figures(tmp_path / "codes.txt")["train_fails"] == 1


def test_training_figures_reject_missing_and_garbled_files(tmp_path):
    with pytest.raises(modelbench.BenchError, match="bit_fail 15"):
        modelbench.training_figures(CASES / "codes_missing_bit.txt")
    with pytest.raises(modelbench.BenchError, match="missing"):
        modelbench.training_figures(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("train_time_us 0 zero\n")
    with pytest.raises(modelbench.BenchError, match="unparsed"):
        modelbench.training_figures(tmp_path / "bad.txt")


def test_training_codes_carry_the_gate_and_the_flags():
    codes = modelbench.training_figures(CASES / "codes_two_failed.txt")["codes"]
    assert codes["gate"] == 21 and codes["gate_cycle"] == 18
    assert codes["gate_lead_ps"] == pytest.approx(212.5)
    assert [bit for bit, flag in enumerate(codes["bit_fail"]) if flag] == [4, 9]
