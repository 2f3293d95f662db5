# =============================================================================
# blocks.py : deskew, strobe line and sampler offset decks
# =============================================================================
"""Block runs for the link model: delays against code and sampler offset.

Every instance in a deck has its own code, driver and load, so one transient
measures many codes. The input rises from rest and falls one UI later, and a
delay is the mean of the two edges. The model uses these delays relative to
code 0, where the early arrival of an edge from rest cancels.
"""

from pathlib import Path

import numpy as np

from . import mismatch, spice, waveform
from .clocking import BLOCK_STEP, deck_start, driven, simulate

UI          = 100e-12
EDGE        = 15e-12
FIRST_EDGE  = 40e-12
STEP        = 1e-12
DESKEW_CODES = 16
LINE_FINE   = 8
LINE_TAPS   = 16
FINE_TAP    = 0             # coarse tap whose eight fine codes are run, the shortest
SLICE_LOAD  = 6e-15         # clock pins of one bit, sampler and demux
SLICES      = 16
SPINE_C     = 2e-15         # each slice of spine
SAMPLER_SEEDS = range(201, 209)
OFFSET_SPAN = 0.030         # sampler offset ramp, each way
OFFSET_CYCLES = 21
DESKEW_STEP = 5e-12         # moves a deskew step by under 0.35 ps against 2.5 ps


class BlockError(Exception):
    pass


def edge_pair(time, source, output, level, invert=False):
    """Delays of the first rising and the first falling input edge."""
    rises = waveform.crossings(time, source, level, +1)
    falls = waveform.crossings(time, source, level, -1)
    out_rise = waveform.crossings(time, output, level, -1 if invert else +1)
    out_fall = waveform.crossings(time, output, level, +1 if invert else -1)
    if rises.size < 1 or falls.size < 1:
        raise BlockError("the source gave too few edges")
    found = []
    for start, ends in ((falls[0], out_fall), (rises[0], out_rise)):
        later = ends[ends > start]
        if later.size == 0:
            raise BlockError(f"no output edge after the input edge at {start:.4e} s")
        found.append(later[0] - start)
    return found[1], found[0]


def toggles():
    """Input steps: up at FIRST_EDGE and down one UI later."""
    return [(0.0, 0), (FIRST_EDGE, 1), (FIRST_EDGE + UI, 0)]


def pulse_through(outputs, vdd):
    """Stop conditions of a run that ends once each output has risen and then fallen.

    The outputs are given fastest first. One met out of that order leaves the
    run at its full length, never short.
    """
    rises = [(output, ">", 0.9 * vdd, 0.0) for output in outputs]
    falls = [(output, "<", 0.1 * vdd, FIRST_EDGE + UI) for output in outputs]
    return rises + falls


# =============================================================================
# Deskew
# =============================================================================
def deskew_delays(folder, this, codes=range(DESKEW_CODES)):
    """Delay of deskew at each code (mean of both edges) and its output 20-80 % time, seconds."""
    folder = Path(folder)
    lines = deck_start(folder, this, "deskew delay against code", ["deskew"])
    # Gmin stepping took two thirds of this run at ss; source stepping finds the same
    # operating point, with every delay within 1e-4 ps.
    lines.insert(1, ".option noopiter gminsteps=0")
    steps = toggles()
    lines += [driven("sp", "src_p", steps, n=16, p=24),
              driven("sn", "src_n", [(time, 1 - level) for time, level in steps], n=16, p=24)]
    saved = ["v(src_p)"]
    for code in codes:
        levels = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(4))
        # each deskew gets a d2c output stage of its own
        for side in ("p", "n"):
            lines += [f"Xdrv1{side}{code} src_{side} mid{side}{code} vdd 0 binv n=2 p=2",
                      f"Xdrv2{side}{code} mid{side}{code} in{side}{code} vdd 0 binv n=2 p=3"]
        lines += [f"Xdsk{code} inp{code} inn{code} {levels} outp{code} outn{code} vdd 0 deskew"]
        for side in ("outp", "outn"):
            lines += [f"Nload{load}_{side}{code} 0 {side}{code} 0 0 nmos_lvt l=20n nfin=4" for load in range(2)]
        saved += [f"v(inp{code})", f"v(outp{code})"]
    # One run long enough for the slow corners, because a short run retried cost more there.
    # It ends once every output has risen and fallen.
    for stop in (FIRST_EDGE + UI + 520e-12,):
        _, waves = simulate(folder, "deskew_codes", lines, saved, stop, step=DESKEW_STEP,
                            until=pulse_through([f"v(outp{code})" for code in codes], this.vdd))
        time, half = waves["time"], this.vdd / 2
        try:
            delays, rise_times = [], []
            for code in codes:
                rise, fall = edge_pair(time, waves[f"v(inp{code})"], waves[f"v(outp{code})"], half)
                delays.append(0.5 * (rise + fall))
                rise_times.append(transition_time(time, waves[f"v(outp{code})"], this.vdd))
            return np.array(delays), float(np.median(rise_times))
        except BlockError as error:
            failure = error
    raise failure


def transition_time(time, values, vdd):
    """20 to 80 % time of the last rising edge."""
    low = waveform.crossings(time, values, 0.2 * vdd, +1)
    high = waveform.crossings(time, values, 0.8 * vdd, +1)
    if low.size == 0 or high.size == 0 or high[-1] < low[-1]:
        raise BlockError("no complete rising edge to time")
    return float(high[-1] - low[-1])


# =============================================================================
# Strobe delay line
# =============================================================================
def line_codes():
    """Every coarse tap at fine 0, and the fine codes of one tap."""
    coarse = [8 * tap for tap in range(LINE_TAPS)]
    return coarse, [8 * FINE_TAP + fine for fine in range(LINE_FINE)]


def line_deck_lines(folder, this, codes, name):
    lines = deck_start(folder, this, f"strobe line against code, {name}", ["dly_coarse", "dly_fine", "clkbuf"])
    lines.insert(1, ".option noopiter gminsteps=0")
    steps = toggles()
    lines += [driven("s", "drive", [(time, 1 - level) for time, level in steps], n=24, p=32)]
    load = SLICES * (SLICE_LOAD + SPINE_C)
    saved = []
    for code in codes:
        bits = [(code >> bit) & 1 for bit in range(7)]
        tag = f"k{code}"
        lines += [f"Ndrvp_{tag} lin_{tag} drive vdd vdd pmos_lvt l=20n nfin=4",
                  f"Ndrvn_{tag} lin_{tag} drive 0 0 nmos_lvt l=20n nfin=4",
                  f"xcoarse_{tag} lin_{tag} " + " ".join("vdd" if bits[bit] else "0" for bit in range(3, 7)) +
                  f" mid_{tag} vdd 0 dly_coarse",
                  f"xfine_{tag} mid_{tag} " + " ".join("vdd" if bits[bit] else "0" for bit in range(3)) +
                  f" lout_{tag} vdd 0 dly_fine",
                  f"xbuf_{tag} lout_{tag} vdd clk_{tag} clkb_{tag} vdd 0 clkbuf",
                  f"Cclk_{tag} clk_{tag} 0 {{{load:.4e}*cscale}}", f"Cclkb_{tag} clkb_{tag} 0 {{{load:.4e}*cscale}}"]
        saved += [f"v(lin_{tag})", f"v(clk_{tag})"]
    return lines, saved


LINE_GROUPS = ("low", "high")


def line_group(folder, this, name, stop=None, allowance=40e-12):
    """Line input to clk, mean of both edges, for one deck: the lower or the upper coarse taps.

    The lower deck also holds the fine codes of FINE_TAP. Each deck runs to
    stop, by default long enough for its slowest code at allowance a tap,
    and once more for twice as long when an edge is missing.
    """
    folder = Path(folder)
    coarse, fine = line_codes()
    codes = {"low": coarse[:8] + [code for code in fine if code not in coarse],
             "high": coarse[8:]}.get(name)
    if codes is None:
        raise BlockError(f"unknown line group {name!r}")
    lines, saved = line_deck_lines(folder, this, codes, name)
    taps = max(codes) // 8 + 1
    first_stop = stop or FIRST_EDGE + UI + 120e-12 + taps * allowance
    for run_stop in (first_stop, 2 * first_stop):
        _, waves = simulate(folder, f"line_{name}", lines, saved, run_stop, step=BLOCK_STEP,
                            until=pulse_through([f"v(clk_k{code})" for code in sorted(codes)], this.vdd))
        try:
            found = {}
            for code in codes:
                rise, fall = edge_pair(waves["time"], waves[f"v(lin_k{code})"], waves[f"v(clk_k{code})"],
                                       this.vdd / 2)
                found[code] = 0.5 * (rise + fall)
            return found
        except BlockError as error:
            failure = error
    raise failure


def line_delays(folder, this):
    """Both line decks, the upper one run just long enough from what the lower one found."""
    low = line_group(Path(folder) / "low", this, "low")
    coarse, _ = line_codes()
    tap = (low[coarse[7]] - low[coarse[0]]) / 7
    stop = FIRST_EDGE + UI + max(low.values()) + 12 * tap + 60e-12
    high = line_group(Path(folder) / "high", this, "high", stop=stop)
    return {**low, **high}


def line_table(measured):
    """Delay of all 128 codes from the measured ones, and how the others were formed."""
    coarse, fine = line_codes()
    missing = [code for code in coarse + fine if code not in measured]
    if missing:
        raise BlockError(f"line codes {missing} were not measured")
    taps = np.array([measured[code] for code in coarse])
    steps = np.array([measured[code] - measured[8 * FINE_TAP] for code in fine])
    delays = np.array([taps[code // 8] + steps[code % 8] for code in range(128)])
    note = (f"coarse taps at fine 0 and the fine codes of tap {FINE_TAP} simulated, "
            f"code 8k+f taken as tap k plus fine step f of tap {FINE_TAP}")
    return delays, note


# =============================================================================
# Sampler offset
# =============================================================================
def sampler_offsets(folder, this, seeds=SAMPLER_SEEDS, step=BLOCK_STEP):
    """Input offset of the sampler for each mismatch seed, in volts.

    The differential input ramps by one step a clock cycle about vdd/2, and
    the offset is the middle of the levels where the decision changes. The
    clock runs at a quarter of the strobe rate, because a near-balanced
    decision at the slow corners takes longer than one UI. Every seed is a
    renamed copy on the same inputs and clock.
    """
    folder = Path(folder)
    lines = deck_start(folder, this, "sampler offset over mismatch seeds", ["sampler"])
    _, netlist = spice.prepare(folder, this, cells=["sampler"])
    blocks = mismatch.subcircuits(mismatch.flatten(netlist), ["sampler"])
    period, high = 4 * UI, 2 * UI
    start = 200e-12
    levels = np.linspace(-OFFSET_SPAN, OFFSET_SPAN, OFFSET_CYCLES)
    clock = [(0.0, 0)]
    points_p, points_n = ["0 {0.5*vdd}"], ["0 {0.5*vdd}"]
    for index, level in enumerate(levels):
        edge = start + index * period
        clock += [(edge, 1), (edge + high, 0)]
        settle = edge - (period - high) / 2
        previous = levels[index - 1] if index else 0.0
        points_p += [f"{settle - EDGE:.6e} {{0.5*vdd{previous / 2:+.6e}}}", f"{settle:.6e} {{0.5*vdd{level / 2:+.6e}}}"]
        points_n += [f"{settle - EDGE:.6e} {{0.5*vdd{-previous / 2:+.6e}}}", f"{settle:.6e} {{0.5*vdd{-level / 2:+.6e}}}"]
    stop = start + OFFSET_CYCLES * period
    lines += [driven("ck", "clk", clock, n=4, p=6),
              f"Vinp inp_src 0 pwl({' '.join(points_p)})", "Rinp inp_src inp {200*rscale}",
              f"Vinn inn_src 0 pwl({' '.join(points_n)})", "Rinn inn_src inn {200*rscale}"]
    for seed in seeds:
        copy, _ = mismatch.mismatched(blocks, seed, f"s{seed}")
        lines += copy + [f"xs{seed} clk inp inn q{seed} qb{seed} vdd 0 sampler_s{seed}",
                         f"Cq{seed} q{seed} 0 {{1f*cscale}}", f"Cqb{seed} qb{seed} 0 {{1f*cscale}}"]
    saved = ["v(clk)"] + [f"v(q{seed})" for seed in seeds]
    _, waves = simulate(folder, "sampler_offset", lines, saved, stop, step=step)
    time, half = waves["time"], this.vdd / 2
    edges = waveform.crossings(time, waves["v(clk)"], half, +1)
    if edges.size != OFFSET_CYCLES:
        raise BlockError(f"{edges.size} clock edges where {OFFSET_CYCLES} were sent")
    offsets = []
    for seed in seeds:
        decided = np.interp(edges + 0.95 * high, time, waves[f"v(q{seed})"]) > half
        change = np.nonzero(decided[1:] != decided[:-1])[0]
        if change.size == 0 or decided[0] or not decided[-1]:
            raise BlockError(f"seed {seed}: the decision does not go from 0 to 1 over "
                             f"{OFFSET_SPAN * 1e3:.0f} mV each way")
        offsets.append(float(np.mean(0.5 * (levels[change] + levels[change + 1]))))
    return np.array(offsets)
