# =============================================================================
# test_model_params.py : parameter file of the real-number models
# =============================================================================
from pathlib import Path

import pytest

from jardq import params

CASES = Path(__file__).resolve().parent / "cases"


def sample():
    values = {name: ([1.5 * index for index in range(size)] if size > 1 else 2.0)
              for name, size in params.LAYOUT.items()}
    values.update(ui_ps=100.0, gate_close_edges=6)
    return values


def test_writer_and_reader_round_trip(tmp_path):
    path = params.write_params(tmp_path / "p.txt", sample(), ["generated for a test"])
    found = params.read_params(path)
    assert found["ui_ps"] == 100.0
    assert found["gate_close_edges"] == 6
    assert found["strobe_line_ps"][127] == pytest.approx(190.5)
    assert found["deskew_ps"][15] == pytest.approx(22.5)
    assert path.read_text().startswith("# generated for a test\n")


def test_reader_of_the_committed_case():
    found = params.read_params(CASES / "params_good.txt")
    assert len(found["strobe_line_ps"]) == 128 and len(found["gate_code_ps"]) == 64
    assert found["pwd_ps"][3] == pytest.approx(4.5)
    assert found["aperture_ps"] == pytest.approx(2.0)


def test_lines_are_name_index_value():
    text = params.format_params(sample())
    words = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert all(len(entry) == 3 for entry in words)
    assert ["spine_ps", "7", "10.5000"] in words
    assert len(words) == sum(params.LAYOUT.values())


@pytest.mark.parametrize("case, message", [
    ("params_missing_entry.txt", "deskew_ps has 15 of its 16"),
    ("params_repeated.txt", "given twice"),
    ("params_unknown_name.txt", "unknown parameter"),
    ("params_index_range.txt", "has no index 8"),
    ("params_not_number.txt", "unparsed"),
    ("params_short_line.txt", "expected name, index and value"),
])
def test_reader_rejects_garbled_files(case, message):
    with pytest.raises(params.ParamsError, match=message):
        params.read_params(CASES / case)


def test_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(params.ParamsError, match="missing"):
        params.read_params(tmp_path / "none.txt")


def test_writer_rejects_gaps_and_bad_values():
    values = sample()
    del values["q_delay_ps"]
    with pytest.raises(params.ParamsError, match="q_delay_ps"):
        params.format_params(values)
    values = sample()
    values["deskew_ps"] = values["deskew_ps"][:15]
    with pytest.raises(params.ParamsError, match="16 values"):
        params.format_params(values)
    values = sample()
    values["gate_close_edges"] = 5.5
    with pytest.raises(params.ParamsError, match="whole number"):
        params.format_params(values)
    values = sample()
    values["eye_width_ps"] = float("nan")
    with pytest.raises(params.ParamsError, match="not finite"):
        params.format_params(values)


def test_timing_from_a_parameter_file_places_the_sampling_point():
    from jardq import link
    found = params.read_params(CASES / "params_good.txt")
    timing = link.timing_from_params(found)
    # every array holds 1.5 x its index and every scalar 2, ui 100:
    # clk at bit 0 (slice 7), code 10 is 2 + 15 + 10.5, plus aperture 2; centre 20 + 2 + 3 + 50
    rising, falling = link.sampling_error(timing, 0, 10, 2)
    assert rising == pytest.approx((2 + 15 + 10.5 + 2 - (20 + 2 + 3 + 50)) * 1e-12)
    assert falling - rising == pytest.approx(2e-12)
