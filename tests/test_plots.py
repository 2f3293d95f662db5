# =============================================================================
# test_plots.py : datasheet plots on small made-up inputs
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plots  # noqa: E402
from jardq import link  # noqa: E402

PS = 1e-12


def small_eye(bits=16):
    """A smoothed NRZ burst sampled at the middle of every bit."""
    pattern = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1][:bits]) * 2.0 - 1.0
    time = np.arange(0, (bits + 2) * 100, 1.0) * PS
    index = np.clip((time / (100 * PS)).astype(int) - 1, 0, bits - 1)
    signal = np.convolve(pattern[index], np.ones(30) / 30, mode="same") * 0.3
    edges = (np.arange(bits) + 1.5) * 100 * PS
    return time, signal, edges


# ------------------------------------------------------------------ eye ----
def test_eye_is_drawn(tmp_path):
    time, signal, edges = small_eye()
    out = tmp_path / "eye.png"
    plots.draw_eye(time, edges, [(signal, 0.0, 1e3, "rx_af output (mV)", None)], "made-up eye", out)
    assert 0 < plots.check_png(out) < plots.LIMIT_BYTES


def test_eye_without_edges_raises(tmp_path):
    time, signal, _ = small_eye()
    with pytest.raises(plots.PlotError):
        plots.draw_eye(time, [], [(signal, 0.0, 1.0, "sampler input (V)", None)], "no edges", tmp_path / "eye.png")


def test_lane_folder_without_eye_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="neither"):
        plots.lane_eye(tmp_path, "tt", tmp_path / "eye.png")


def test_lane_png_is_copied_where_no_waveforms_are(tmp_path):
    Image.new("RGB", (40, 20), "white").save(tmp_path / "lane_eye.png")
    out = tmp_path / "copy.png"
    assert plots.lane_eye(tmp_path, "tt", out) > 0
    assert out.read_bytes() == (tmp_path / "lane_eye.png").read_bytes()


def test_lane_png_that_is_not_a_png_raises(tmp_path):
    (tmp_path / "lane_eye.png").write_text("not a picture")
    with pytest.raises(plots.PlotError, match="not a PNG"):
        plots.lane_eye(tmp_path, "tt", tmp_path / "copy.png")


def test_missing_corner_raises(tmp_path):
    (tmp_path / "spec" / "lane" / "tt").mkdir(parents=True)
    assert plots.corner_folder(tmp_path, "tt").is_dir()
    with pytest.raises(plots.PlotError, match="ss"):
        plots.corner_folder(tmp_path, "ss")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.corner_folder(tmp_path / "absent", "tt")


# ---------------------------------------------------------- training trace ----
def test_trace_is_drawn(tmp_path):
    rows = ["cycle,phase,code,passing,late", "26,1,32,0,3", "54,1,24,0,1", "300,2,10,4,0",
            "310,2,11,16,0", "600,3,0,16,0", "800,4,65,16,0"]
    (tmp_path / "trace.csv").write_text("\n".join(rows) + "\n")
    out = tmp_path / "trace.png"
    assert plots.training_trace(tmp_path, out) > 0


def test_missing_trace_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="trace.csv"):
        plots.training_trace(tmp_path, tmp_path / "trace.png")


def test_trace_with_a_wrong_column_raises(tmp_path):
    (tmp_path / "trace.csv").write_text("cycle,phase,code,passing\n1,1,1,1\n")
    with pytest.raises(plots.PlotError, match="columns"):
        plots.training_trace(tmp_path, tmp_path / "trace.png")


# ----------------------------------------------------------------- bathtub ----
def test_bathtub_walls_span_the_model_opening():
    left, right = [-40 * PS, -35 * PS], [38 * PS, 45 * PS]
    walls = plots.bathtub_walls(left, right, 1 * PS, rates=[1e-12])
    assert walls[1][0] - walls[0][0] == pytest.approx(link.bathtub_opening(left, right, 1 * PS), abs=1e-3 * PS)


def test_bathtub_is_drawn(tmp_path):
    out = tmp_path / "bathtub.png"
    rates = 10.0 ** -np.arange(2.0, 16.1, 2.0)
    opening = plots.draw_bathtub([-40 * PS, -35 * PS], [38 * PS, 45 * PS], 1 * PS, "made-up bathtub", out, rates)
    assert opening > 0
    assert plots.check_png(out) > 0


def test_bathtub_without_block_runs_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="block runs"):
        plots.worst_bathtub(tmp_path, "ss")


# ------------------------------------------------------------------ layout ----
def test_missing_gds_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="LAYOUT=none"):
        plots.layout(tmp_path / "absent.gds", tmp_path / "absent.lyp", tmp_path / "layout.png")
