# =============================================================================
# test_waveform.py : wrdata reader and level crossings
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from jardq.waveform import WaveformError, crossings, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_good_table():
    waves = read_wrdata(CASES / "wrdata_good.txt", stop=4e-12)
    assert list(waves) == ["time", "v(s_p)", "v(s_n)"]
    assert waves["time"][-1] == pytest.approx(4e-12)
    assert waves["v(s_p)"] - waves["v(s_n)"] == pytest.approx([-0.5, -0.3, -0.1, 0.1, 0.3])


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="no waveform"):
        read_wrdata(path)


@pytest.mark.parametrize("name, message", [("wrdata_short_row.txt", "2 values where 3"),
                                           ("wrdata_not_number.txt", "unparsed"),
                                           ("wrdata_nan.txt", "not finite")])
def test_garbled_table(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_run_that_stops_early():
    assert read_wrdata(CASES / "wrdata_early_stop.txt")["time"][-1] == pytest.approx(2e-12)
    with pytest.raises(WaveformError, match="before its stop time"):
        read_wrdata(CASES / "wrdata_early_stop.txt", stop=4e-12)


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert crossings(time, values, 0.25, +1) == pytest.approx([0.25, 2.125])
    assert crossings(time, values, 0.25, -1) == pytest.approx([1.75, 3.875])
    assert crossings(time, values, 0.25) == pytest.approx([0.25, 1.75, 2.125, 3.875])
