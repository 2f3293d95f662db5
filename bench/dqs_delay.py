#!/usr/bin/env python3
# =============================================================================
# dqs_delay.py : strobe delay line swept over all 128 codes
# =============================================================================
"""Delay of the strobe line at every dqs_code, at one corner.

Usage: dqs_delay.py [--corner NAME] [--work DIR]

A code's delay is the mean of its rising and falling edge from the line input
to the line output at vdd/2. Both edges are taken one strobe cycle after the
start, because the first edge after a long idle finds the mux stacks charged
further and arrives about 2 ps late.
"""

import argparse
import csv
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
PERIOD        = 200e-12     # 5 GHz strobe
EDGE          = 20e-12      # source edges, 0 to 100 %
START         = 10e-12      # first source edge
SOURCE_OHMS   = 100
DRIVER_FINS   = 4           # dqs_gate output inverter, each side
SLICE_LOAD    = "6f"        # sampler and demux clock pins of one bit, per line
SLICES        = 8           # spine slices each way
STEP          = 1e-12
FIRST_GUESS   = 0.3e-9      # delay to clk allowed for coarse tap 0
MIN_ALLOWANCE = 40e-12      # growth allowed from one coarse tap to the next
GUARD         = 30e-12
RETRY         = 0.3e-9
CODES         = 128
FINE_CODES    = 8
SPINE         = ROOT / "spice" / "clock_spine.spice"
SIGNALS       = ("lin", "lout", "clk")
CELLS         = ["dly_coarse", "dly_fine", "clkbuf"]


class DelayError(Exception):
    pass


# =============================================================================
# Deck
# =============================================================================
def spine_lines():
    lines = []
    for line in ("clk", "clkb"):
        for side in ("l", "r"):
            taps = [f"{line}_{side}{index}" for index in range(1, SLICES + 1)]
            lines.append(f"xsp_{line}_{side} {line} {' '.join(taps)} 0 spine_branch")
            lines += [f"Cpin_{tap} {tap} 0 {{{SLICE_LOAD}*cscale}}" for tap in taps]
    return lines


def deck_text(header, netlist, coarse, stop):
    """One deck per coarse tap, its eight fine codes in a control loop."""
    lines = [f"* dqs_delay: coarse tap {coarse}",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{SPINE}"',
             # the latches of clkbuf defeat gmin stepping, so go to source stepping at once
             ".option noopiter gminsteps=0",
             "",
             "* supply and strobe source",
             "Vdd vdd 0 {vdd}",
             f"Vsrc src 0 pulse({{vdd}} 0 {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
             f"Rsrc src drive {SOURCE_OHMS}",
             f"Ndrvp lin drive vdd vdd pmos_lvt l=20n nfin={DRIVER_FINS}",
             f"Ndrvn lin drive 0 0 nmos_lvt l=20n nfin={DRIVER_FINS}",
             "",
             "* code levels, scaled from vdd by a gain of 0 or 1"]
    for bit in range(7):
        level = (coarse >> (bit - 3)) & 1 if bit >= 3 else 0
        lines.append(f"Ec{bit} c{bit} 0 vdd 0 {level}")
    lines += ["",
              "* line, buffer and spine",
              "xcoarse lin c3 c4 c5 c6 mid vdd 0 dly_coarse",
              "xfine mid c0 c1 c2 lout vdd 0 dly_fine",
              "xbuf lout vdd clk clkb vdd 0 clkbuf"]
    lines += spine_lines()
    lines += ["", ".control", waveform.WRDATA_SETUP]
    for fine in range(FINE_CODES):
        lines += [f"alter ec{bit} gain={(fine >> bit) & 1}" for bit in range(3)]
        lines += [f"tran {STEP:g} {stop:g} 0 {STEP:g}",
                  f"wrdata {table_name(coarse, fine)} {' '.join(f'v({name})' for name in SIGNALS)}",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def table_name(coarse, fine):
    return f"code{8 * coarse + fine:03d}.txt"


# =============================================================================
# Measurement
# =============================================================================
def edge_delays(waves, vdd):
    """Delays of the second rising and falling edge from lin to lout and clk."""
    time = waves["time"]
    found = {}
    for direction, label in ((1, "rise"), (-1, "fall")):
        start = waveform.crossings(time, waves["v(lin)"], vdd / 2, direction)
        if len(start) < 2:
            raise DelayError(f"the line input made {len(start)} {label} edges, 2 are needed")
        for name in ("lout", "clk"):
            end = waveform.crossings(time, waves[f"v({name})"], vdd / 2, direction)
            if len(end) < 2:
                raise DelayError(f"{name} made {len(end)} {label} edges in {time[-1] * 1e9:.3g} ns")
            delay = end[1] - start[1]
            if not 0 < delay < time[-1]:
                raise DelayError(f"{name} {label} delay of {delay * 1e12:.4g} ps is not credible")
            found[f"{name}_{label}"] = delay
    return found


def figures(delays):
    """Sweep figures from the 128 line delays in seconds, code order."""
    delays = np.asarray(delays, float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise DelayError(f"{CODES} finite delays are needed, got shape {delays.shape}")
    steps = np.diff(delays)
    carries = steps[FINE_CODES - 1::FINE_CODES]
    taps = delays[FINE_CODES::FINE_CODES] - delays[:-FINE_CODES:FINE_CODES]
    fine = (delays[FINE_CODES - 1::FINE_CODES] - delays[::FINE_CODES]) / (FINE_CODES - 1)
    return {
        "span_ps":      (delays[-1] - delays[0]) * 1e12,
        "max_step_ps":  steps.max() * 1e12,
        "reversals":    int(np.sum(steps < 0)),
        "carry_min_ps": carries.min() * 1e12,
        "carry_max_ps": carries.max() * 1e12,
        "tap_ps":       taps.mean() * 1e12,
        "fine_ps":      fine.mean() * 1e12,
        "insertion_ps": delays[0] * 1e12,
    }


# =============================================================================
# Sweep
# =============================================================================
def run_coarse(folder, header, netlist, coarse, stop, vdd):
    deck = folder / f"coarse{coarse:02d}.cir"
    deck.write_text(deck_text(header, netlist, coarse, stop))
    spice.run(deck, folder)
    rows = []
    for fine in range(FINE_CODES):
        waves = waveform.read_wrdata(folder / table_name(coarse, fine), stop=stop)
        rows.append(edge_delays(waves, vdd))
    return rows


def sweep(folder, header, netlist, vdd):
    """All codes, each deck run long enough for the slowest code it holds."""
    rows = []
    allowance, previous = FIRST_GUESS, None
    for coarse in range(CODES // FINE_CODES):
        stop = START + EDGE + 1.5 * PERIOD + allowance + GUARD
        try:
            found = run_coarse(folder, header, netlist, coarse, stop, vdd)
        except DelayError:
            found = run_coarse(folder, header, netlist, coarse, stop + RETRY, vdd)
        rows += found
        slowest = max(max(row["clk_rise"], row["clk_fall"]) for row in found)
        tap = slowest - previous if previous is not None else 0.0
        allowance, previous = slowest + max(2 * tap, MIN_ALLOWANCE), slowest
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "coarse", "fine", "delay_ps", "rise_ps", "fall_ps",
                      "clk_delay_ps", "clk_rise_ps", "clk_fall_ps"])
        for code, row in enumerate(rows):
            line = (row["lout_rise"] + row["lout_fall"]) / 2
            clock = (row["clk_rise"] + row["clk_fall"]) / 2
            out.writerow([code, code // FINE_CODES, code % FINE_CODES] +
                         [f"{value * 1e12:.4f}" for value in
                          (line, row["lout_rise"], row["lout_fall"], clock, row["clk_rise"], row["clk_fall"])])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits file (default $SIGNOFF_CORNER or tt)")
    parser.add_argument("--work", help="run folder and CSV (default $SIGNOFF_DIR or build/dqs_delay/CORNER)")
    options = parser.parse_args(arguments)

    this = spice.corner(options.corner)
    folder = Path(options.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dqs_delay" / this.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not SPINE.is_file():
        raise DelayError(f"{SPINE} is missing")
    header, netlist = spice.prepare(folder, this, cells=CELLS)

    rows = sweep(folder, header, netlist, this.vdd)
    line = np.array([(row["lout_rise"] + row["lout_fall"]) / 2 for row in rows])
    clock = np.array([(row["clk_rise"] + row["clk_fall"]) / 2 for row in rows])
    skew = np.array([row["lout_rise"] - row["lout_fall"] for row in rows])
    table = folder / "dqs_delay.csv"
    write_table(table, rows)

    print(f"dqs_delay at {this.name}: line input to line output, mean of both edges")
    for name, value in figures(line).items():
        print(f"{name:<20s} = {value:.3f}" if isinstance(value, float) else f"{name:<20s} = {value}")
    print(f"{'rise_fall_ps':<20s} = {skew[np.argmax(np.abs(skew))] * 1e12:.3f}")
    print(f"{'clk_insertion_ps':<20s} = {clock[0] * 1e12:.3f}")
    print(f"{'clk_span_ps':<20s} = {(clock[-1] - clock[0]) * 1e12:.3f}")
    print(f"{'codes':<20s} = {len(rows)}")
    print(f"delays of all codes in {table}")


if __name__ == "__main__":
    try:
        main()
    except (DelayError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"dqs_delay.py: {error}")
