#!/usr/bin/env python3
# =============================================================================
# dqs_gate_tb.py : read gate with the strobe receiver and dividers
# =============================================================================
"""Block runs of the read gate behind the strobe receiver at one corner.

Usage: dqs_gate_tb.py [--corner NAME] [--work DIR] [--netlist DIR] [part ...]

Parts: noise, receiver, tap, clear, idle. With no part named, all run.
Every figure is printed as name = value.
"""

import argparse
import concurrent.futures
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

from jardq import dram, spice, waveform  # noqa: E402
import lane                              # noqa: E402

# =============================================================================
# Settings
# =============================================================================
UI            = 100e-12
PERIOD        = 2 * UI
STEP          = 1e-12
EDGE          = 20e-12           # logic control edges
CELLS         = ["term", "bias", "rx_af", "d2c", "d2c_dqs", "dqs_gate", "dly_coarse", "dly_fine",
                 "clkbuf", "clkdiv", "sampler", "demux4"]
HIERARCHY     = ["spice/dqs_path.spice", "spice/clock_spine.spice", "bench/dram.spice",
                 "bench/channel/channel.spice"]
SLICES        = 8                # spine slices each way
DQS_CODE      = 64               # strobe line code, mid-range
GATE_CODE     = 32               # gate tap code of the burst runs
BURST_BITS    = 32               # a two-word training read
WORD          = 8 * UI           # one word-clock cycle
CLEAR_AFTER   = 2 * WORD         # gate_en low this long before gate_clr
CLEAR_WIDTH   = WORD
LATE_CYCLES   = 3                # the late gate opens this many strobe cycles into the data
ARM_LEAD      = 200e-12          # arm rises this far ahead of the first strobe edge at the pads
IDLE          = 20e-9            # idle pads with the gate open
REOPEN        = 5e-9             # then cleared and opened again on idle pads
NOISE_STEP    = 10e-12           # noise source points
BURST_STEP    = 2e-12
IDLE_STEP     = 5e-12
NOISE_SEED    = 20250
SHIFT         = 0.009            # threshold shift of one rx_af input device (V)
OFFSETS       = {"zero": 0.0, "plus": SHIFT, "minus": -SHIFT}
TAP_CODES     = sorted(set([0, 1, 2, 3, 4, 31] + list(range(8, 64, 4)) + [61, 62, 63]))
TAP_RISE      = 6e-9
TAP_FALL      = 11.5e-9
TAP_STOP      = 16e-9
T_PD_RISE     = 0.5e-9
T_WAKE        = 3.0e-9


class BenchError(Exception):
    pass


# =============================================================================
# Deck helpers
# =============================================================================
def cells_file(folder, netlist, shift=0.0):
    """Leaf netlists; with a shift, rx_af carries it on its inp device alone."""
    parts = []
    for cell in CELLS:
        path = Path(netlist) / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing: run make netlist")
        text = path.read_text()
        if cell == "rx_af" and shift:
            text, count = re.subn(r"(?m)^(Ninp\s.*)$", rf"\1 delvtrand={shift:.6g}", text)
            if count != 1:
                raise BenchError("rx_af has no single Ninp device to shift")
        parts.append(text)
    name = folder / (f"cells_{shift * 1e3:+.1f}mV.spice" if shift else "cells.spice")
    name.write_text("\n".join(parts))
    return name


def deck_start(folder, this, netlist, title, shift=0.0):
    header = folder / "header.spice"
    header.write_text(spice.header_text(this))
    cells = cells_file(folder, netlist, shift)
    lines = [f"* {title} at {this.name}", f'.include "{header}"', f'.include "{cells}"']
    lines += [f'.include "{ROOT / path}"' for path in HIERARCHY]
    return lines, cells


def control(name, node, changes):
    """A logic control through 200 ohm: (time, 0 or 1) steps with EDGE ramps."""
    changes = sorted(changes)
    level = changes[0][1] if changes and changes[0][0] <= 0 else 0
    points = [(0.0, level)]
    for when, new in changes:
        if when <= 0 or new == level:
            continue
        points += [(when - EDGE / 2, level), (when + EDGE / 2, new)]
        level = new
    text = " ".join(f"{when:.6e} {{{value}*vdd}}" for when, value in points)
    return f"V{name} {node}_src 0 pwl({text})\nR{name} {node}_src {node} 200"


def static(name, node, level):
    return f"V{name} {node}_src 0 {{{level}*vdd}}\nR{name} {node}_src {node} 200"


def code_sources(code, stem, width):
    return [static(f"{stem}{bit}", f"{stem}{bit}", (code >> bit) & 1) for bit in range(width)]


def simulate(folder, name, lines, saved, stop, step=STEP):
    """Run a deck from a zero start and return its waveforms and CPU seconds."""
    table = folder / f"{name}_wave.txt"
    lines = lines + [f".tran {step:g} {stop:.6e} 0 {step:g} uic", ".control", waveform.WRDATA_SETUP,
                     "save " + " ".join(saved), "run", f"wrdata {table} " + " ".join(saved),
                     ".endc", ".end", ""]
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join(lines))
    if table.exists():
        table.unlink()
    log, cpu = spice.run_timed(deck, folder)
    waves = waveform.read_wrdata(table, stop=stop)
    return waves, log, cpu


def edges(waves, name, level, direction, after=None, before=None):
    found = waveform.crossings(waves["time"], waves[name], level, direction)
    if after is not None:
        found = found[found > after]
    if before is not None:
        found = found[found < before]
    return found


def one(found, what):
    if found.size != 1:
        raise BenchError(f"{what}: {found.size} crossings, expected one")
    return float(found[0])


def strobe_loads(cells):
    """Spine branches with a replica of each bit's clock and divider pins, as in the lane."""
    lines = [lane.replica_text(cells)]
    for signal in ("clk", "clkb", "div2", "div2b", "div4", "div4b"):
        left = " ".join(f"{signal}_a{index}" for index in range(1, SLICES + 1))
        right = " ".join(f"{signal}_b{index}" for index in range(1, SLICES + 1))
        lines += [f"xspa_{signal} {signal} {left} 0 spine_branch", f"xspb_{signal} {signal} {right} 0 spine_branch"]
    for side in "ab":
        for index in range(1, SLICES + 1):
            taps = " ".join(f"{signal}_{side}{index}" for signal in ("clk", "clkb", "div2", "div2b", "div4", "div4b"))
            lines.append(f"xrep_{side}{index} {taps} vdd 0 replica_load")
    return lines


# =============================================================================
# Receiver noise at idle pads
# =============================================================================
def part_noise(folder, this, netlist):
    """Input-referred noise of bias, termination and rx_af with both pads at 0 V."""
    lines, _ = deck_start(folder, this, netlist, "strobe receiver noise at idle pads")
    lines += ["Vdd vdd 0 {vdd}", "Vpd pd_n 0 {vdd}", "xbias pd_n vbp vbn vdd 0 bias",
              "xterm_t pad_t 0 term", "xterm_c pad_c 0 term",
              "Vin pad_t rx_t dc 0 ac 1",
              "xrx rx_t pad_c rx_p rx_n vbp vbn pd_n vdd 0 rx_af",
              "xd2c rx_p rx_n cm_p cm_n vbp vbn pd_n vdd 0 d2c_dqs",
              ".control", "ac lin 1 1e8 1e8", "let gain = mag(v(rx_p) - v(rx_n))", "print gain",
              "noise v(rx_p, rx_n) Vin dec 20 1e6 1e11", "setplot noise2", "print onoise_total",
              ".endc", ".end", ""]
    deck = folder / "noise.cir"
    deck.write_text("\n".join(lines))
    log, cpu = spice.run_timed(deck, folder)
    found = dict(re.findall(r"(?im)^\s*(gain|onoise_total)\s*=\s*(\S+)", log))
    if set(found) != {"gain", "onoise_total"}:
        raise BenchError("the noise run printed no gain or total")
    gain, output = float(found["gain"]), float(found["onoise_total"])
    if not gain > 1:
        raise BenchError(f"rx_af gain of {gain:.3g} at 100 MHz is implausible")
    # Output noise over the low-frequency gain, because the input-referred density
    # grows without bound above the receiver bandwidth.
    return {"noise_gain": gain, "noise_output_uv": output * 1e6, "noise_input_uv": output / gain * 1e6}, cpu


# =============================================================================
# Receiver thresholds and the cost of the hysteresis
# =============================================================================
RECEIVERS = [("zero", 0.0, "d2c_dqs"), ("plus", SHIFT, "d2c_dqs"), ("minus", -SHIFT, "d2c_dqs"),
             ("plain", 0.0, "d2c")]
SWEEP_DRIVE   = 0.4               # DRAM control level at the top of a sweep (100 mV at the pad)
SWEEP_TIME    = 3e-9


def receiver_deck(folder, this, netlist):
    """Each receiver gets its own pads, channel and DRAM pins from the same controls.

    The pads sweep slowly to +100 mV and back, then to -100 mV and back, and a
    burst follows through the channel. Every d2c drives the pin load of the gate.
    """
    lines, _ = deck_start(folder, this, netlist, "strobe receivers: thresholds and burst")
    gate_text = (Path(netlist) / "dqs_gate.spice").read_text()
    lines.append(pin_load_text(gate_text))
    for tag, shift, _ in RECEIVERS:
        if shift:
            text = (Path(netlist) / "rx_af.spice").read_text()
            text = text.replace(".subckt rx_af ", f".subckt rx_af_{tag} ")
            text, count = re.subn(r"(?m)^(Ninp\s.*)$", rf"\1 delvtrand={shift:.6g}", text)
            if count != 1:
                raise BenchError("rx_af has no single Ninp device to shift")
            lines.append(text)
    # c first pulls every output low, whatever state it woke up in
    start = 3.0e-9
    up = [(0.0, 0.0), (start, 0.0), (start + SWEEP_TIME, SWEEP_DRIVE), (start + 2 * SWEEP_TIME, 0.0)]
    down_start = start + 2 * SWEEP_TIME + 1e-9
    down = [(0.0, 0.0), (1.5e-9, 0.0), (2.0e-9, SWEEP_DRIVE), (2.5e-9, 0.0), (down_start, 0.0),
            (down_start + SWEEP_TIME, SWEEP_DRIVE), (down_start + 2 * SWEEP_TIME, 0.0)]
    burst_start = down_start + 2 * SWEEP_TIME + 1e-9
    burst = dram.burst([1, 0] * 8, burst_start)
    stop = burst.end + 1e-9

    # sweeps, then the burst, on the same DRAM controls
    t_ctl = up + [point for point in burst.dqs_t if point[0] > burst.start]
    c_ctl = down + [(burst.start - 0.05e-9, 0.0), (burst.start, 1.0)] + \
        [point for point in burst.dqs_c if point[0] > burst.start]
    en_ctl = [(0.0, 1.0), (burst.end, 1.0), (burst.end + 0.05e-9, 0.0)]
    lines += ["Vdd vdd 0 {vdd}", "Vpd pd_n_src 0 pwl(0 0 0.3n 0 0.32n {vdd})", "Rpd pd_n_src pd_n 200",
              "xbias pd_n vbp vbn vdd 0 bias", f"Cbias_p vbp vdd {{{lane.BIAS_LOAD_P}*cscale}}",
              f"Cbias_n vbn 0 {{{lane.BIAS_LOAD_N}*cscale}}",
              dram.pwl_source("t_ctl", "t_ctl", t_ctl), dram.pwl_source("c_ctl", "c_ctl", c_ctl),
              dram.pwl_source("en_ctl", "en_ctl", en_ctl)]
    for tag, shift, limiter in RECEIVERS:
        rx = f"rx_af_{tag}" if shift else "rx_af"
        lines += [f"xdt_{tag} t_ctl en_ctl drv_t_{tag} 0 dram_pin", f"xdc_{tag} c_ctl en_ctl drv_c_{tag} 0 dram_pin",
                  f"xch_{tag} drv_t_{tag} drv_c_{tag} pt_{tag} pc_{tag} 0 channel_dqs",
                  f"xtt_{tag} pt_{tag} 0 term", f"xtc_{tag} pc_{tag} 0 term",
                  f"xrx_{tag} pt_{tag} pc_{tag} rp_{tag} rn_{tag} vbp vbn pd_n vdd 0 {rx}",
                  f"xlim_{tag} rp_{tag} rn_{tag} op_{tag} on_{tag} vbp vbn pd_n vdd 0 {limiter}",
                  f"xload_{tag} op_{tag} on_{tag} vdd 0 gate_pins"]
    saved = []
    for tag, _, _ in RECEIVERS:
        saved += [f"v(pt_{tag})", f"v(pc_{tag})", f"v(op_{tag})", f"v(on_{tag})"]
    return lines, saved, stop, (start, down_start, burst_start, burst)


def pin_load_text(gate_text):
    """The devices of dqs_gate whose gate is inp or inn, drain and source on their body rail."""
    fins = {}
    for line in gate_text.splitlines():
        words = line.split()
        if not words or words[0][:1] not in "Nn" or len(words) < 6 or words[2] not in ("inp", "inn"):
            continue
        size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        rail = "vdd" if words[4] == "vdd" else "vss"
        key = (words[2], words[5], rail)
        fins[key] = fins.get(key, 0) + int(size["nfin"])
    if not fins:
        raise BenchError("dqs_gate has no device on inp or inn")
    lines = [".subckt gate_pins inp inn vdd vss"]
    for index, ((pin, model, rail), count) in enumerate(sorted(fins.items())):
        lines.append(f"Npin{index} {rail} {pin} {rail} {rail} {model} l=20n nfin={count}")
    lines += ["Cwire_inp inp vss {0.15f*wirek}", "Cwire_inn inn vss {0.15f*wirek}", ".ends gate_pins"]
    return "\n".join(lines)


def part_receiver(folder, this, netlist):
    lines, saved, stop, (start, down_start, burst_start, burst) = receiver_deck(folder, this, netlist)
    waves, _, cpu = simulate(folder, "receiver", lines, saved, stop, step=2e-12)
    time, half = waves["time"], this.vdd / 2
    results = {"offset_shift_mv": SHIFT * 1e3}

    # thresholds from the slow sweeps: the pad difference where outp flips
    reference = {}
    for tag, shift, _ in RECEIVERS:
        difference = waves[f"v(pt_{tag})"] - waves[f"v(pc_{tag})"]
        rise = one(edges(waves, f"v(op_{tag})", half, +1, start, start + 2 * SWEEP_TIME), f"{tag} outp rising in the sweep")
        fall = edges(waves, f"v(op_{tag})", half, -1, rise, down_start + 2 * SWEEP_TIME)
        if fall.size != 1:
            raise BenchError(f"{tag}: outp fell {fall.size} times in the sweeps, not once")
        fall = fall[0]
        upper = np.interp(rise, time, difference)
        lower = np.interp(fall, time, difference)
        results[f"rx_{tag}_upper_mv"] = upper * 1e3
        results[f"rx_{tag}_lower_mv"] = lower * 1e3
        results[f"rx_{tag}_offset_mv"] = (upper + lower) / 2 * 1e3
        results[f"rx_{tag}_hysteresis_mv"] = (upper - lower) * 1e3

        # burst edges against the pad crossings
        window = (time > burst_start) & (time < burst.end)
        pad_up = waveform.crossings(time[window], difference[window], 0.0, +1)
        pad_down = waveform.crossings(time[window], difference[window], 0.0, -1)
        out_up = edges(waves, f"v(op_{tag})", half, +1, burst_start, burst.end)
        out_down = edges(waves, f"v(op_{tag})", half, -1, burst_start, burst.end)
        count = min(pad_up.size, out_up.size, pad_down.size, out_down.size)
        if count < 8 or out_up.size != pad_up.size:
            raise BenchError(f"{tag}: {out_up.size} output edges for {pad_up.size} strobe edges in the burst")
        reference[tag] = (np.mean(out_up[:count] - pad_up[:count]), np.mean(out_down[:count] - pad_down[:count]))
    for tag in ("zero", "plus", "minus"):
        rise, fall = reference[tag]
        results[f"rx_{tag}_rise_delay_ps"] = rise * 1e12
        results[f"rx_{tag}_fall_delay_ps"] = fall * 1e12
        results[f"rx_{tag}_duty_error_ps"] = (fall - rise) * 1e12
    plain_rise, plain_fall = reference["plain"]
    zero_rise, zero_fall = reference["zero"]
    results["hysteresis_rise_cost_ps"] = (zero_rise - plain_rise) * 1e12
    results["hysteresis_fall_cost_ps"] = (zero_fall - plain_fall) * 1e12
    results["hysteresis_duty_cost_ps"] = ((zero_fall - plain_fall) - (zero_rise - plain_rise)) * 1e12
    return results, cpu


# =============================================================================
# Gate tap
# =============================================================================
def tap_deck(folder, this, netlist, codes, name):
    lines, _ = deck_start(folder, this, netlist, f"dqs_gate tap, codes {codes[0]} to {codes[-1]}")
    lines += ["Vdd vdd 0 {vdd}", "Vinp inp 0 0", "Vinn inn 0 {vdd}", "Vd4 div4 0 0", "Vpd pd_n 0 {vdd}",
              "Vclr gate_clr 0 0", control("en", "gate_en", [(TAP_RISE, 1), (TAP_FALL, 0)])]
    saved = ["v(gate_en)"]
    for code in codes:
        bits = " ".join(f"gf{bit}_{code}" for bit in range(6))
        lines += [static(f"gf{bit}_{code}", f"gf{bit}_{code}", (code >> bit) & 1) for bit in range(6)]
        lines.append(f"xg{code} inp inn gate_en {bits} gate_clr div4 pd_n out{code} open{code} rstn{code} vdd 0 dqs_gate")
        saved.append(f"v(xg{code}.arm)")
    waves, _, cpu = simulate(folder, name, lines, saved, TAP_STOP, step=5e-12)
    half = this.vdd / 2
    start = one(edges(waves, "v(gate_en)", half, +1), "gate_en rising")
    end = one(edges(waves, "v(gate_en)", half, -1), "gate_en falling")
    found = {}
    for code in codes:
        rise = one(edges(waves, f"v(xg{code}.arm)", half, +1), f"arm rising at code {code}")
        fall = one(edges(waves, f"v(xg{code}.arm)", half, -1), f"arm falling at code {code}")
        found[code] = (rise - start, fall - end)
    return found, cpu


def part_tap(folder, this, netlist):
    halves = [TAP_CODES[0::2], TAP_CODES[1::2]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda pair: tap_deck(folder, this, netlist, pair[1], f"tap{pair[0]}"),
                             enumerate(halves)))
    delays = {}
    for found, _ in runs:
        delays.update(found)
    codes = sorted(delays)
    rise = np.array([delays[code][0] for code in codes])
    fall = np.array([delays[code][1] for code in codes])
    results = {}
    for code, up, down in zip(codes, rise, fall):
        results[f"tap_{code}_ps"] = up * 1e12
        results[f"tap_{code}_fall_ps"] = down * 1e12
    steps = np.diff(rise)
    if np.any(steps <= 0):
        raise BenchError("the gate tap is not monotonic over the codes swept")
    fine = [delays[code + 1][0] - delays[code][0] for code in codes if code + 1 in delays]
    coarse = [delays[code + 4][0] - delays[code][0] for code in range(0, 60, 4)]
    results["tap_fine_step_max_ps"] = max(fine) * 1e12
    results["tap_fine_step_min_ps"] = min(fine) * 1e12
    results["tap_coarse_mean_ps"] = float(np.mean(coarse)) * 1e12
    results["tap_coarse_min_ps"] = min(coarse) * 1e12
    results["tap_coarse_max_ps"] = max(coarse) * 1e12
    results["tap_span_ps"] = (delays[63][0] - delays[0][0]) * 1e12
    results["tap_fall_minus_rise_max_ps"] = float(np.max(np.abs(fall - rise))) * 1e12
    return results, sum(cpu for _, cpu in runs), delays


# =============================================================================
# Burst runs: clear, late gate, on-time burst, idle pads
# =============================================================================
def path_lines(cells):
    lines = ["Vdd vdd 0 {vdd}", "xbias pd_n vbp vbn vdd 0 bias",
             f"Cbias_p vbp vdd {{{lane.BIAS_LOAD_P}*cscale}}", f"Cbias_n vbn 0 {{{lane.BIAS_LOAD_N}*cscale}}"]
    lines += code_sources(GATE_CODE, "gf", 6) + code_sources(DQS_CODE, "code", 7)
    lines += ["xdqs pad_t pad_c gate_en gf0 gf1 gf2 gf3 gf4 gf5 gate_clr code0 code1 code2 code3 code4 code5",
              "+ code6 vbp vbn pd_n clk clkb div2 div2b div4 div4b gate_open vdd 0 dqs_path"]
    lines += strobe_loads(cells)
    return lines


PATH_SAVES = ["v(pad_t)", "v(pad_c)", "v(gate_en)", "v(gate_clr)", "v(gate_open)", "v(xdqs.rstn)", "v(xdqs.cm_p)",
              "v(xdqs.gated)", "v(xdqs.xgate.arm)", "v(clk)", "v(div2)", "v(div4)"]


def dram_lines(bursts, stop):
    """DQS pins of the DRAM for a list of bursts; the pins float between them."""
    t_points, c_points, en_points = [(0.0, 0.0)], [(0.0, 1.0)], [(0.0, 0.0)]
    for burst in bursts:
        t_points += [point for point in burst.dqs_t if point[0] > 0]
        c_points += [point for point in burst.dqs_c if point[0] > 0]
        en_points += [point for point in burst.en if point[0] > 0]
    return [dram.pwl_source("t_ctl", "t_ctl", t_points), dram.pwl_source("c_ctl", "c_ctl", c_points),
            dram.pwl_source("en_ctl", "en_ctl", en_points),
            "xdt t_ctl en_ctl pad_t 0 dram_pin", "xdc c_ctl en_ctl pad_c 0 dram_pin"]


def burst_edges(waves, this, burst, opened, name):
    """Rising edges of the gate input that belong to a burst, from the first after opening."""
    half = this.vdd / 2
    strobe = edges(waves, "v(xdqs.cm_p)", half, +1, burst.first_bit - UI, burst.end)
    if strobe.size != BURST_BITS // 2 + dram.POSTAMBLE_UI // 2:
        raise BenchError(f"{name}: the receiver gave {strobe.size} rising edges for the burst")
    return strobe


def part_clear(folder, this, netlist, tap_delay):
    """A latch forced open at power-up is cleared, a late gate hangs and is cleared, an on-time burst reads right."""
    lines, cells = deck_start(folder, this, netlist, "gate clear, late gate and on-time burst")
    bits = [1, 0] * (BURST_BITS // 2)
    t_clear_up = 2.0e-9
    late = dram.burst(bits, T_PD_RISE + T_WAKE + 1.0e-9)
    late_arm = late.first_bit + (LATE_CYCLES - 0.25) * PERIOD
    late_en = (late_arm - tap_delay, late_arm - tap_delay + BURST_BITS * UI)
    late_clear = late_en[1] + CLEAR_AFTER
    ontime = dram.burst(bits, late_clear + CLEAR_WIDTH + 3e-9)
    ontime_arm = ontime.first_bit - ARM_LEAD
    ontime_en = (ontime_arm - tap_delay, ontime_arm - tap_delay + BURST_BITS * UI)
    stop = ontime.end + 2e-9
    if late_en[0] < t_clear_up + CLEAR_WIDTH:
        raise BenchError("the late burst starts before the power-up clear ends")

    lines += dram_lines([late, ontime], stop)
    lines += [control("pd", "pd_n", [(0.0, 1)]),
              control("en", "gate_en", [(late_en[0], 1), (late_en[1], 0), (ontime_en[0], 1), (ontime_en[1], 0)]),
              control("clr", "gate_clr", [(t_clear_up, 1), (t_clear_up + CLEAR_WIDTH, 0),
                                          (late_clear, 1), (late_clear + CLEAR_WIDTH, 0)])]
    lines += path_lines(cells)
    # The latch and its counter start in the open state, as a part may power up.
    lines += [f".ic v(xdqs.xgate.gate)={this.vdd} v(xdqs.xgate.gateb)=0 v(xdqs.xgate.gate_l)=0"]
    waves, _, cpu = simulate(folder, "clear", lines, PATH_SAVES, stop, step=BURST_STEP)
    half, time = this.vdd / 2, waves["time"]
    results = {}

    def level(name, when):
        return float(np.interp(when, time, waves[name])) > half

    # (a) powered up open, cleared
    if not level("v(gate_open)", t_clear_up - 0.2e-9):
        raise BenchError("the gate did not start open: the forced state did not hold")
    cleared = one(edges(waves, "v(gate_open)", half, -1, 0, t_clear_up + CLEAR_WIDTH), "gate_open falling at the first clear")
    results["powerup_clear_ps"] = (cleared - t_clear_up) * 1e12
    results["powerup_open_after_clear"] = int(level("v(gate_open)", t_clear_up + CLEAR_WIDTH + 0.5e-9))
    results["powerup_rstn_after_clear"] = int(level("v(xdqs.rstn)", t_clear_up + CLEAR_WIDTH + 0.5e-9))

    # (b) the late gate: opens into the data, hangs open, is cleared
    late_edges = burst_edges(waves, this, late, None, "late burst")
    opened = edges(waves, "v(gate_open)", half, +1, t_clear_up + CLEAR_WIDTH, late_clear)
    results["late_opened"] = opened.size
    if opened.size != 1:
        raise BenchError(f"the late gate opened {opened.size} times")
    passed = edges(waves, "v(xdqs.gated)", half, +1, opened[0], late_clear)
    first = int(np.argmin(abs(late_edges - passed[0]))) if passed.size else -1
    results["late_first_edge"] = first
    results["late_edges_passed"] = passed.size
    results["late_open_at_clear"] = int(level("v(gate_open)", late_clear))
    closed = edges(waves, "v(gate_open)", half, -1, opened[0], ontime.start)
    results["late_closed"] = closed.size
    results["late_close_after_clear_ps"] = ((closed[0] - late_clear) * 1e12) if closed.size else float("nan")
    results["late_rstn_after_clear"] = int(level("v(xdqs.rstn)", late_clear + CLEAR_WIDTH + 0.5e-9))

    # (b) the on-time burst after the clear
    ontime_edges = burst_edges(waves, this, ontime, None, "on-time burst")
    opened = one(edges(waves, "v(gate_open)", half, +1, late_clear + CLEAR_WIDTH, stop), "gate_open rising for the on-time burst")
    results["ontime_open_lead_ps"] = (ontime_edges[0] - opened) * 1e12
    passed = edges(waves, "v(xdqs.gated)", half, +1, opened, stop)
    if passed.size == 0:
        raise BenchError("no strobe edge passed the gate in the on-time burst")
    lag = passed - ontime_edges[:passed.size]
    if np.any(lag < 0) or np.any(lag > UI):
        raise BenchError("an edge through the gate does not follow its strobe edge in the on-time burst")
    results["ontime_edges_passed"] = passed.size
    results["ontime_gate_delay_ps"] = float(np.mean(lag)) * 1e12
    clk_up = edges(waves, "v(clk)", half, +1, opened, stop)
    div4_up = edges(waves, "v(div4)", half, +1, opened, stop)
    div2_up = edges(waves, "v(div2)", half, +1, opened, stop)
    results["ontime_clk_edges"] = clk_up.size
    results["ontime_div2_edges"] = div2_up.size
    results["ontime_div4_edges"] = div4_up.size
    results["ontime_div4_latency_ps"] = (div4_up[0] - ontime_edges[0]) * 1e12
    results["ontime_div4_after_clk0_ps"] = (div4_up[0] - clk_up[0]) * 1e12
    results["ontime_first_edge"] = int(np.argmin(abs(ontime_edges - passed[0])))
    closed = edges(waves, "v(gate_open)", half, -1, opened, stop)
    results["ontime_closed"] = closed.size
    if closed.size:
        results["ontime_close_after_last_edge_ps"] = (closed[0] - passed[-1]) * 1e12
        results["ontime_div4_low_at_close"] = int(not level("v(div4)", closed[0]))
    return results, cpu


def noise_source(rms, start, stop, seed):
    """A seeded random current into DQS_t, so that its 40 ohm termination sees rms volts."""
    generator = np.random.default_rng(seed)
    times = np.arange(start, stop, NOISE_STEP)
    values = generator.normal(0.0, rms, times.size)
    pairs = ["0 0"] + [f"{time:.6e} {value / 40.0:.6e}" for time, value in zip(times, values)]
    lines = ["Inoise 0 pad_t pwl("]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + "  ".join(pairs[index:index + 6]))
    lines[-1] += ")"
    return "\n".join(lines), float(np.std(values))


def part_idle(folder, this, netlist, tap_delay, rms, tag):
    """A burst with gate_en held high into idle pads with noise, then a clear and an opening on idle pads."""
    shift = OFFSETS[tag]
    lines, cells = deck_start(folder, this, netlist, f"idle pads with the receiver shifted {shift * 1e3:+.1f} mV", shift)
    bits = [1, 0] * (BURST_BITS // 2)
    burst = dram.burst(bits, T_PD_RISE + T_WAKE)
    arm = burst.first_bit - ARM_LEAD
    idle_start = burst.end
    clear = idle_start + IDLE
    reopen = clear + CLEAR_WIDTH + 1e-9
    stop = reopen + tap_delay + REOPEN
    lines += dram_lines([burst], stop)
    source, used = noise_source(rms, burst.start, stop, NOISE_SEED + {"zero": 0, "plus": 1, "minus": 2}[tag])
    lines += [source]
    lines += [control("pd", "pd_n", [(0.0, 0), (T_PD_RISE, 1)]),
              control("en", "gate_en", [(arm - tap_delay, 1), (clear - 1e-9, 0), (reopen, 1)]),
              control("clr", "gate_clr", [(clear, 1), (clear + CLEAR_WIDTH, 0)])]
    lines += path_lines(cells)
    waves, _, cpu = simulate(folder, f"idle_{tag}", lines, PATH_SAVES, stop, step=IDLE_STEP)
    half = this.vdd / 2
    last = burst.first_bit + (BURST_BITS + dram.POSTAMBLE_UI) * UI
    settle = last + 1e-9
    results = {f"idle_{tag}_noise_uv": used * 1e6}
    results[f"idle_{tag}_burst_div2_edges"] = edges(waves, "v(div2)", half, +1, burst.start, settle).size
    results[f"idle_{tag}_open_in_idle"] = int(float(np.interp(clear - 1.1e-9, waves["time"], waves["v(gate_open)"])) > half)
    results[f"idle_{tag}_reopened"] = edges(waves, "v(gate_open)", half, +1, reopen, stop).size
    results[f"idle_{tag}_receiver_edges"] = edges(waves, "v(xdqs.cm_p)", half, +1, last, stop).size + \
        edges(waves, "v(xdqs.cm_p)", half, -1, last + UI, stop).size
    results[f"idle_{tag}_gate_edges"] = edges(waves, "v(xdqs.gated)", half, +1, last, stop).size
    results[f"idle_{tag}_clk_edges"] = edges(waves, "v(clk)", half, +1, settle, stop).size
    results[f"idle_{tag}_div2_edges_open"] = edges(waves, "v(div2)", half, +1, settle, clear).size + \
        edges(waves, "v(div2)", half, -1, settle, clear).size
    results[f"idle_{tag}_div2_edges_reopened"] = edges(waves, "v(div2)", half, +1, reopen, stop).size
    results[f"idle_{tag}_idle_ns"] = (stop - last) * 1e9
    return results, cpu


# =============================================================================
# Checks
# =============================================================================
NOISE_SIGMAS  = 7                # idle thresholds clear of zero by this many rms
FINE_STEP_MAX = 75.0             # ps
SPAN_MIN      = 1600.0           # ps


def judge(results):
    """Pass or fail of every check whose figures were measured."""
    def have(*names):
        return all(name in results for name in names)

    verdicts = {}
    if have("rx_minus_upper_mv", "rx_plus_lower_mv"):
        margin = min(results["rx_minus_upper_mv"], -results["rx_plus_lower_mv"])
        results["idle_threshold_margin_mv"] = margin
        floor = NOISE_SIGMAS * results["noise_input_uv"] * 1e-3 if "noise_input_uv" in results else 0.0
        verdicts["idle_thresholds"] = margin > floor
    if have("tap_fine_step_max_ps", "tap_span_ps"):
        verdicts["tap_fine_step"] = results["tap_fine_step_max_ps"] <= FINE_STEP_MAX
        verdicts["tap_span"] = results["tap_span_ps"] >= SPAN_MIN
    if have("powerup_open_after_clear"):
        verdicts["powerup_clear"] = results["powerup_open_after_clear"] == 0 and results["powerup_rstn_after_clear"] == 0
    if have("late_first_edge"):
        verdicts["late_hangs"] = results["late_first_edge"] == LATE_CYCLES and results["late_open_at_clear"] == 1
        verdicts["late_cleared"] = results["late_closed"] == 1 and results["late_rstn_after_clear"] == 0
    if have("ontime_first_edge"):
        passed = results["ontime_edges_passed"]
        verdicts["ontime_bit0"] = results["ontime_first_edge"] == 0 and results["ontime_open_lead_ps"] >= 100 and \
            0 < results["ontime_div4_after_clk0_ps"] < PERIOD * 1e12
        verdicts["ontime_count"] = BURST_BITS // 2 < passed <= BURST_BITS // 2 + dram.POSTAMBLE_UI // 2 and \
            results["ontime_clk_edges"] == passed and results["ontime_div2_edges"] == (passed + 1) // 2 and \
            results["ontime_div4_edges"] == (passed + 3) // 4
        verdicts["ontime_close"] = results["ontime_closed"] == 1 and results.get("ontime_div4_low_at_close") == 1
    for tag in OFFSETS:
        if have(f"idle_{tag}_clk_edges"):
            verdicts[f"idle_{tag}"] = results[f"idle_{tag}_clk_edges"] == 0 and \
                results[f"idle_{tag}_div2_edges_open"] == 0 and results[f"idle_{tag}_div2_edges_reopened"] == 0 and \
                results[f"idle_{tag}_gate_edges"] == 0 and results[f"idle_{tag}_open_in_idle"] == 1 and \
                results[f"idle_{tag}_reopened"] == 1 and results[f"idle_{tag}_burst_div2_edges"] > 0
    return verdicts


# =============================================================================
# Entry
# =============================================================================
PARTS = ["noise", "receiver", "tap", "clear", "idle"]


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--work", default=str(ROOT / "build" / "dqs_gate_tb"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist"))
    parser.add_argument("parts", nargs="*", default=[])
    options = parser.parse_args(arguments)
    chosen = options.parts or PARTS
    unknown = sorted(set(chosen) - set(PARTS))
    if unknown:
        raise BenchError(f"unknown part {', '.join(unknown)}: choose from {', '.join(PARTS)}")
    this = spice.corner(options.corner)
    folder = Path(options.work).resolve() / this.name
    folder.mkdir(parents=True, exist_ok=True)

    results, cpu = {}, {}
    rms = None
    tap_delay = None
    if "noise" in chosen or "idle" in chosen:
        found, cpu["noise"] = part_noise(folder, this, options.netlist)
        results.update(found)
        rms = found["noise_input_uv"] * 1e-6
    if "receiver" in chosen:
        found, cpu["receiver"] = part_receiver(folder, this, options.netlist)
        results.update(found)
    if "tap" in chosen:
        found, cpu["tap"], delays = part_tap(folder, this, options.netlist)
        results.update(found)
        tap_delay = delays[GATE_CODE][0]
    if tap_delay is None and ("clear" in chosen or "idle" in chosen):
        found, cpu["tap"] = tap_deck(folder, this, options.netlist, [GATE_CODE], "tap_used")
        tap_delay = found[GATE_CODE][0]
    if tap_delay is not None:
        results["tap_used_code"] = GATE_CODE
        results["tap_used_ps"] = tap_delay * 1e12

    jobs = []
    if "clear" in chosen:
        jobs.append(("clear", lambda: part_clear(folder, this, options.netlist, tap_delay)))
    if "idle" in chosen:
        for tag in OFFSETS:
            jobs.append((f"idle_{tag}", lambda tag=tag: part_idle(folder, this, options.netlist, tap_delay, rms, tag)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [(name, pool.submit(job)) for name, job in jobs]
        for name, future in futures:
            found, cpu[name] = future.result()
            results.update(found)

    verdicts = judge(results)
    print(f"corner = {this.name}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    for name, passed in verdicts.items():
        print(f"check_{name} = {'pass' if passed else 'fail'}")
    failed = [name for name, passed in verdicts.items() if not passed]
    print(f"checks_failed = {len(failed)}")
    if failed:
        sys.exit(f"dqs_gate_tb.py: failed {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, spice.SimulationError, waveform.WaveformError, dram.BurstError, lane.LaneError) as error:
        sys.exit(f"dqs_gate_tb.py: {error}")
