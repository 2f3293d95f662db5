# =============================================================================
# channel.py : pulse, crosstalk and flight delay of the channel
# =============================================================================
"""Single-bit responses of the package channel at the receiver pads.

Each response has its own copy of the DQ channel in one deck: a one-UI pulse
on the victim and one on aggressor a1, each seen at the victim pad. Every pad
carries its termination and an rx_af input on the bias. The DRAM drives 0 V
outside the pulse, so each pad waveform is its response. The ladder couples
a1 and a2 to the victim alike, so a2 takes the response of a1, and the step
of the victim is the sum of its pulse responses one UI apart.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice, waveform
from .dram import EDGE_10_90, UI

ROOT = Path(__file__).resolve().parents[2]
CHANNEL = ROOT / "bench" / "channel" / "channel.spice"
DRAM = ROOT / "bench" / "dram.spice"

PULSE_AT  = 0.3e-9          # middle of the pulse's rising ramp
WINDOW    = 1.6e-9          # response kept after the pulse
STEP      = 2.5e-12         # moves a response by under 1 mV and a flight by under 0.2 ps against 1 ps
CELLS     = ["term", "bias", "rx_af"]


class ChannelError(Exception):
    pass


@dataclass(frozen=True)
class Responses:
    """Pad responses to a one-UI pulse of the DRAM's full swing, on a time grid from the pulse start."""
    time: np.ndarray
    victim: np.ndarray
    aggressor1: np.ndarray
    aggressor2: np.ndarray
    dq_flight: float         # DRAM ramp middle to the pad's half swing, victim step
    dqs_flight: float        # DRAM ramp middle to the pads' differential zero
    swing: float             # pad level of a long run of ones


def ramp_points(changes, initial=0.0, ramp=EDGE_10_90 / 0.8):
    points, level = [(0.0, float(initial))], float(initial)
    for when, new in changes:
        points += [(when - ramp / 2, level), (when + ramp / 2, float(new))]
        level = float(new)
    return " ".join(f"{when:.6e} {value:g}" for when, value in points)


def response_deck(header, cells, table, stop):
    pulse = ramp_points([(PULSE_AT, 1), (PULSE_AT + UI, 0)])
    toggle, toggle_b = ramp_points([(PULSE_AT, 1)]), ramp_points([(PULSE_AT, 0)], initial=1)
    lines = ["* channel responses at the receiver pads", f'.include "{header}"', f'.include "{cells}"',
             f'.include "{CHANNEL}"', f'.include "{DRAM}"',
             "Vdd vdd 0 {vdd}", "Vref vref 0 0.125", "Ven en 0 1",
             f"Vpulse pulse 0 pwl({pulse})", "Vlow low 0 0",
             f"Vtog tog 0 pwl({toggle})", f"Vtogb togb 0 pwl({toggle_b})",
             "xbias vdd vbp vbn vdd 0 bias"]
    # victim pulse (v) and aggressor a1 pulse (x)
    drives = {"v": ("low", "pulse", "low"), "x": ("pulse", "low", "low")}
    for name, (first, middle, last) in drives.items():
        for line, control in (("a1", first), ("v", middle), ("a2", last)):
            lines += [f"xdrv_{name}{line} {control} en dram_{name}{line} 0 dram_pin",
                      f"xterm_{name}{line} pad_{name}{line} 0 term",
                      f"xrx_{name}{line} pad_{name}{line} vref rxp_{name}{line} rxn_{name}{line} vbp vbn vdd vdd 0 rx_af"]
        lines.append(f"xch_{name} dram_{name}a1 dram_{name}v dram_{name}a2 pad_{name}a1 pad_{name}v pad_{name}a2 0 channel_dq")
    lines += ["xdrv_t tog en dram_t 0 dram_pin", "xdrv_c togb en dram_c 0 dram_pin",
              "xch_dqs dram_t dram_c pad_t pad_c 0 channel_dqs",
              "xterm_t pad_t 0 term", "xterm_c pad_c 0 term",
              "xrx_dqs pad_t pad_c dqsp dqsn vbp vbn vdd vdd 0 rx_af"]
    saved = ["v(pad_vv)", "v(pad_xv)", "v(pad_t)", "v(pad_c)"]
    lines += [".control", waveform.WRDATA_SETUP, f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
              f"wrdata {table} " + " ".join(saved), ".endc", ".end", ""]
    return "\n".join(lines)


def measure_responses(folder, this=None):
    """Run the response deck and return Responses and ngspice CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (CHANNEL, DRAM):
        if not path.is_file():
            raise ChannelError(f"{path} is missing")
    header, cells = spice.prepare(folder, this, cells=CELLS)
    stop = PULSE_AT + WINDOW
    table = folder / "responses.txt"
    deck = folder / "responses.cir"
    deck.write_text(response_deck(header, cells, table.name, stop))
    _, cpu = spice.run_timed(deck, folder)
    return responses_from(waveform.read_wrdata(table, stop=stop)), cpu


def responses_from(waves):
    time = waves["time"]
    start = PULSE_AT - UI / 2
    keep = time >= start
    dt = 0.5e-12
    grid = np.arange(0.0, time[-1] - start, dt)

    def on_grid(name):
        return np.interp(grid + start, time[keep], waves[name][keep])

    victim = on_grid("v(pad_vv)")
    per_ui = int(round(UI / dt))
    step = np.zeros_like(victim)
    for shift in range(0, victim.size, per_ui):
        step[shift:] += victim[:victim.size - shift]
    swing = float(step[-1])
    if not swing > 0.05:
        raise ChannelError(f"the victim step settles at {swing * 1e3:.1f} mV at the pad")
    if victim.max() < 0.3 * swing:
        raise ChannelError("the victim pulse response peaks below 30 % of the swing")
    half = waveform.crossings(grid, step, swing / 2, +1)
    strobe = waveform.crossings(time, waves["v(pad_t)"] - waves["v(pad_c)"], 0.0, +1)
    if half.size != 1 or strobe.size != 1:
        raise ChannelError(f"the victim step crossed half swing {half.size} times and the strobe zero "
                           f"{strobe.size} times, not once each")
    crosstalk = on_grid("v(pad_xv)")
    return Responses(time=grid, victim=victim, aggressor1=crosstalk, aggressor2=crosstalk.copy(),
                     dq_flight=float(half[0] + start - PULSE_AT), dqs_flight=float(strobe[0] - PULSE_AT), swing=swing)
