#!/usr/bin/env python3
# =============================================================================
# dqs_delay.py : strobe delay line swept over all 128 codes
# =============================================================================
"""Delay of the strobe line at every dqs_code, at one corner.

Usage: dqs_delay.py [--corner NAME] [--work DIR] [--step PS]

The strobe runs without a break while the code steps through 0 to 127 in one
transient. The line is driven by dqs_gate, held open for the whole sweep, whose
complementary inputs come from a copy of the d2c_dqs output inverters. A
code's delay is the mean of one rising and one falling edge from the line
input (the gate output) to the line output at vdd/2, both taken after the
code has held for SETTLE_CYCLES strobe cycles, or for the line's whole delay
after a coarse change, since the binary coarse stages hold the old code's
edges in flight. The clk edges of a code are those that follow its timed
line edges. The gate's own delay, from the strobe crossing at its input
to the line input, is reported beside the line's. It moves with the state of
the gate's edge counters, so steps timed on single edges from the strobe
(strobe_max_step_ps) carry that pattern as well. The far_ figures time the
same codes from the line input to the far slice of the spine, the clock that
the samplers see, so they also carry the clkbuf delay's change with the
shape of the line's output edge.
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
CODE_EDGE     = 20e-12      # code pin edges
START         = 410e-12     # first strobe edge, after the gate has opened
SOURCE_OHMS   = 100
DRIVER        = "dqs_gate"
STAGE_FINS    = 2           # d2c_dqs output inverters, each side
CLEAR_AT      = 20e-12      # gate_clr starts to fall
SLICE_LOAD    = "6f"        # sampler and demux clock pins of one bit, per line
SLICES        = 8           # spine slices each way
STEP          = 1e-12       # 2 ps moves single steps by up to 0.23 ps at tt
SETTLE_CYCLES = 0.5         # strobe cycles from a fine change to its timed edges, past the fine stage
COARSE_CYCLES = 3           # after a coarse change, longer than the whole line at ss_wire2x
FIRST_CYCLES  = 4           # before code 0, from the first strobe edge
CODES         = 128
FINE_CODES    = 8
SPINE         = ROOT / "spice" / "clock_spine.spice"
SIGNALS       = ("inp", "inn", "open", "lin", "mid", "lout", "clk", "clkb", f"clk_l{SLICES}", f"clkb_l{SLICES}")
CELLS         = ["dqs_gate", "dly_coarse", "dly_fine", "clkbuf"]
FAR_FIGURES   = ("span_ps", "max_step_ps", "reversals", "carry_min_ps", "carry_max_ps", "fine_max_ps")


class DelayError(Exception):
    pass


# =============================================================================
# Code schedule
# =============================================================================
def schedule():
    """(code, time the code is applied, time its timed edges may start) for every code.

    Codes change a quarter period after an input edge. The first rising
    and falling output edges after the timed instant give the code's delay.
    """
    rows = [(0, 0.0, START + FIRST_CYCLES * PERIOD + PERIOD / 4)]
    for code in range(1, CODES):
        change = rows[-1][2] + PERIOD
        wait = COARSE_CYCLES if code % FINE_CODES == 0 else SETTLE_CYCLES
        rows.append((code, change, change + wait * PERIOD))
    return rows, rows[-1][2] + 1.5 * PERIOD


def code_sources(rows, vdd):
    lines = []
    for bit in range(7):
        level, points = 0, ["0 0"]
        for code, change, _ in rows:
            new = (code >> bit) & 1
            if new != level:
                points.append(f"{change:.6g} {level * vdd:g} {change + CODE_EDGE:.6g} {new * vdd:g}")
                level = new
        lines.append(f"Vc{bit} c{bit} 0 pwl({' '.join(points)})")
    return lines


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


def strobe_lines():
    lines = []
    for side, first, second in (("p", "{vdd}", "0"), ("n", "0", "{vdd}")):
        lines += [f"Vsrc{side} src{side} 0 pulse({first} {second} {START:g} {EDGE:g} {EDGE:g} "
                  f"{PERIOD / 2 - EDGE:g} {PERIOD:g})",
                  f"Rsrc{side} src{side} drive{side} {SOURCE_OHMS}",
                  f"Nstage{side}p in{side} drive{side} vdd vdd pmos_lvt l=20n nfin={STAGE_FINS}",
                  f"Nstage{side}n in{side} drive{side} 0 0 nmos_lvt l=20n nfin={STAGE_FINS}"]
    return lines


def deck_text(header, netlist, rows, stop, vdd, step=STEP):
    lines = ["* dqs_delay: every code in one transient",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{SPINE}"',
             # the latches of clkbuf defeat gmin stepping, so go to source stepping at once
             ".option noopiter gminsteps=0",
             "",
             "* supply and gate controls",
             "Vdd vdd 0 {vdd}",
             "Vpd pd_n 0 {vdd}",
             "Ven gate_en 0 {vdd}",
             # gate_clr holds the latches and the arm ramp in a known state through the
             # operating point. The strobe idles low, as in a preamble, until the gate is open.
             f"Vclr gate_clr 0 pwl(0 {{vdd}} {CLEAR_AT:g} {{vdd}} {CLEAR_AT + CODE_EDGE:g} 0)",
             "",
             "* complementary strobe through the d2c_dqs output stage"]
    lines += strobe_lines()
    lines += ["",
              "* code pins from the logic"]
    lines += code_sources(rows, vdd)
    lines += ["",
              "* gate at tap 0, line, buffer and spine",
              "xgate inp inn gate_en 0 0 0 0 0 0 gate_clr pd_n lin open rstn vdd 0 dqs_gate",
              "xcoarse lin c3 c4 c5 c6 mid vdd 0 dly_coarse",
              "xfine mid c0 c1 c2 lout vdd 0 dly_fine",
              "xbuf lout vdd clk clkb vdd 0 clkbuf"]
    lines += spine_lines()
    vectors = " ".join(f"v({name})" for name in SIGNALS)
    lines += ["", ".control", waveform.WRDATA_SETUP, f"save {vectors}",
              f"tran {step:g} {stop:g} 0 {step:g}",
              f"wrdata dqs_delay.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


# =============================================================================
# Measurement
# =============================================================================
def nearest(candidates, guess):
    return candidates[np.argmin(np.abs(candidates - guess))]


def strobe_edges(waves):
    """Rising and falling zero crossings of inp - inn, the strobe at the gate input."""
    strobe = waves["v(inp)"] - waves["v(inn)"]
    return {label: waveform.crossings(waves["time"], strobe, 0.0, direction)
            for direction, label in ((1, "rise"), (-1, "fall"))}


def check_gate(waves, strobe, lin, vdd):
    """Fail unless the gate opened once, ahead of the first strobe edge, and then
    stayed open and passed every strobe edge."""
    time, level = waves["time"], vdd / 2
    opened = waveform.crossings(time, waves["v(open)"], level, 1)
    closed = waveform.crossings(time, waves["v(open)"], level, -1)
    if opened.size != 1 or closed.size:
        raise DelayError(f"open rose {opened.size} and fell {closed.size} times, where it must rise once and never fall")
    if strobe["rise"].size == 0 or opened[0] > strobe["rise"][0]:
        raise DelayError(f"the gate opened at {opened[0] * 1e12:.0f} ps, after the first strobe edge")
    for label in ("rise", "fall"):
        passed, sent = lin[label].size, strobe[label].size
        if not sent - 1 <= passed <= sent:
            raise DelayError(f"the gate passed {passed} of {sent} strobe {label} edges")


def code_delays(waves, rows, vdd):
    """Rise and fall delays of lout and clk, the gate delay ahead of the timed line
    edges, and the far-slice clkb phase, for every code.

    An output edge is paired with the input edge that gives the delay nearest
    the previous code's, because one step is far below half a period. The
    clk edges taken are the first to follow the timed lout edges, so they
    come from line edges that passed the fine stage after the code change.
    """
    time = waves["time"]
    edges = {}
    fine_in = waveform.crossings(time, waves["v(mid)"], vdd / 2)
    for name in ("lin", "lout", "clk", f"clk_l{SLICES}", f"clkb_l{SLICES}"):
        for direction, label in ((1, "rise"), (-1, "fall")):
            edges[name, label] = waveform.crossings(time, waves[f"v({name})"], vdd / 2, direction)
    strobe = strobe_edges(waves)
    check_gate(waves, strobe, {label: edges["lin", label] for label in ("rise", "fall")}, vdd)

    found, previous = [], {}
    for code, change, timed in rows:
        row, line_end = {}, {}
        for name in ("lout", "clk", f"clk_l{SLICES}"):
            for label in ("rise", "fall"):
                ends = edges[name, label]
                later = ends[ends > (timed if name == "lout" else line_end[label])]
                if later.size == 0:
                    raise DelayError(f"{name} made no {label} edge for code {code}")
                end = later[0]
                starts = edges["lin", label]
                starts = starts[starts < end]
                if starts.size == 0:
                    raise DelayError(f"no line input {label} edge ahead of {name} for code {code}")
                key = f"{name}_{label}"
                if key not in previous:
                    # the line rests until the gate opens, so its first edges pair up without doubt
                    previous[key] = ends[0] - edges["lin", label][0]
                delay = end - nearest(starts, end - previous[key])
                if not 0 < delay < 4 * PERIOD:
                    raise DelayError(f"{key} delay of {delay * 1e12:.4g} ps at code {code} is not credible")
                row[key] = previous[key] = delay
                if name == "lout":
                    line_end[label] = end
                    # the timed edge must enter the fine stage after the code pins have settled
                    entered = fine_in[fine_in < end]
                    if entered.size == 0 or end - entered[-1] > PERIOD / 2:
                        raise DelayError(f"no fine-stage input edge within half a cycle ahead of lout at code {code}")
                    row[f"settle_{label}"] = entered[-1] - (change + CODE_EDGE)
                    row[f"fine_{label}"] = end - entered[-1]
                    gated = end - delay
                    sources = strobe[label][strobe[label] < gated]
                    if sources.size == 0 or gated - sources[-1] > PERIOD / 2:
                        raise DelayError(f"no strobe {label} edge within half a cycle ahead of the line input at code {code}")
                    row[f"gate_{label}"] = gated - sources[-1]

        # both far edges follow the timed line edges, which left the fine stage before the next change
        clk_rise = edges[f"clk_l{SLICES}", "rise"]
        clkb_rise = edges[f"clkb_l{SLICES}", "rise"]
        clk_edge = clk_rise[clk_rise > line_end["rise"]]
        clkb_edge = clkb_rise[clkb_rise > line_end["fall"]]
        if clk_edge.size == 0 or clkb_edge.size == 0:
            raise DelayError(f"the far clk or clkb made no rising edge for code {code}")
        phase = (clkb_edge[0] - clk_edge[0]) % PERIOD - PERIOD / 2
        row["far_phase"] = phase
        found.append(row)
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
    inner = np.delete(steps, np.arange(FINE_CODES - 1, CODES - 1, FINE_CODES))
    return {
        "span_ps":       (delays[-1] - delays[0]) * 1e12,
        "max_step_ps":   steps.max() * 1e12,
        "reversals":     int(np.sum(steps < 0)),
        "carry_min_ps":  carries.min() * 1e12,
        "carry_max_ps":  carries.max() * 1e12,
        "fine_min_ps":   inner.min() * 1e12,
        "fine_max_ps":   inner.max() * 1e12,
        "tap_ps":        taps.mean() * 1e12,
        "tap_min_ps":    taps.min() * 1e12,
        "tap_max_ps":    taps.max() * 1e12,
        "fine_ps":       fine.mean() * 1e12,
        "insertion_ps":  delays[0] * 1e12,
    }


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "coarse", "fine", "delay_ps", "rise_ps", "fall_ps",
                      "clk_delay_ps", "clk_rise_ps", "clk_fall_ps", "far_delay_ps", "far_phase_ps", "gate_ps"])
        for code, row in enumerate(rows):
            line = (row["lout_rise"] + row["lout_fall"]) / 2
            clock = (row["clk_rise"] + row["clk_fall"]) / 2
            far = (row[f"clk_l{SLICES}_rise"] + row[f"clk_l{SLICES}_fall"]) / 2
            gate = (row["gate_rise"] + row["gate_fall"]) / 2
            out.writerow([code, code // FINE_CODES, code % FINE_CODES] +
                         [f"{value * 1e12:.4f}" for value in
                          (line, row["lout_rise"], row["lout_fall"], clock, row["clk_rise"], row["clk_fall"],
                           far, row["far_phase"], gate)])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits file (default $SIGNOFF_CORNER or tt)")
    parser.add_argument("--work", help="run folder and CSV (default $SIGNOFF_DIR or build/dqs_delay/CORNER)")
    parser.add_argument("--step", type=float, default=STEP * 1e12,
                        help=f"maximum time step in ps (default {STEP * 1e12:g})")
    options = parser.parse_args(arguments)
    if not 0.1 <= options.step <= 5:
        raise DelayError(f"a step of {options.step} ps is outside 0.1 to 5 ps")

    this = spice.corner(options.corner)
    folder = Path(options.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dqs_delay" / this.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not SPINE.is_file():
        raise DelayError(f"{SPINE} is missing")
    header, netlist = spice.prepare(folder, this, cells=CELLS)

    rows, stop = schedule()
    deck = folder / "dqs_delay.cir"
    deck.write_text(deck_text(header, netlist, rows, stop, this.vdd, options.step * 1e-12))
    _, cpu = spice.run_timed(deck, folder)
    waves = waveform.read_wrdata(folder / "dqs_delay.txt", stop=stop)
    found = code_delays(waves, rows, this.vdd)

    line = np.array([(row["lout_rise"] + row["lout_fall"]) / 2 for row in found])
    clock = np.array([(row["clk_rise"] + row["clk_fall"]) / 2 for row in found])
    skew = np.array([row["lout_rise"] - row["lout_fall"] for row in found])
    phase = np.array([row["far_phase"] for row in found])
    gate = np.array([(row["gate_rise"] + row["gate_fall"]) / 2 for row in found])
    table = folder / "dqs_delay.csv"
    write_table(table, found)

    print(f"dqs_delay at {this.name}: line input to line output, mean of both edges")
    print(f"{'driver':<20s} = {DRIVER}")
    for name, value in figures(line).items():
        print(f"{name:<20s} = {value:.3f}" if isinstance(value, float) else f"{name:<20s} = {value}")
    print(f"{'rise_fall_ps':<20s} = {skew[np.argmax(np.abs(skew))] * 1e12:.3f}")
    print(f"{'clk_insertion_ps':<20s} = {clock[0] * 1e12:.3f}")
    print(f"{'clk_span_ps':<20s} = {(clock[-1] - clock[0]) * 1e12:.3f}")
    far = np.array([(row[f"clk_l{SLICES}_rise"] + row[f"clk_l{SLICES}_fall"]) / 2 for row in found])
    print(f"{'far_insertion_ps':<20s} = {far[0] * 1e12:.3f}")
    at_samplers = figures(far)
    for name in FAR_FIGURES:
        value = at_samplers[name]
        print(f"{'far_' + name:<20s} = {value:.3f}" if isinstance(value, float) else f"{'far_' + name:<20s} = {value}")
    print(f"{'far_phase_code0_ps':<20s} = {phase[0] * 1e12:.3f}")
    print(f"{'far_phase_worst_ps':<20s} = {phase[np.argmax(np.abs(phase))] * 1e12:.3f}")
    # strobe at the gate input to line output, single timed edges as they fall
    strobe_steps = np.diff(line + gate)
    print(f"{'gate_delay_ps':<20s} = {gate.mean() * 1e12:.3f}")
    print(f"{'gate_spread_ps':<20s} = {np.ptp(gate) * 1e12:.3f}")
    print(f"{'strobe_max_step_ps':<20s} = {strobe_steps.max() * 1e12:.3f}")
    print(f"{'strobe_reversals':<20s} = {int(np.sum(strobe_steps < 0))}")
    settle = min(min(row["settle_rise"], row["settle_fall"]) for row in found[1:])
    print(f"{'fine_delay_max_ps':<20s} = {max(max(row['fine_rise'], row['fine_fall']) for row in found) * 1e12:.3f}")
    print(f"{'settle_margin_ps':<20s} = {settle * 1e12:.3f}")
    if settle < 0:
        raise DelayError(f"a timed edge entered the fine stage {-settle * 1e12:.1f} ps before its code had settled")
    print(f"{'codes':<20s} = {len(found)}")
    print(f"{'step_ps':<20s} = {options.step:g}")
    print(f"{'cpu_s':<20s} = {cpu:.1f}")
    print(f"delays of all codes in {table}")


if __name__ == "__main__":
    try:
        main()
    except (DelayError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"dqs_delay.py: {error}")
