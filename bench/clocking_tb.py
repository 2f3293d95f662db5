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
from jardq import clocking, prbs, spice, waveform  # noqa: E402
from jardq.clocking import (BURST_BITS, MIN_INPUT_MV, PERIOD, POSTAMBLE,  # noqa: E402
                            SLICES, UI, ClockingError, aperture, clock_to_q, deck_start, driven,
                            first_after, pin_capacitance, simulate)

BenchError = ClockingError


# =============================================================================
# Sampler: aperture, minimum input, clock pin
# =============================================================================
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
    time_to_q = clock_to_q(folder, this, amplitudes, "min_input", undecided=True)
    worst = [max(time_to_q[2 * index], time_to_q[2 * index + 1]) for index in range(len(MIN_INPUT_MV))]
    results["min_input_mv"] = clocking.minimum_input(worst, full=(results["clk_to_q_ps"] * 1e-12, this.vdd)) * 1e3

    caps = pin_capacitance(folder, this)
    results["clk_pin_ff"] = caps["smp_clk"] * 1e15
    return results, caps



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

    # Arm delay against the tap code
    delays, note = clocking.gate_tap(folder, this)
    width = clocking.gate_instance(0)[1]
    fine_bits = max(0, width - 4)
    coarse = delays[::1 << fine_bits]
    steps = np.diff(delays)
    if np.any(steps <= 0):
        raise BenchError("the gate delay does not rise with every code")
    print(f"note: gate taps {note}")
    results["gate_codes"] = delays.size
    results["gate_tap_ps"] = np.diff(coarse).mean() * 1e12
    results["gate_step_max_ps"] = steps.max() * 1e12
    results["gate_span_ps"] = (delays[-1] - delays[0]) * 1e12
    delay = delays[0]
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
    lines += ["Vgate vdd_gate 0 {vdd}", "Vclr gate_clr 0 0",
              clocking.gate_instance(0)[0].replace(" vdd 0 dqs_gate", " vdd_gate 0 dqs_gate"),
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
