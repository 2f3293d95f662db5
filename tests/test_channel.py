# =============================================================================
# test_channel.py : loss, crosstalk, impedance and skew of the ladder
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

from jardq import channel_checks as checks

ROOT = Path(__file__).resolve().parents[1]
DECK = checks.DECK
PNG = ROOT / "doc" / "channel_loss.png"
sys.path.insert(0, str(ROOT / "bench" / "channel"))
import gen_channel  # noqa: E402

PS = 1e-12


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    return checks.run_ac(tmp_path_factory.mktemp("channel_ac"))


@pytest.fixture(scope="module")
def tran(tmp_path_factory):
    return checks.run_tran(tmp_path_factory.mktemp("channel_tran"))


def at_5ghz(ac, name):
    return checks.at_frequency(ac, name, 5e9)


# =============================================================================
# Deck and plot
# =============================================================================

def test_committed_deck_is_what_the_generator_writes():
    assert DECK.read_text() == gen_channel.deck(*gen_channel.tune())


def test_generator_rejects_bad_targets(monkeypatch):
    monkeypatch.setattr(gen_channel, "SECTIONS", 12)
    with pytest.raises(gen_channel.ChannelError, match="SECTIONS"):
        gen_channel.check_targets()
    monkeypatch.setattr(gen_channel, "SECTIONS", 40)
    monkeypatch.setattr(gen_channel, "FEXT_DB", 3.0)
    with pytest.raises(gen_channel.ChannelError, match="FEXT_DB"):
        gen_channel.check_targets()


def test_plot_is_committed():
    data = PNG.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert 500 <= width <= 700 and 300 <= height <= 500


# =============================================================================
# Loss, crosstalk and impedance
# =============================================================================

def test_loss_at_5ghz(ac):
    assert -20 * np.log10(abs(at_5ghz(ac, "victim"))) == pytest.approx(4.0, abs=0.3)


@pytest.mark.parametrize("aggressor", ["fext_a1", "fext_a2"])
def test_far_end_crosstalk_at_5ghz(ac, aggressor):
    assert 20 * np.log10(abs(at_5ghz(ac, aggressor))) == pytest.approx(-26.0, abs=1.0)


def test_impedance_at_5ghz(ac):
    z0 = np.sqrt(at_5ghz(ac, "open") * at_5ghz(ac, "short"))
    assert abs(z0) == pytest.approx(40.0, abs=2.0)


# =============================================================================
# Time domain
# =============================================================================

def test_pulse_response_matches_the_ac_run(ac, tran):
    peak, error = checks.pulse_against_ac(ac, tran)
    assert peak > 0.2
    assert error < 0.03 * peak


def test_dqs_pair_leads_the_victim_by_20_ps(ac, tran):
    victim, strobe = checks.step_delays(ac, tran)
    assert (victim - strobe) / PS == pytest.approx(20.0, abs=2.0)
