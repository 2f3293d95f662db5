#!/usr/bin/env python3
# =============================================================================
# clocking_tb.py : benches of sampler, demux4, clkdiv and dqs_gate
# =============================================================================
"""Block benches of the strobe-clocked cells at one corner.

Usage: clocking_tb.py [--corner NAME] [--work DIR] [sampler] [demux] [gate]

With no bench named, all three run. Every figure is printed as name = value.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jardq import bits as bitcheck  # noqa: E402
from jardq import prbs, spice, waveform  # noqa: E402

# =============================================================================
# Bench settings
# =============================================================================
UI            = 100e-12
PERIOD        = 2 * UI
EDGE          = 15e-12          # 0 to 100 % ramp of the bench sources
STEP          = 0.5e-12
SLICES        = 8               # spine slices each way
BURST_BITS    = 128
POSTAMBLE     = 4               # toggling strobe cycles after the burst
CELLS         = ["sampler", "demux4", "clkdiv", "dqs_gate"]
SPINE         = ROOT / "spice" / "clock_spine.spice"

APERTURE_SPAN = 24e-12          # coarse sweep of the data edge, each side
APERTURE_STEP = 1e-12
FINE_STEP     = 0.1e-12
MAX_UNDECIDED = 3               # balanced decisions allowed in one sweep direction
FINE_UNDECIDED = 12             # and in the fine sweep of 31 points round the flip
MIN_INPUT_CM  = 0.5             # common mode of the minimum-input test, times vdd
DECISION_TIME = 50e-12          # clk to q allowed at the minimum input
MIN_INPUT_MV  = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200]

BENCH_CELLS = """
.subckt binv a y vdd vss n=2 p=3
Np y a vdd vdd pmos_lvt l=20n nfin={p}
Nn y a vss vss nmos_lvt l=20n nfin={n}
.ends binv
"""


class BenchError(Exception):
    pass


# =============================================================================
# Deck helpers
# =============================================================================
def pwl(name, node, steps, high="vdd"):
    """A source that steps between 0 and high at the given (time, level) pairs."""
    level = steps[0][1] if steps and steps[0][0] <= 0 else 0
    points = [(0.0, level)]
    for when, new in steps:
        if when <= 0 or new == level:
            continue
        if when - EDGE / 2 <= points[-1][0]:
            raise BenchError(f"source {name}: steps at {when:.4e} s are closer than one edge")
        points += [(when - EDGE / 2, level), (when + EDGE / 2, new)]
        level = new
    text = " ".join(f"{when:.6e} {{{value}*{high}}}" for when, value in points)
    return f"V{name} {node} 0 pwl({text})"


def driven(name, node, steps, n=2, p=3):
    """A CMOS signal: a source through two bench inverters."""
    return "\n".join([pwl(name, f"{node}_src", steps),
                      f"Xd1{name} {node}_src {node}_mid vdd 0 binv n={n} p={p}",
                      f"Xd2{name} {node}_mid {node} vdd 0 binv n={n} p={p}"])


def deck_start(folder, this, title, cells):
    header, netlist = spice.prepare(folder, this, cells=cells)
    return [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{SPINE}"',
            BENCH_CELLS, "Vdd vdd 0 {vdd}"]


def simulate(folder, name, lines, saved, stop, from_zero=False):
    """Run a deck with a transient to stop and return its log and waveforms."""
    table = folder / f"{name}_wave.txt"
    # The transient is started from the control block alone: ngspice -b runs a .tran card
    # as well as the control block, which would simulate everything twice.
    start = " uic" if from_zero else ""
    lines = lines + [".control", waveform.WRDATA_SETUP, f"tran {STEP:g} {stop:.6e} 0 {STEP:g}{start}",
                     f"wrdata {table} " + " ".join(saved), ".endc", ".end", ""]
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join(lines))
    log = spice.run(deck, folder)
    return log, waveform.read_wrdata(table, stop=stop)


def first_after(times, start, name):
    later = times[times > start]
    if later.size == 0:
        raise BenchError(f"{name} has no crossing after {start:.4e} s")
    return later[0]


# =============================================================================
# Pin capacitance
# =============================================================================
def pin_capacitance(folder, this):
    """Clock and divider pin loads of sampler and demux4, from the charge of one edge."""
    lines = deck_start(folder, this, "pin capacitance of sampler and demux4", ["sampler", "demux4"])
    rise, fall = 100e-12, 300e-12
    pins = {"smp_clk": ("xs", 0), "dmx_ck": ("xd", 0), "dmx_ckb": ("xd", 1),
            "dmx_div2": ("xv", 0), "dmx_div2b": ("xv", 1), "dmx_div4": ("xv", 0), "dmx_div4b": ("xv", 1)}
    for pin, (_, polarity) in pins.items():
        steps = [(0.0, polarity), (rise, 1 - polarity), (fall, polarity)]
        lines += [driven(pin, f"{pin}_drv", steps, n=4, p=6), f"Vm_{pin} {pin}_drv {pin} 0"]
    lines += ["Vhi hi 0 {vdd}",
              "xs smp_clk hi 0 sq sqb vdd 0 sampler",
              "xd 0 dmx_ck dmx_ckb hi 0 hi 0 dq0 dq1 dq2 dq3 vdd 0 demux4",
              "xv 0 hi 0 dmx_div2 dmx_div2b dmx_div4 dmx_div4b vq0 vq1 vq2 vq3 vdd 0 demux4"]
    stop = 500e-12
    measures = []
    for pin in pins:
        measures += [f".meas tran q_{pin}_r integ i(Vm_{pin}) from={rise - 20e-12:.4e} to={rise + 80e-12:.4e}",
                     f".meas tran q_{pin}_f integ i(Vm_{pin}) from={fall - 20e-12:.4e} to={fall + 80e-12:.4e}"]
    log, _ = simulate(folder, "pins", lines + measures, ["v(smp_clk)"], stop)
    found = spice.measures(log)
    caps = {}
    for pin in pins:
        charges = [abs(found.get(f"q_{pin}_{edge}", np.nan)) for edge in "rf"]
        if not all(np.isfinite(charges)):
            raise BenchError(f"the charge of pin {pin} was not measured")
        caps[pin] = max(charges) / this.vdd
    return caps


# =============================================================================
# Sampler: aperture, minimum input, clock pin
# =============================================================================
def aperture_sweep(folder, this, offsets, rising, name):
    """Data edges moved across the clock edge, one offset a pair of cycles.

    The first cycle of each pair samples the old level, so q always starts from
    it; the second has the data edge offsets[k] after the clock. Returns the
    data crossing minus the clock crossing at the pins, and whether the
    sampler took the new level (nan where q is still undecided).
    """
    lines = deck_start(folder, this, "sampler aperture sweep", ["sampler"])
    start = 200e-12
    insertion = 12e-12
    old = 0 if rising else 1
    clock, data = [(0.0, 0)], [(0.0, old)]
    for index, offset in enumerate(offsets):
        for cycle in (0, 1):
            edge = start + (2 * index + cycle) * PERIOD
            clock += [(edge, 1), (edge + UI, 0)]
        measured = start + (2 * index + 1) * PERIOD
        data += [(measured + insertion + offset, 1 - old), (measured + UI + 40e-12, old)]
    stop = start + 2 * len(offsets) * PERIOD + 50e-12
    lines += [driven("ck", "clk", clock, n=4, p=6),
              driven("dp", "inp", data), driven("dn", "inn", [(t, 1 - v) for t, v in data]),
              "xs clk inp inn q qb vdd 0 sampler", "Cq q 0 {1f*cscale}", "Cqb qb 0 {1f*cscale}"]
    _, waves = simulate(folder, name, lines, ["v(clk)", "v(inp)", "v(inn)", "v(q)"], stop)
    time, half = waves["time"], this.vdd / 2
    clock_edges = waveform.crossings(time, waves["v(clk)"], half, +1)[1::2]
    data_edges = waveform.crossings(time, waves["v(inp)"] - waves["v(inn)"], 0.0)[0::2]
    if clock_edges.size != len(offsets) or data_edges.size != len(offsets):
        raise BenchError(f"{name}: {clock_edges.size} clock and {data_edges.size} data edges "
                         f"where {len(offsets)} were sent")
    skew, took_new = [], []
    for index, edge in enumerate(clock_edges):
        after = float(np.interp(edge + UI * 0.9, time, waves["v(q)"]))
        skew.append(data_edges[index] - edge)
        # A data edge right on the aperture leaves the latch balanced for a while
        if abs(after - half) < 0.3 * this.vdd:
            took_new.append(np.nan)
        else:
            took_new.append(float((after > half) != bool(old)))
    return np.array(skew), np.array(took_new)


def flip_point(skew, took_new, rising, undecided_allowed=MAX_UNDECIDED):
    """Data-to-clock skew where the decision changes, for one data direction."""
    decided = np.isfinite(took_new)
    if np.count_nonzero(~decided) > undecided_allowed:
        raise BenchError(f"{np.count_nonzero(~decided)} decisions of a sweep were still open after 90 ps")
    order = np.argsort(skew[decided])
    skew, took_new = skew[decided][order], took_new[decided][order]
    change = np.nonzero(took_new[:-1] != took_new[1:])[0]
    if change.size != 1 or took_new[0] != 1:
        direction = "rising" if rising else "falling"
        raise BenchError(f"the {direction} data sweep does not change from new to old value exactly once")
    return 0.5 * (skew[change[0]] + skew[change[0] + 1])


def aperture(folder, this):
    """Sampling instant after the clock crossing, for rising and falling data, in seconds.

    A coarse sweep of the data edge finds each flip, and a fine sweep round it
    places it to a tenth of a picosecond.
    """
    coarse = np.arange(-APERTURE_SPAN, APERTURE_SPAN + APERTURE_STEP / 2, APERTURE_STEP)
    flips = []
    for rising in (True, False):
        direction = "rise" if rising else "fall"
        skew, took_new = aperture_sweep(folder, this, coarse, rising, f"aperture_{direction}_coarse")
        flip = flip_point(skew, took_new, rising)
        fine = np.arange(-1.5e-12, 1.5e-12 + FINE_STEP / 2, FINE_STEP) + flip - (skew - coarse).mean()
        # The fine sweep straddles the flip, where a slow corner leaves several
        # decisions balanced past 90 ps; they lie at the flip and are left out.
        skew, took_new = aperture_sweep(folder, this, fine, rising, f"aperture_{direction}_fine")
        flips.append(flip_point(skew, took_new, rising, undecided_allowed=FINE_UNDECIDED))
    return flips[0], flips[1]


def bench_sampler(folder, this):
    results = {}

    # Aperture
    rise, fall = aperture(folder, this)
    results["aperture_offset_ps"] = 0.5 * (rise + fall) * 1e12
    results["aperture_rise_ps"] = rise * 1e12
    results["aperture_fall_ps"] = fall * 1e12

    # Clock to q with CMOS inputs, both q edges
    time_to_q = clock_to_q(folder, this, [None] * 4, "clock_to_q")
    results["clk_to_q_ps"] = max(time_to_q) * 1e12

    # Minimum input: the smallest static input whose decision lands within DECISION_TIME
    amplitudes = [value * 1e-3 for value in MIN_INPUT_MV for _ in (0, 1)]
    time_to_q = clock_to_q(folder, this, amplitudes, "min_input")
    worst = [max(time_to_q[2 * index], time_to_q[2 * index + 1]) for index in range(len(MIN_INPUT_MV))]
    failing = [index for index, delay in enumerate(worst) if delay > DECISION_TIME]
    if failing and failing[-1] == len(worst) - 1:
        raise BenchError(f"the sampler misses {DECISION_TIME * 1e12:.0f} ps at the largest test input")
    if not failing:
        results["min_input_mv"] = MIN_INPUT_MV[0]
    else:
        index = failing[-1]
        low, high = MIN_INPUT_MV[index], MIN_INPUT_MV[index + 1]
        weight = (worst[index] - DECISION_TIME) / (worst[index] - worst[index + 1])
        results["min_input_mv"] = float(np.exp(np.log(low) + weight * (np.log(high) - np.log(low))))

    caps = pin_capacitance(folder, this)
    results["clk_pin_ff"] = caps["smp_clk"] * 1e15
    return results, caps


def clock_to_q(folder, this, amplitudes, name):
    """Clock to q of successive decisions of alternating sign.

    None stands for full CMOS inputs; a number for a static input of that
    size about MIN_INPUT_CM * vdd.
    """
    lines = deck_start(folder, this, f"sampler {name}", ["sampler"])
    start = 200e-12
    # A first decision opposite to the second sets q, and is not measured
    amplitudes = [None] + list(amplitudes)
    clock, points_p, points_n = [(0.0, 0)], [], []
    for index, amplitude in enumerate(amplitudes):
        edge = start + index * PERIOD
        clock += [(edge, 1), (edge + UI, 0)]
        sign = 1 if index % 2 == 1 else -1
        if amplitude is None:
            high_p, high_n = (1.0, 0.0) if sign > 0 else (0.0, 1.0)
            levels = (f"{high_p}*vdd", f"{high_n}*vdd")
        else:
            levels = (f"{MIN_INPUT_CM}*vdd+{sign * amplitude / 2:.6e}", f"{MIN_INPUT_CM}*vdd-{sign * amplitude / 2:.6e}")
        settle = edge - UI / 2
        points_p.append((settle, levels[0]))
        points_n.append((settle, levels[1]))
    stop = start + len(amplitudes) * PERIOD

    def source(node, points):
        text = [f"0 {{{points[0][1]}}}"]
        for (when, value), (_, previous) in zip(points[1:], points[:-1]):
            text += [f"{when - EDGE:.6e} {{{previous}}}", f"{when:.6e} {{{value}}}"]
        return f"V{node} {node}_src 0 pwl({' '.join(text)})\nR{node} {node}_src {node} {{200*rscale}}"

    lines += [driven("ck", "clk", clock, n=4, p=6), source("inp", points_p), source("inn", points_n),
              "xs clk inp inn q qb vdd 0 sampler", "Cq q 0 {1f*cscale}", "Cqb qb 0 {1f*cscale}"]
    _, waves = simulate(folder, name, lines, ["v(clk)", "v(q)"], stop)
    time, half = waves["time"], this.vdd / 2
    edges = waveform.crossings(time, waves["v(clk)"], half, +1)
    q_edges = waveform.crossings(time, waves["v(q)"], half)
    if edges.size != len(amplitudes):
        raise BenchError(f"{name}: {edges.size} clock edges where {len(amplitudes)} were sent")
    delays = []
    for index, edge in enumerate(edges):
        if index == 0:
            continue
        nxt = edges[index + 1] if index + 1 < edges.size else stop
        inside = q_edges[(q_edges > edge) & (q_edges < nxt)]
        if inside.size != 1:
            raise BenchError(f"{name}: q changed {inside.size} times after clock edge {index}")
        delays.append(inside[0] - edge)
    return delays


# =============================================================================
# Demux and dividers: one bit slice at the end of the spine
# =============================================================================
def bench_demux(folder, this, caps):
    lines = deck_start(folder, this, "demux4 and clkdiv with real clocks", ["sampler", "demux4", "clkdiv"])
    sent = prbs.burst_bits(BURST_BITS)
    pattern = sent + prbs.prbs7(2 * POSTAMBLE, 0x15)
    release = 400e-12
    first = release + 150e-12
    insertion = 25e-12
    cycles = BURST_BITS // 2 + POSTAMBLE
    stop = first + cycles * PERIOD + 300e-12

    # Strobe, from a clkbuf-like driver into the middle of the spine
    clock = [(0.0, 0)]
    for index in range(cycles):
        clock += [(first + index * PERIOD, 1), (first + index * PERIOD + UI, 0)]
    lines += [pwl("clk", "clk_src", clock), pwl("clkb", "clkb_src", [(0.0, 1)] + [(t, 1 - v) for t, v in clock[1:]]),
              "Xbc1 clk_src clk_mid vdd 0 binv n=6 p=8", "Xbc2 clk_mid clk vdd 0 binv n=24 p=32",
              "Xbb1 clkb_src clkb_mid vdd 0 binv n=6 p=8", "Xbb2 clkb_mid clkb vdd 0 binv n=24 p=32",
              driven("rst", "rstn", [(0.0, 0), (release, 1)])]

    # Dividers at the drive point, both branches of every line loaded
    lines += ["Vdiv vdd_div 0 {vdd}", "xdiv clk clkb rstn div2 div2b div4 div4b vdd_div 0 clkdiv"]
    slice_load = {"clk": caps["smp_clk"] + caps["dmx_ck"] + caps["dmx_ckb"],
                  "clkb": caps["smp_clk"] + caps["dmx_ck"] + caps["dmx_ckb"],
                  "div2": 2 * caps["dmx_div2"], "div2b": 2 * caps["dmx_div2b"],
                  "div4": 2 * caps["dmx_div4"], "div4b": 2 * caps["dmx_div4b"]}
    for signal, load in slice_load.items():
        left = " ".join(f"{signal}_a{index}" for index in range(1, SLICES + 1))
        right = " ".join(f"{signal}_b{index}" for index in range(1, SLICES + 1))
        lines += [f"xspa_{signal} {signal} {left} 0 spine_branch", f"xspb_{signal} {signal} {right} 0 spine_branch"]
        for side, count in (("a", SLICES - 1), ("b", SLICES)):
            for index in range(1, count + 1):
                lines.append(f"Cl_{signal}_{side}{index} {signal}_{side}{index} 0 {load:.4e}")

    # Data at 10 Gb/s, bit n centred on the strobe edge that samples it
    centre = first + insertion
    data = [(0.0, 0)] + [(centre + index * UI - UI / 2, bit) for index, bit in enumerate(pattern)]
    lines += [driven("dp", "smp_p", data),
              driven("dn", "smp_n", [(0.0, 1)] + [(t, 1 - v) for t, v in data[1:]]),
              "Vsmp vdd_smp 0 {vdd}", "Vdmx vdd_dmx 0 {vdd}",
              "xsr clk_a8 smp_p smp_n qr qrb vdd_smp 0 sampler",
              "xsf clkb_a8 smp_p smp_n qf qfb vdd_smp 0 sampler",
              "xdr qr clk_a8 clkb_a8 div2_a8 div2b_a8 div4_a8 div4b_a8 q0 q1 q2 q3 vdd_dmx 0 demux4",
              "xdf qf clkb_a8 clk_a8 div2_a8 div2b_a8 div4_a8 div4b_a8 q4 q5 q6 q7 vdd_dmx 0 demux4"]
    lines += [f"Cout{index} q{index} 0 {{1f*cscale}}" for index in range(8)]
    window = f"from={first:.4e} to={first + BURST_BITS // 2 * PERIOD:.4e}"
    lines += [f".meas tran i_div avg i(Vdiv) {window}", f".meas tran i_dmx avg i(Vdmx) {window}",
              f".meas tran i_smp avg i(Vsmp) {window}"]
    saved = ["v(clk)", "v(clk_a8)", "v(clkb_a8)", "v(div2)", "v(div4)", "v(div2_a8)", "v(div2b_a8)",
             "v(div4_a8)", "v(qr)", "v(qf)"] + [f"v(q{index})" for index in range(8)]
    # The operating point of a whole slice of latches does not converge, so this run
    # starts from zero; the first strobe edge comes 550 ps later.
    log, waves = simulate(folder, "demux", lines, saved, stop, from_zero=True)
    found = spice.measures(log)
    for name in ("i_div", "i_dmx", "i_smp"):
        if name not in found:
            raise BenchError(f"measure {name} is missing")

    # Reset holds the dividers until release; what the zero start left before it is cut off
    keep = waves["time"] > release - UI / 2
    waves = {name: values[keep] for name, values in waves.items()}
    time, half = waves["time"], this.vdd / 2
    received = bitcheck.read_demux(time, [waves[f"v(q{index})"] for index in range(8)],
                                   waves["v(div4_a8)"], this.vdd)
    comparison = bitcheck.compare(sent, received)
    results = {"demux_bits": comparison.bits, "demux_errors": comparison.errors}

    # Divider edges against the strobe at the far slice
    clk_far = waveform.crossings(time, waves["v(clk_a8)"], half, +1)
    clkb_far = waveform.crossings(time, waves["v(clkb_a8)"], half, +1)
    div2_far = waveform.crossings(time, waves["v(div2_a8)"], half)
    div2b_far = waveform.crossings(time, waves["v(div2b_a8)"], half)
    div4_far = waveform.crossings(time, waves["v(div4_a8)"], half)
    div4_near = waveform.crossings(time, waves["v(div4)"], half, +1)
    clk_near = waveform.crossings(time, waves["v(clk)"], half, +1)
    if clk_far.size < cycles or div4_near.size == 0 or div2_far.size < cycles - 1:
        raise BenchError("the strobe or the dividers did not toggle through the burst")
    if not clk_near[0] < div4_near[0] < clk_near[0] + UI:
        raise BenchError(f"div4 first rises at {div4_near[0]:.4e} s, not at clk edge 0 ({clk_near[0]:.4e} s)")
    select = np.sort(np.concatenate([div2_far, div2b_far, div4_far]))
    after_clk = [first_after(select, edge, "a select") - edge for edge in clk_far[:cycles - 1]]
    before_clkb = [edge - select[select < edge][-1] for edge in clkb_far[:cycles - 1]]
    results["div4_delay_ps"] = (div4_near[0] - clk_near[0]) * 1e12
    results["div_after_clk_ps"] = min(after_clk) * 1e12
    results["div_before_clkb_ps"] = min(before_clkb) * 1e12

    # Sampler output against the capturing clkb edge of the rising demux
    qr_edges = waveform.crossings(time, waves["v(qr)"], half)
    settle = [edge - qr_edges[qr_edges < edge][-1] for edge in clkb_far[1:cycles - 1] if np.any(qr_edges < edge)]
    results["data_setup_ps"] = min(settle) * 1e12

    results["clkdiv_power_uw"] = -found["i_div"] * this.vdd * 1e6
    results["demux_power_uw"] = -found["i_dmx"] * this.vdd / 2 * 1e6
    results["sampler_power_uw"] = -found["i_smp"] * this.vdd / 2 * 1e6
    for pin in ("dmx_ck", "dmx_ckb", "dmx_div2", "dmx_div2b", "dmx_div4", "dmx_div4b"):
        results[f"{pin}_pin_ff"] = caps[pin] * 1e15
    return results


# =============================================================================
# Read gate: tap line, then a burst through a stand-in line and real dividers
# =============================================================================
GATE_LEAD     = 150e-12         # arm rises this far ahead of strobe edge 0
LINE_STAGES   = 16              # stand-in delay line, bench inverters
GARBAGE       = [130e-12, 60e-12, 170e-12, 90e-12, 45e-12, 140e-12]


def tap_sweep(folder, this, code):
    """Rise and fall of every tap and of arm for one gate_en pulse at one code."""
    lines = deck_start(folder, this, f"dqs_gate taps at code {code}", ["dqs_gate"])
    rise, fall = 200e-12, 5.2e-9
    stop = 10.2e-9
    lines += [driven("en", "gate_en", [(0.0, 0), (rise, 1), (fall, 0)]),
              "Vinp inp 0 0", "Vinn inn 0 {vdd}", "Vpd pd_n 0 {vdd}", "Vd4 div4 0 0"]
    lines += [f"Vgf{bit} gf{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(4)]
    lines += ["xg inp inn gate_en gf0 gf1 gf2 gf3 div4 pd_n out open rstn vdd 0 dqs_gate"]
    saved = ["v(gate_en)", "v(xg.arm)"] + [f"v(xg.tap{index})" for index in range(16)]
    _, waves = simulate(folder, f"taps{code}", lines, saved, stop)
    time, half = waves["time"], this.vdd / 2
    edges = {}
    for name in saved:
        up = waveform.crossings(time, waves[name], half, +1)
        down = waveform.crossings(time, waves[name], half, -1)
        if up.size != 1 or down.size != 1:
            raise BenchError(f"code {code}: {name} crossed {up.size} times up and {down.size} down, not once each")
        edges[name] = (up[0], down[0])
    return edges


def strobe_steps(first, cycles, pre, garbage_end, stop):
    """inp of a burst: garbage while the pads float, preamble, toggling, static low, garbage."""
    steps, level, when = [(0.0, 0)], 0, 300e-12
    index = 0
    while when + GARBAGE[index % len(GARBAGE)] < pre:
        level = 1 - level
        steps.append((when, level))
        when += GARBAGE[index % len(GARBAGE)]
        index += 1
    if level:
        steps.append((when, 0))
    for edge in range(cycles):
        steps += [(first + edge * PERIOD, 1), (first + edge * PERIOD + UI, 0)]
    when, level = garbage_end, 0
    while when < stop - 200e-12:
        level = 1 - level
        steps.append((when, level))
        when += GARBAGE[index % len(GARBAGE)]
        index += 1
    if level:
        steps.append((when, 0))
    return steps


def bench_gate(folder, this, caps):
    results = {}

    # Tap line at both ends of the code
    low, high = tap_sweep(folder, this, 0), tap_sweep(folder, this, 15)
    taps = np.array([high[f"v(xg.tap{index})"][0] for index in range(16)])
    steps = np.diff(taps)
    if np.any(steps <= 0):
        raise BenchError("the gate tap line is not monotonic")
    results["gate_tap_ps"] = steps.mean() * 1e12
    results["gate_tap_min_ps"] = steps.min() * 1e12
    results["gate_tap_max_ps"] = steps.max() * 1e12
    results["gate_span_ps"] = (high["v(xg.arm)"][0] - low["v(xg.arm)"][0]) * 1e12
    results["gate_span_fall_ps"] = (high["v(xg.arm)"][1] - low["v(xg.arm)"][1]) * 1e12
    delay = low["v(xg.arm)"][0] - low["v(gate_en)"][0]
    results["gate_arm_delay_ps"] = delay * 1e12

    # Burst at code 0 through a stand-in line, clkbuf and the real dividers
    cycles = BURST_BITS // 2 + POSTAMBLE
    pre = 1.2e-9
    first = pre + 4 * UI
    end = first + cycles * PERIOD
    stop = end + 1.2e-9
    arm_rise = first - GATE_LEAD
    en_rise = arm_rise - delay
    en_fall = en_rise + BURST_BITS // 2 * PERIOD
    lines = deck_start(folder, this, "dqs_gate burst", ["dqs_gate", "clkdiv"])
    strobe = strobe_steps(first, cycles, pre, end + 2 * UI, stop)
    lines += [driven("dqp", "inp", strobe, n=3, p=4),
              driven("dqn", "inn", [(0.0, 1)] + [(t, 1 - v) for t, v in strobe[1:]], n=3, p=4),
              driven("en", "gate_en", [(0.0, 0), (en_rise, 1), (en_fall, 0)]),
              driven("pd", "pd_n", [(0.0, 0), (400e-12, 1)])]
    lines += [f"Vgf{bit} gf{bit} 0 0" for bit in range(4)]
    lines += ["Vgate vdd_gate 0 {vdd}",
              "xg inp inn gate_en gf0 gf1 gf2 gf3 div4 pd_n out open rstn vdd_gate 0 dqs_gate",
              "Cline out 0 {1f*cscale}"]
    chain = ["out"] + [f"line{index}" for index in range(1, LINE_STAGES + 1)]
    lines += [f"Xline{index} {chain[index]} {chain[index + 1]} vdd 0 binv n=2 p=3" for index in range(LINE_STAGES)]
    lines += [f"Xck1 {chain[-1]} ck_a vdd 0 binv n=6 p=8", "Xck2 ck_a clk vdd 0 binv n=24 p=32",
              f"Xcb0 {chain[-1]} cb_a vdd 0 binv n=3 p=4", "Xcb1 cb_a cb_b vdd 0 binv n=6 p=8",
              "Xcb2 cb_b clkb vdd 0 binv n=24 p=32",
              f"Cclk clk 0 {{{2 * SLICES * 2e-15:.4e}*cscale*wirek+{2 * SLICES * (caps['smp_clk'] + caps['dmx_ck'] + caps['dmx_ckb']):.4e}}}",
              f"Cclkb clkb 0 {{{2 * SLICES * 2e-15:.4e}*cscale*wirek+{2 * SLICES * (caps['smp_clk'] + caps['dmx_ck'] + caps['dmx_ckb']):.4e}}}",
              "xdiv clk clkb rstn div2 div2b div4 div4b vdd 0 clkdiv"]
    for signal in ("div2", "div2b", "div4", "div4b"):
        pins = 4 * SLICES * caps[f"dmx_{signal}"]
        lines.append(f"C{signal} {signal} 0 {{{2 * SLICES * 2e-15:.4e}*cscale*wirek+{pins:.4e}}}")
    lines += [f".meas tran i_gate avg i(Vgate) from={first:.4e} to={end:.4e}"]
    saved = ["v(inp)", "v(out)", "v(open)", "v(rstn)", "v(clk)", "v(div4)", "v(xg.arm)"]
    log, waves = simulate(folder, "gate", lines, saved, stop)
    found = spice.measures(log)
    if "i_gate" not in found:
        raise BenchError("measure i_gate is missing")
    time, half = waves["time"], this.vdd / 2

    # Edges that passed, matched to the strobe edges of the burst
    strobe_up = first + np.arange(cycles) * PERIOD
    inp_up = waveform.crossings(time, waves["v(inp)"], half, +1)
    inp_down = waveform.crossings(time, waves["v(inp)"], half, -1)
    out_up = waveform.crossings(time, waves["v(out)"], half, +1)
    out_down = waveform.crossings(time, waves["v(out)"], half, -1)
    if out_up.size == 0 or out_up.size != out_down.size:
        raise BenchError(f"out rose {out_up.size} and fell {out_down.size} times")
    burst_up = np.array([inp_up[np.argmin(abs(inp_up - edge))] for edge in strobe_up])
    passed = len(out_up)
    if passed > cycles:
        raise BenchError(f"out rose {passed} times, more than the {cycles} strobe edges of the burst")
    lag = out_up - burst_up[:passed]
    if np.any(lag < 0) or np.any(lag > UI / 2):
        raise BenchError("an out edge does not follow its strobe edge: a garbage or runt edge passed")
    width = out_down - out_up
    results["gate_edges_passed"] = passed
    results["gate_last_edge"] = passed - 1
    results["gate_min_pulse_ps"] = width.min() * 1e12
    results["gate_delay_ps"] = lag.mean() * 1e12
    fall_lag = out_down - np.array([inp_down[inp_down > edge][0] for edge in out_up])
    results["gate_duty_error_ps"] = (fall_lag.mean() - lag.mean()) * 1e12

    # Opening in the preamble, reset released ahead of clk edge 0, dividers leave together
    open_up = waveform.crossings(time, waves["v(open)"], half, +1)
    rstn_up = waveform.crossings(time, waves["v(rstn)"], half, +1)
    clk_up = waveform.crossings(time, waves["v(clk)"], half, +1)
    div4_up = waveform.crossings(time, waves["v(div4)"], half, +1)
    if open_up.size != 1 or rstn_up.size != 1:
        raise BenchError(f"open rose {open_up.size} and rstn {rstn_up.size} times, not once")
    results["gate_open_lead_ps"] = (burst_up[0] - open_up[0]) * 1e12
    results["rstn_lead_ps"] = (clk_up[0] - rstn_up[0]) * 1e12
    if div4_up.size == 0 or not clk_up[0] < div4_up[0] < clk_up[0] + UI:
        raise BenchError("div4 does not rise at clk edge 0")
    open_down = waveform.crossings(time, waves["v(open)"], half, -1)
    if open_down.size != 1:
        raise BenchError(f"open fell {open_down.size} times, not once")
    results["gate_close_after_last_ps"] = (open_down[0] - out_down[-1]) * 1e12
    results["gate_power_uw"] = -found["i_gate"] * this.vdd * 1e6
    return results


# =============================================================================
# Entry
# =============================================================================
def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--work", default=str(ROOT / "build" / "work" / "clocking_tb"))
    parser.add_argument("benches", nargs="*", default=[])
    options = parser.parse_args(arguments)
    this = spice.corner(options.corner)
    folder = Path(options.work).resolve() / this.name
    folder.mkdir(parents=True, exist_ok=True)
    chosen = options.benches or ["sampler", "demux", "gate"]
    unknown = sorted(set(chosen) - {"sampler", "demux", "gate"})
    if unknown:
        raise BenchError(f"unknown bench {', '.join(unknown)}: choose sampler, demux or gate")

    results = {}
    caps = None
    if "sampler" in chosen:
        found, caps = bench_sampler(folder, this)
        results.update(found)
    if "demux" in chosen:
        caps = caps or pin_capacitance(folder, this)
        results.update(bench_demux(folder, this, caps))
    if "gate" in chosen:
        caps = caps or pin_capacitance(folder, this)
        results.update(bench_gate(folder, this, caps))
    print(f"corner = {this.name}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, spice.SimulationError, waveform.WaveformError, bitcheck.BitsError) as error:
        sys.exit(f"clocking_tb.py: {error}")
