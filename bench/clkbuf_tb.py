#!/usr/bin/env python3
# =============================================================================
# clkbuf_tb.py : clock buffer duty, skew, delay and power
# =============================================================================
"""Delay, duty and skew of clkbuf on the clock spine, at one corner.

Usage: clkbuf_tb.py [--corner NAME] [--work DIR]

Until the sampler and demux4 cells are loaded on the spine, each slice carries
6 fF*cscale on clk and on clkb in place of the clock pins of one bit.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jardq import spice, waveform  # noqa: E402

# =============================================================================
# Bench settings
# =============================================================================
PERIOD        = 200e-12
EDGE          = 20e-12
START         = 10e-12
SOURCE_OHMS   = 100
DRIVER_FINS   = 4
SLICE_LOAD    = "6f"
SLICES        = 8
STEP          = 1e-12
CYCLES        = 4
MEASURED      = 2           # index of the timed cycle
SPINE         = ROOT / "spice" / "clock_spine.spice"
CELLS         = ["dly_fine", "clkbuf"]
SIGNALS       = ("lout", "clk", "clkb", f"clk_l{SLICES}")


class ClockError(Exception):
    pass


# =============================================================================
# Deck
# =============================================================================
def deck_text(header, netlist, stop):
    lines = ["* clkbuf_tb: clkbuf on the clock spine",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{SPINE}"',
             # the latches of clkbuf defeat gmin stepping, so go to source stepping at once
             ".option noopiter gminsteps=0",
             "",
             "* supplies, the buffer on its own",
             "Vdd vdd 0 {vdd}",
             "Vbuf vbuf 0 {vdd}",
             "Epd pd_n 0 vdd 0 1",
             "",
             "* strobe through the line's last stage",
             f"Vsrc src 0 pulse({{vdd}} 0 {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
             f"Rsrc src drive {SOURCE_OHMS}",
             f"Ndrvp lin drive vdd vdd pmos_lvt l=20n nfin={DRIVER_FINS}",
             f"Ndrvn lin drive 0 0 nmos_lvt l=20n nfin={DRIVER_FINS}",
             "xfine lin 0 0 0 lout vdd 0 dly_fine",
             "xbuf lout pd_n clk clkb vbuf 0 clkbuf",
             "",
             "* spine with the clock pins of one bit a slice"]
    for line in ("clk", "clkb"):
        for side in ("l", "r"):
            taps = [f"{line}_{side}{index}" for index in range(1, SLICES + 1)]
            lines.append(f"xsp_{line}_{side} {line} {' '.join(taps)} 0 spine_branch")
            lines += [f"Cpin_{tap} {tap} 0 {{{SLICE_LOAD}*cscale}}" for tap in taps]
    vectors = " ".join(f"v({name})" for name in SIGNALS) + " i(vbuf)"
    lines += ["", ".control", waveform.WRDATA_SETUP,
              f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"wrdata running.txt {vectors}", "destroy all",
              "alter epd gain=0",
              f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"wrdata stopped.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


# =============================================================================
# Measurement
# =============================================================================
def edges(waves, name, vdd, direction):
    found = waveform.crossings(waves["time"], waves[f"v({name})"], vdd / 2, direction)
    if len(found) < CYCLES - 1:
        raise ClockError(f"{name} made {len(found)} edges of {CYCLES - 1} needed")
    return found


def running_figures(waves, vdd):
    """Delay, duty, skew and power on the timed cycle."""
    k = MEASURED
    rise = {name: edges(waves, name, vdd, 1)[k] for name in SIGNALS}
    fall = {name: edges(waves, name, vdd, -1)[k] for name in SIGNALS}
    far = f"clk_l{SLICES}"
    high_in = fall["lout"] - rise["lout"]
    figures = {
        "delay_rise_ps":        rise["clk"] - rise["lout"],
        "delay_fall_ps":        fall["clk"] - fall["lout"],
        "duty_error_ps":        (fall["clk"] - rise["clk"]) - high_in,
        "clkb_duty_error_ps":   (rise["clkb"] - fall["clkb"]) - high_in,
        "phase_error_ps":       (rise["clkb"] - rise["clk"]) - high_in,
        "far_duty_error_ps":    (fall[far] - rise[far]) - high_in,
        "far_delay_ps":         rise[far] - rise["clk"],
    }
    skews = [fall["clkb"] - rise["clk"], rise["clkb"] - fall["clk"]]
    figures = {name: value * 1e12 for name, value in figures.items()}
    figures["delay_ps"] = (figures["delay_rise_ps"] + figures["delay_fall_ps"]) / 2
    figures["skew_ps"] = max(skews, key=abs) * 1e12

    time = waves["time"]
    first = edges(waves, "lout", vdd, 1)[MEASURED - 1]
    window = (time >= first) & (time <= first + PERIOD)
    if np.count_nonzero(window) < 10:
        raise ClockError("too few points in the power window")
    charge = -np.trapezoid(waves["i(vbuf)"][window], time[window])
    figures["power_mw"] = charge / PERIOD * vdd * 1e3
    return figures


def stopped_figures(waves, vdd):
    """Levels with pd_n low: clk must sit low and clkb high."""
    if np.ptp(waves["v(lout)"]) < vdd / 2:
        raise ClockError("the strobe did not toggle during the power-down run")
    return {"pd_clk_max_mv": waves["v(clk)"].max() * 1e3,
            "pd_clkb_min_mv": waves["v(clkb)"].min() * 1e3}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits file (default $SIGNOFF_CORNER or tt)")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR or build/clkbuf_tb/CORNER)")
    options = parser.parse_args(arguments)

    this = spice.corner(options.corner)
    folder = Path(options.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "clkbuf_tb" / this.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not SPINE.is_file():
        raise ClockError(f"{SPINE} is missing")
    header, netlist = spice.prepare(folder, this, cells=CELLS)

    stop = START + CYCLES * PERIOD
    deck = folder / "clkbuf_tb.cir"
    deck.write_text(deck_text(header, netlist, stop))
    spice.run(deck, folder)
    running = running_figures(waveform.read_wrdata(folder / "running.txt", stop=stop), this.vdd)
    stopped = stopped_figures(waveform.read_wrdata(folder / "stopped.txt", stop=stop), this.vdd)

    print(f"clkbuf_tb at {this.name}: dly_fine at code 0 into clkbuf and the spine")
    for name, value in {**running, **stopped}.items():
        print(f"{name:<20s} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ClockError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"clkbuf_tb.py: {error}")
