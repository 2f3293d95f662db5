#!/usr/bin/env python3
# =============================================================================
# dqs_gate_tb.py : read gate behind the strobe receiver
# =============================================================================
"""Usage: dqs_gate_tb.py [--corner NAME] [--work DIR] [--netlist DIR] [--gap WORDS] [part ...]

Parts are noise, receiver, tap, clear, close, idle and recovery; with none
named, all run.
"""

import argparse
import concurrent.futures
import re
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jardq import dram, lanedeck, spice, waveform  # noqa: E402

# =============================================================================
# Settings
# =============================================================================
UI            = 100e-12
PERIOD        = 2 * UI
WORD          = 16 * UI          # word clock, 625 MHz
EDGE          = 20e-12           # logic control edges
CELLS         = ["term", "bias", "rx_af", "d2c", "d2c_dqs", "dqs_gate", "dly_coarse", "dly_fine",
                 "clkbuf", "clkdiv", "sampler", "demux4"]
HIERARCHY     = ["spice/dqs_path.spice", "spice/clock_spine.spice", "bench/dram.spice",
                 "bench/channel/channel.spice"]
SLICES        = 8                # spine slices each way
GATE_CODE     = 8                # gate tap of the burst runs
BURST_BITS    = 32               # a two-word training read
PASSED        = BURST_BITS // 2 + 3
CLEAR_AFTER   = 2 * WORD         # gate_en low this long before gate_clr
CLEAR_WIDTH   = WORD
LATE_CYCLES   = 3                # the late gate opens this many strobe cycles into the data
ARM_LEAD      = 200e-12          # arm rises this far ahead of the first strobe edge at the pads
RESET_WAIT    = 1.2e-9           # run on after a close for the slow rstn fall
T_WAKE        = 3.0e-9           # bias settling before the first burst
IDLE          = 16e-9            # idle pads with the gate open
REOPEN        = 5e-9             # then cleared and opened again on idle pads
NOISE_STEP    = 20e-12           # noise source points
BURST_STEP    = 2.5e-12
IDLE_STEP     = 5e-12            # 10 ps fails to converge at ff
TAP_STEP      = 5e-12
NOISE_SEED    = 20250
SHIFT         = 0.009            # threshold shift of one rx_af input device (V)
OFFSETS       = {"zero": 0.0, "plus": SHIFT, "minus": -SHIFT}
TAP_CODES     = sorted({0, 1, 2, 3, 4, 63} | set(range(0, 64, 4)))
TAP_RISE      = 6e-9
TAP_FALL      = 11.5e-9
TAP_STOP      = 16e-9
DQS_CODES     = {"clear": 127, "close": 0, "idle": 64}


class BenchError(Exception):
    pass


FAULTS = (BenchError, spice.SimulationError, waveform.WaveformError, dram.BurstError, lanedeck.LaneError)
SLOTS = threading.Semaphore(2)   # ngspice runs at one time
WRITING = threading.Lock()


# =============================================================================
# Deck helpers
# =============================================================================
def cells_file(folder, netlist, shift=0.0):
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
    write_once(name, "\n".join(parts))
    return name


def write_once(path, text):
    """Write a shared include unless it already holds text, since a running deck may be reading it."""
    with WRITING:
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)


def deck_start(folder, this, netlist, title, shift=0.0):
    header = folder / "header.spice"
    write_once(header, spice.header_text(this))
    cells = cells_file(folder, netlist, shift)
    lines = [f"* {title} at {this.name}", f'.include "{header}"', f'.include "{cells}"']
    lines += [f'.include "{ROOT / path}"' for path in HIERARCHY]
    return lines, cells


def control(name, node, changes):
    """A logic control through 200 ohm, stepping at each (time, level)."""
    changes = sorted(changes)
    level = changes[0][1] if changes and changes[0][0] <= 0 else 0
    points = [(0.0, level)]
    for when, new in changes:
        if when <= 0 or new == level:
            continue
        if when - EDGE / 2 <= points[-1][0]:
            raise BenchError(f"control {name}: steps at {when:.4e} s are closer than one edge")
        points += [(when - EDGE / 2, level), (when + EDGE / 2, new)]
        level = new
    text = " ".join(f"{when:.6e} {{{value}*vdd}}" for when, value in points)
    return f"V{name} {node}_src 0 pwl({text})\nR{name} {node}_src {node} 200"


def static(name, node, level):
    return f"V{name} {node}_src 0 {{{level}*vdd}}\nR{name} {node}_src {node} 200"


def code_sources(code, stem, width):
    return [static(f"{stem}{bit}", f"{stem}{bit}", (code >> bit) & 1) for bit in range(width)]


def simulate(folder, name, lines, saved, stop, step):
    table = folder / f"{name}_wave.txt"
    # A 1 ps first step, because the supplies start at full value with uic.
    lines = lines + [f".tran 1p {stop:.6e} 0 {step:g} uic", ".control", waveform.WRDATA_SETUP,
                     "save " + " ".join(saved), "run", f"wrdata {table} " + " ".join(saved),
                     ".endc", ".end", ""]
    if table.exists():
        table.unlink()
    log, cpu = run_deck(folder, name, lines)
    return waveform.read_wrdata(table, stop=stop), log, cpu


def run_deck(folder, name, lines):
    # Each deck runs in a folder of its own, because every run rewrites the
    # .spiceinit of its folder and a run starting beside it can read it half written.
    place = folder / name
    place.mkdir(exist_ok=True)
    deck = place / f"{name}.cir"
    deck.write_text("\n".join(lines))
    with SLOTS:
        return spice.run_timed(deck, place)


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
    """Spine branches with a replica of one bit's clock and divider pins at every slice."""
    lines = [lanedeck.replica_text(cells)]
    for signal in lanedeck.SPINE_SIGNALS:
        left = " ".join(f"{signal}_a{index}" for index in range(1, SLICES + 1))
        right = " ".join(f"{signal}_b{index}" for index in range(1, SLICES + 1))
        lines += [f"xspa_{signal} {signal} {left} 0 spine_branch", f"xspb_{signal} {signal} {right} 0 spine_branch"]
    for side in "ab":
        for index in range(1, SLICES + 1):
            taps = " ".join(f"{signal}_{side}{index}" for signal in lanedeck.SPINE_SIGNALS)
            lines.append(f"xrep_{side}{index} {taps} vdd 0 replica_load")
    return lines


def bias_lines():
    return ["xbias pd_n vbp vbn vdd 0 bias",
            f"Cbias_p vbp vdd {{{lanedeck.BIAS_LOAD_P}*cscale}}", f"Cbias_n vbn 0 {{{lanedeck.BIAS_LOAD_N}*cscale}}"]


# =============================================================================
# Receiver noise at idle pads
# =============================================================================
def part_noise(folder, this, netlist):
    lines, _ = deck_start(folder, this, netlist, "strobe receiver noise at idle pads")
    lines += ["Vdd vdd 0 {vdd}", "Vpd pd_n 0 {vdd}", "xbias pd_n vbp vbn vdd 0 bias",
              "xterm_t pad_t 0 term", "xterm_c pad_c 0 term",
              "Vin pad_t rx_t dc 0 ac 1",
              "xrx rx_t pad_c rx_p rx_n vbp vbn pd_n vdd 0 rx_af",
              "xd2c rx_p rx_n cm_p cm_n vbp vbn pd_n vdd 0 d2c",
              ".control", "ac lin 1 1e8 1e8", "let gain = mag(v(rx_p) - v(rx_n))", "print gain",
              "noise v(rx_p, rx_n) Vin dec 20 1e6 1e11", "setplot noise2", "print onoise_total",
              ".endc", ".end", ""]
    log, cpu = run_deck(folder, "noise", lines)
    found = dict(re.findall(r"(?im)^\s*(gain|onoise_total)\s*=\s*(\S+)", log))
    if set(found) != {"gain", "onoise_total"}:
        raise BenchError("the noise run printed no gain or total")
    gain, output = float(found["gain"]), float(found["onoise_total"])
    if not gain > 1:
        raise BenchError(f"rx_af gain of {gain:.3g} at 100 MHz is implausible")
    # Refer the output total to the input at the low-frequency gain, because the
    # input-referred density grows without bound above the receiver bandwidth.
    # The load is the plain d2c, whose input pair is that of d2c_dqs, because the
    # hysteresis of d2c_dqs latches the operating point to one side.
    return {"noise_gain": gain, "noise_output_uv": output * 1e6, "noise_input_uv": output / gain * 1e6}, cpu


# =============================================================================
# Receiver thresholds and the cost of the hysteresis
# =============================================================================
RECEIVERS     = [("zero", 0.0, "d2c_dqs"), ("plus", SHIFT, "d2c_dqs"), ("minus", -SHIFT, "d2c_dqs"),
                 ("plain", 0.0, "d2c")]
SWEEP_DRIVE   = 0.4              # DRAM control level at the top of a sweep, 100 mV at the pad
SWEEP_TIME    = 3e-9
SWEEP_START   = 3.5e-9


def pin_load_text(gate_text):
    """The dqs_gate devices whose gate is inp or inn, merged by pin, type and rail."""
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


def receiver_deck(folder, this, netlist):
    lines, _ = deck_start(folder, this, netlist, "strobe receivers: thresholds and burst")
    lines.append(pin_load_text((Path(netlist) / "dqs_gate.spice").read_text()))
    for tag, shift, _ in RECEIVERS:
        if shift:
            text = (Path(netlist) / "rx_af.spice").read_text()
            text = text.replace(".subckt rx_af ", f".subckt rx_af_{tag} ")
            text, count = re.subn(r"(?m)^(Ninp\s.*)$", rf"\1 delvtrand={shift:.6g}", text)
            if count != 1:
                raise BenchError("rx_af has no single Ninp device to shift")
            lines.append(text)

    # one slow sweep from -100 mV to +100 mV and back to -100 mV, once the bias has settled
    hold = SWEEP_START - 1.0e-9
    up_start = SWEEP_START
    middle = up_start + 2 * SWEEP_TIME
    down_end = middle + 2 * SWEEP_TIME
    burst_start = down_end + 1.0e-9
    burst = dram.burst([1, 0] * 8, burst_start)
    stop = burst.end + 0.5e-9
    t_ctl = [(0.0, 0.0), (up_start + SWEEP_TIME, 0.0), (middle, SWEEP_DRIVE), (middle + SWEEP_TIME, 0.0)]
    c_ctl = [(0.0, 0.0), (hold, 0.0), (hold + 0.05e-9, SWEEP_DRIVE), (up_start, SWEEP_DRIVE),
             (up_start + SWEEP_TIME, 0.0), (middle + SWEEP_TIME, 0.0), (down_end, SWEEP_DRIVE),
             (down_end + 0.5e-9, 0.0)]

    # then a burst on the same DRAM controls
    t_ctl += [point for point in burst.dqs_t if point[0] > burst.start]
    c_ctl += [(burst.start - 0.05e-9, 0.0), (burst.start, 1.0)] + \
        [point for point in burst.dqs_c if point[0] > burst.start]
    en_ctl = [(0.0, 1.0), (burst.end, 1.0), (burst.end + 0.05e-9, 0.0)]
    lines += ["Vdd vdd 0 {vdd}", control("pd", "pd_n", [(0.3e-9, 1)])] + bias_lines()
    lines += [dram.pwl_source("t_ctl", "t_ctl", t_ctl), dram.pwl_source("c_ctl", "c_ctl", c_ctl),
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
        saved += [f"v(pt_{tag})", f"v(pc_{tag})", f"v(op_{tag})"]
    return lines, saved, stop, (up_start, middle, down_end, burst)


def part_receiver(folder, this, netlist):
    lines, saved, stop, (up_start, middle, down_end, burst) = receiver_deck(folder, this, netlist)
    waves, _, cpu = simulate(folder, "receiver", lines, saved, stop, 2e-12)
    time, half = waves["time"], this.vdd / 2
    results = {"offset_shift_mv": SHIFT * 1e3}

    # thresholds: the pad difference where outp flips in the slow sweeps
    reference = {}
    for tag, _, _ in RECEIVERS:
        difference = waves[f"v(pt_{tag})"] - waves[f"v(pc_{tag})"]
        if float(np.interp(up_start, time, waves[f"v(op_{tag})"])) > half:
            raise BenchError(f"{tag}: outp is high at -100 mV")
        rise = one(edges(waves, f"v(op_{tag})", half, +1, up_start, middle), f"{tag} outp rising in the sweep")
        fall = one(edges(waves, f"v(op_{tag})", half, -1, middle, down_end), f"{tag} outp falling in the sweep")
        upper = float(np.interp(rise, time, difference))
        lower = float(np.interp(fall, time, difference))
        results[f"rx_{tag}_upper_mv"] = upper * 1e3
        results[f"rx_{tag}_lower_mv"] = lower * 1e3
        results[f"rx_{tag}_hysteresis_mv"] = (upper - lower) * 1e3

        # burst edges against the pad crossings
        window = (time > burst.first_bit - UI) & (time < burst.end)
        pad_up = waveform.crossings(time[window], difference[window], 0.0, +1)
        pad_down = waveform.crossings(time[window], difference[window], 0.0, -1)
        out_up = edges(waves, f"v(op_{tag})", half, +1, burst.first_bit - UI, burst.end)
        out_down = edges(waves, f"v(op_{tag})", half, -1, burst.first_bit - UI, burst.end)
        if out_up.size != pad_up.size or out_down.size != pad_down.size or pad_up.size < 8:
            raise BenchError(f"{tag}: {out_up.size} output edges for {pad_up.size} strobe edges in the burst")
        reference[tag] = (float(np.mean(out_up - pad_up)), float(np.mean(out_down - pad_down)))
    for tag in ("zero", "plus", "minus"):
        rise, fall = reference[tag]
        results[f"rx_{tag}_rise_delay_ps"] = rise * 1e12
        results[f"rx_{tag}_fall_delay_ps"] = fall * 1e12
    plain_rise, plain_fall = reference["plain"]
    zero_rise, zero_fall = reference["zero"]
    results["hysteresis_rise_cost_ps"] = (zero_rise - plain_rise) * 1e12
    results["hysteresis_fall_cost_ps"] = (zero_fall - plain_fall) * 1e12
    results["hysteresis_duty_cost_ps"] = abs((zero_fall - plain_fall) - (zero_rise - plain_rise)) * 1e12
    return results, cpu


# =============================================================================
# Gate tap
# =============================================================================
def gate_line(instance, code, nets):
    ports = lanedeck.leaf_ports("dqs_gate")
    width = lanedeck.gate_code_width(ports)
    nets = dict(nets)
    nets.update({f"gf{bit}": f"gf{bit}_{code}" for bit in range(width)})
    lines = [static(f"gf{bit}_{code}", f"gf{bit}_{code}", (code >> bit) & 1) for bit in range(width)]
    return lines + [lanedeck.connect(instance, "dqs_gate", ports, nets)]


def tap_deck(folder, this, netlist, codes, name):
    lines, _ = deck_start(folder, this, netlist, f"dqs_gate tap, codes {codes[0]} to {codes[-1]}")
    lines += ["Vdd vdd 0 {vdd}", "Vinp inp 0 0", "Vinn inn 0 {vdd}", "Vpd pd_n 0 {vdd}",
              "Vclr gate_clr 0 0", control("en", "gate_en", [(TAP_RISE, 1), (TAP_FALL, 0)])]
    saved = ["v(gate_en)"]
    for code in codes:
        nets = {"inp": "inp", "inn": "inn", "gate_en": "gate_en", "gate_clr": "gate_clr", "pd_n": "pd_n",
                "out": f"out{code}", "open": f"open{code}", "rstn": f"rstn{code}", "vdd": "vdd", "vss": "0"}
        lines += gate_line(f"xg{code}", code, nets)
        saved.append(f"v(xg{code}.arm)")
    waves, _, cpu = simulate(folder, name, lines, saved, TAP_STOP, TAP_STEP)
    half = this.vdd / 2
    start = one(edges(waves, "v(gate_en)", half, +1), "gate_en rising")
    end = one(edges(waves, "v(gate_en)", half, -1), "gate_en falling")
    found = {}
    for code in codes:
        # arm makes a short pulse while the ramps wake, so only edges after gate_en count
        rise = one(edges(waves, f"v(xg{code}.arm)", half, +1, start, end), f"arm rising at code {code}")
        fall = one(edges(waves, f"v(xg{code}.arm)", half, -1, end), f"arm falling at code {code}")
        found[code] = (rise - start, fall - end)
    return found, cpu


def part_tap(folder, this, netlist):
    # One code a deck: each arm edge forces short steps on the whole deck, so
    # codes sharing a deck cost more than the same codes run apart.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda code: tap_deck(folder, this, netlist, [code], f"tap{code}"), TAP_CODES))
    delays = {}
    for found, _ in runs:
        delays.update(found)
    codes = sorted(delays)
    rise = np.array([delays[code][0] for code in codes])
    fall = np.array([delays[code][1] for code in codes])
    results = {f"tap_{code}_ps": delays[code][0] * 1e12 for code in codes}
    fine = [delays[code + 1][0] - delays[code][0] for code in range(4)]
    coarse = [delays[code + 4][0] - delays[code][0] for code in range(0, 60, 4)]
    results["tap_monotonic"] = int(bool(np.all(np.diff(rise) > 0)))
    results["tap_fine_step_max_ps"] = max(fine) * 1e12
    results["tap_fine_step_min_ps"] = min(fine) * 1e12
    results["tap_coarse_min_ps"] = min(coarse) * 1e12
    results["tap_coarse_max_ps"] = max(coarse) * 1e12
    results["tap_span_ps"] = (delays[63][0] - delays[0][0]) * 1e12
    results["tap_fall_minus_rise_max_ps"] = float(np.max(np.abs(fall - rise))) * 1e12
    return results, sum(cpu for _, cpu in runs)


# =============================================================================
# Burst runs
# =============================================================================
PATH_SAVES = ["v(pad_t)", "v(pad_c)", "v(gate_en)", "v(gate_open)", "v(xdqs.rstn)", "v(xdqs.cm_p)",
              "v(xdqs.gated)", "v(xdqs.xgate.gate)", "v(clk)", "v(div2)", "v(div4)"]


def path_lines(cells, dqs_code, gate_code=GATE_CODE):
    lines = ["Vdd vdd 0 {vdd}"] + bias_lines()
    lines += code_sources(gate_code, "gf", lanedeck.gate_code_width()) + code_sources(dqs_code, "code", 7)
    nets = lanedeck.path_nets(lanedeck.gate_code_width())
    nets.update({"vdd": "vdd"})
    ports = lanedeck.subckt_ports(ROOT / "spice" / "dqs_path.spice", "dqs_path")
    lines.append(lanedeck.connect("xdqs", "dqs_path", ports, nets))
    return lines + strobe_loads(cells)


def dram_lines(bursts):
    """DQS pins of the DRAM for a list of bursts; the pins float between them."""
    t_points, c_points, en_points = [(0.0, 0.0)], [(0.0, 1.0)], [(0.0, 0.0)]
    for burst in bursts:
        t_points += [point for point in burst.dqs_t if point[0] > 0]
        c_points += [point for point in burst.dqs_c if point[0] > 0]
        en_points += [point for point in burst.en if point[0] > 0]
    return [dram.pwl_source("t_ctl", "t_ctl", t_points), dram.pwl_source("c_ctl", "c_ctl", c_points),
            dram.pwl_source("en_ctl", "en_ctl", en_points),
            "xdt t_ctl en_ctl pad_t 0 dram_pin", "xdc c_ctl en_ctl pad_c 0 dram_pin"]


def strobe_at_gate(waves, this, burst, name):
    """Rising and falling gate input edges of one burst."""
    half = this.vdd / 2
    rising = edges(waves, "v(xdqs.cm_p)", half, +1, burst.first_bit - UI, burst.end + UI)
    falling = edges(waves, "v(xdqs.cm_p)", half, -1, burst.first_bit - UI, burst.end + UI)
    expected = len(burst.bits) // 2 + dram.POSTAMBLE_UI // 2
    if rising.size != expected or falling.size != expected:
        raise BenchError(f"{name}: the receiver gave {rising.size} rising and {falling.size} falling edges, "
                         f"expected {expected}")
    return rising, falling


def pulse_least(waves, name, level, after, before):
    """Narrowest high or low pulse of a divider output between two times."""
    found = np.sort(np.concatenate([edges(waves, name, level, +1, after, before),
                                    edges(waves, name, level, -1, after, before)]))
    return float(np.min(np.diff(found))) if found.size > 1 else float("nan")


def ontime_figures(waves, this, burst, after, stop, tag):
    """The gate opens before edge 0, passes edges 0 to 18 and closes in the low half after edge 18."""
    half, time = this.vdd / 2, waves["time"]
    rising, falling = strobe_at_gate(waves, this, burst, f"{tag} burst")
    results = {}
    opened = one(edges(waves, "v(xdqs.xgate.gate)", half, +1, after, stop), f"{tag}: the gate opening")
    results[f"{tag}_open_lead_ps"] = (rising[0] - opened) * 1e12
    passed = edges(waves, "v(xdqs.gated)", half, +1, opened, stop)
    if passed.size == 0:
        raise BenchError(f"{tag}: no strobe edge passed the gate")
    results[f"{tag}_first_edge"] = int(np.argmin(abs(rising - passed[0])))
    results[f"{tag}_edges_passed"] = passed.size

    closed = edges(waves, "v(xdqs.xgate.gate)", half, -1, opened, stop)
    results[f"{tag}_closed"] = closed.size
    if closed.size != 1:
        return results
    close = float(closed[0])
    last = int(np.argmin(abs(rising - passed[-1])))
    results[f"{tag}_close_after_fall_ps"] = (close - falling[last]) * 1e12
    following = rising[rising > close]
    results[f"{tag}_edges_after_close"] = following.size
    results[f"{tag}_close_to_next_edge_ps"] = (following[0] - close) * 1e12 if following.size else float("nan")

    clk_up = edges(waves, "v(clk)", half, +1, opened, stop)
    div2_up = edges(waves, "v(div2)", half, +1, opened, stop)
    div4_up = edges(waves, "v(div4)", half, +1, opened, stop)
    div4_down = edges(waves, "v(div4)", half, -1, opened, stop)
    results[f"{tag}_clk_edges"] = clk_up.size
    results[f"{tag}_div2_edges"] = div2_up.size
    results[f"{tag}_div4_edges"] = div4_up.size
    if clk_up.size == 0 or div4_up.size == 0 or div4_down.size == 0:
        raise BenchError(f"{tag}: the dividers did not run")
    results[f"{tag}_div4_latency_ps"] = (div4_up[0] - rising[0]) * 1e12
    results[f"{tag}_div4_after_clk0_ps"] = (div4_up[0] - clk_up[0]) * 1e12

    release = edges(waves, "v(xdqs.rstn)", half, +1, opened - UI, stop)
    results[f"{tag}_rstn_release_ps"] = (release[0] - opened) * 1e12 if release.size else float("nan")
    results[f"{tag}_rstn_before_clk0_ps"] = (clk_up[0] - release[0]) * 1e12 if release.size else float("nan")
    reset = edges(waves, "v(xdqs.rstn)", half, -1, close, stop)
    results[f"{tag}_rstn_falls"] = reset.size
    if reset.size == 1:
        results[f"{tag}_rstn_after_close_ps"] = (reset[0] - close) * 1e12
        results[f"{tag}_rstn_after_last_div4_ps"] = (reset[0] - div4_down[-1]) * 1e12
    results[f"{tag}_div2_least_pulse_ps"] = pulse_least(waves, "v(div2)", half, opened, stop) * 1e12
    results[f"{tag}_div4_least_pulse_ps"] = pulse_least(waves, "v(div4)", half, opened, stop) * 1e12
    results[f"{tag}_div2_low_at_end"] = int(float(np.interp(stop, time, waves["v(div2)"])) < half)
    results[f"{tag}_div4_low_at_end"] = int(float(np.interp(stop, time, waves["v(div4)"])) < half)
    return results


def part_clear(folder, this, netlist, tap_delay):
    """Forced open at power-up and cleared, a late gate that hangs and is cleared, then an on-time burst."""
    code = DQS_CODES["clear"]
    lines, cells = deck_start(folder, this, netlist, f"gate clear, late gate and on-time burst, strobe code {code}")
    bits = [1, 0] * (BURST_BITS // 2)
    t_clear = 1.0e-9
    late = dram.burst(bits, T_WAKE)
    late_arm = late.first_bit + (LATE_CYCLES - 0.25) * PERIOD
    late_en = (late_arm - tap_delay, late_arm - tap_delay + BURST_BITS * UI)
    late_clear = late_en[1] + CLEAR_AFTER
    ontime = dram.burst(bits, late_clear + CLEAR_WIDTH + RESET_WAIT)
    ontime_arm = ontime.first_bit - ARM_LEAD
    ontime_en = (ontime_arm - tap_delay, ontime_arm - tap_delay + BURST_BITS * UI)
    stop = ontime.end + RESET_WAIT
    if late_en[0] < t_clear + CLEAR_WIDTH:
        raise BenchError("the late burst starts before the power-up clear ends")

    lines += dram_lines([late, ontime])
    lines += [control("pd", "pd_n", [(0.0, 1)]),
              control("en", "gate_en", [(late_en[0], 1), (late_en[1], 0), (ontime_en[0], 1), (ontime_en[1], 0)]),
              control("clr", "gate_clr", [(t_clear, 1), (t_clear + CLEAR_WIDTH, 0),
                                          (late_clear, 1), (late_clear + CLEAR_WIDTH, 0)])]
    lines += path_lines(cells, code)
    # the latch starts open, as a part may power up
    lines += [f".ic v(xdqs.xgate.gate)={this.vdd} v(xdqs.xgate.gateb)=0 v(xdqs.xgate.gate_l)=0"]
    waves, _, cpu = simulate(folder, "clear", lines, PATH_SAVES + ["v(gate_clr)"], stop, BURST_STEP)
    half, time = this.vdd / 2, waves["time"]

    def level(name, when):
        return int(float(np.interp(when, time, waves[name])) > half)

    # powered up open, cleared
    results = {"clear_dqs_code": code, "powerup_open": level("v(gate_open)", t_clear - 0.1e-9)}
    cleared = edges(waves, "v(gate_open)", half, -1, 0, t_clear + CLEAR_WIDTH)
    results["powerup_clear_ps"] = (cleared[0] - t_clear) * 1e12 if cleared.size else float("nan")
    results["powerup_open_after_clear"] = level("v(gate_open)", t_clear + CLEAR_WIDTH)
    results["powerup_rstn_after_clear"] = level("v(xdqs.rstn)", t_clear + CLEAR_WIDTH)

    # the late gate opens into the data, hangs open and is cleared
    late_rising, _ = strobe_at_gate(waves, this, late, "late burst")
    opened = edges(waves, "v(gate_open)", half, +1, t_clear + CLEAR_WIDTH, late_clear)
    results["late_opened"] = opened.size
    if opened.size != 1:
        raise BenchError(f"the late gate opened {opened.size} times")
    passed = edges(waves, "v(xdqs.gated)", half, +1, opened[0], late_clear)
    results["late_first_edge"] = int(np.argmin(abs(late_rising - passed[0]))) if passed.size else -1
    results["late_edges_passed"] = passed.size
    results["late_open_at_clear"] = level("v(gate_open)", late_clear)
    closed = edges(waves, "v(gate_open)", half, -1, opened[0], ontime.start)
    results["late_closed"] = closed.size
    results["late_close_after_clear_ps"] = (closed[0] - late_clear) * 1e12 if closed.size else float("nan")
    results["late_rstn_after_clear"] = level("v(xdqs.rstn)", late_clear + CLEAR_WIDTH)
    results["late_div2_edges_after_data"] = edges(waves, "v(div2)", half, +1, late_rising[-1] + 1e-9,
                                                  ontime.start).size

    results.update(ontime_figures(waves, this, ontime, late_clear + CLEAR_WIDTH, stop, "ontime"))
    return results, cpu


def part_close(folder, this, netlist, tap_delay):
    """One on-time burst at the shortest strobe line."""
    code = DQS_CODES["close"]
    lines, cells = deck_start(folder, this, netlist, f"gate close, strobe code {code}")
    burst = dram.burst([1, 0] * (BURST_BITS // 2), T_WAKE)
    arm = burst.first_bit - ARM_LEAD
    stop = burst.end + RESET_WAIT
    lines += dram_lines([burst])
    lines += [control("pd", "pd_n", [(0.0, 1)]), control("clr", "gate_clr", [(0.0, 1), (1.0e-9, 0)]),
              control("en", "gate_en", [(arm - tap_delay, 1), (arm - tap_delay + BURST_BITS * UI, 0)])]
    lines += path_lines(cells, code)
    waves, _, cpu = simulate(folder, "close", lines, PATH_SAVES, stop, BURST_STEP)
    results = {"close_dqs_code": code}
    results.update(ontime_figures(waves, this, burst, 1.0e-9, stop, "short"))
    return results, cpu


# =============================================================================
# Recovery between reads
# =============================================================================
RECOVERY_CODES   = [0, 32, 63]
RECOVERY_BITS    = 16            # a one-word sweep read, gate_en high one word cycle
RECOVERY_GAP     = 4             # word cycles of low gate_en between sweep reads, the logic's least
RECOVERY_DQS     = 127
RECOVERY_EN      = 1.5e-9        # earliest gate_en rise, after the power-up clear
RECOVERY_TOL     = 5.0           # ps, second opening against the first
IDLE_NODES       = ["ramp_a", "pull_a", "edge_a", "armb"]


def idle_state(netlist, this):
    """An .ic line for the gate state that a long low gate_en leaves."""
    text = (Path(netlist) / "dqs_gate.spice").read_text()
    width = lanedeck.gate_code_width()
    nodes = IDLE_NODES + [f"ca{bit}" for bit in range(width)]
    missing = [node for node in nodes if not re.search(rf"\b{node}\b", text)]
    if missing:
        raise BenchError(f"dqs_gate has no node {', '.join(missing)} for its idle state")
    return ".ic " + " ".join(f"v(xdqs.xgate.{node})={this.vdd}" for node in nodes)


def recovery_deck(folder, this, netlist, code, tap_delay, gap):
    """Two one-word reads at one gate code, gate_en low for gap word cycles between them."""
    lines, cells = deck_start(folder, this, netlist, f"gate recovery at gate code {code}, {gap} words apart")
    bits = [1, 0] * (RECOVERY_BITS // 2)
    lead = dram.PREAMBLE_UI * UI
    first = dram.burst(bits, max(T_WAKE, RECOVERY_EN + tap_delay + ARM_LEAD - lead))
    spacing = (gap + 1) * WORD
    second = dram.burst(bits, first.start + spacing)
    rise = first.first_bit - ARM_LEAD - tap_delay
    stop = second.end + RESET_WAIT
    lines += dram_lines([first, second])
    lines += [control("pd", "pd_n", [(0.0, 1)]), control("clr", "gate_clr", [(0.0, 1), (1.0e-9, 0)]),
              control("en", "gate_en", [(rise, 1), (rise + WORD, 0), (rise + spacing, 1),
                                        (rise + spacing + WORD, 0)])]
    lines += path_lines(cells, RECOVERY_DQS, code)

    # The first read starts from the idle gate, so that it is the reference.
    lines.append(idle_state(netlist, this))
    saved = PATH_SAVES + ["v(xdqs.xgate.arm)"]
    return lines, saved, stop, (first, second, rise, spacing)


def recovery_run(folder, this, netlist, code, gap):
    found, tap_cpu = tap_deck(folder, this, netlist, [code], f"tap_recovery{code}")
    tap_delay = found[code][0]
    lines, saved, stop, (first, second, rise, spacing) = recovery_deck(folder, this, netlist, code, tap_delay, gap)
    waves, _, cpu = simulate(folder, f"recovery{code}", lines, saved, stop, BURST_STEP)
    half = this.vdd / 2
    tag = f"rec{code}"
    results = {f"{tag}_tap_ps": tap_delay * 1e12, f"{tag}_gap_words": gap,
               f"{tag}_gate_en_low_ns": (spacing - WORD) * 1e9}

    rises = edges(waves, "v(gate_en)", half, +1)
    if rises.size != 2:
        raise BenchError(f"code {code}: gate_en rose {rises.size} times, not twice")
    bounds = [(1.0e-9, rises[1]), (rises[1], stop)]
    opened = []
    for index, (burst, (after, before)) in enumerate(zip((first, second), bounds), 1):
        read = f"{tag}_read{index}"
        results.update(ontime_figures(waves, this, burst, after, before, read))
        armed = edges(waves, "v(xdqs.xgate.arm)", half, +1, rises[index - 1], before)
        gate = edges(waves, "v(xdqs.xgate.gate)", half, +1, after, before)
        if armed.size == 0 or gate.size == 0:
            raise BenchError(f"{read}: arm rose {armed.size} and the gate {gate.size} times")
        results[f"{read}_arm_ps"] = (armed[0] - rises[index - 1]) * 1e12
        results[f"{read}_open_ps"] = (gate[0] - rises[index - 1]) * 1e12
        opened.append(results[f"{read}_open_ps"])
    results[f"{tag}_arm_shift_ps"] = results[f"{tag}_read2_arm_ps"] - results[f"{tag}_read1_arm_ps"]
    results[f"{tag}_open_shift_ps"] = opened[1] - opened[0]
    return results, cpu + tap_cpu


def part_recovery(folder, this, netlist, gap):
    """The recovery decks one after the other, so that they hold one ngspice slot."""
    results, cpu = {"recovery_dqs_code": RECOVERY_DQS}, 0.0
    for code in RECOVERY_CODES:
        found, seconds = recovery_run(folder, this, netlist, code, gap)
        results.update(found)
        cpu += seconds
    return results, cpu


# =============================================================================
# Idle pads
# =============================================================================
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
    lines, cells = deck_start(folder, this, netlist, f"idle pads with the receiver shifted {shift * 1e3:+.1f} mV",
                              shift)
    burst = dram.burst([1, 0] * (BURST_BITS // 2), T_WAKE)
    arm = burst.first_bit - ARM_LEAD
    clear = burst.end + IDLE
    reopen = clear + CLEAR_WIDTH + 1e-9
    stop = reopen + tap_delay + REOPEN
    lines += dram_lines([burst])
    source, used = noise_source(rms, burst.start, stop, NOISE_SEED + list(OFFSETS).index(tag))
    lines += [source]
    lines += [control("pd", "pd_n", [(0.0, 1)]),
              control("clr", "gate_clr", [(0.0, 1), (1.0e-9, 0), (clear, 1), (clear + CLEAR_WIDTH, 0)]),
              control("en", "gate_en", [(arm - tap_delay, 1), (clear - 1e-9, 0), (reopen, 1)])]
    lines += path_lines(cells, DQS_CODES["idle"])
    waves, _, cpu = simulate(folder, f"idle_{tag}", lines, PATH_SAVES, stop, IDLE_STEP)
    half = this.vdd / 2
    last = burst.first_bit + (BURST_BITS + dram.POSTAMBLE_UI) * UI
    settle = last + 1e-9
    results = {f"idle_{tag}_noise_uv": used * 1e6,
               f"idle_{tag}_burst_div2_edges": edges(waves, "v(div2)", half, +1, burst.start, settle).size,
               f"idle_{tag}_open_in_idle": int(float(np.interp(clear - 1.1e-9, waves["time"], waves["v(gate_open)"]))
                                               > half),
               f"idle_{tag}_reopened": edges(waves, "v(gate_open)", half, +1, reopen, stop).size,
               f"idle_{tag}_receiver_edges": edges(waves, "v(xdqs.cm_p)", half, +1, last, stop).size
               + edges(waves, "v(xdqs.cm_p)", half, -1, last + UI, stop).size,
               f"idle_{tag}_gate_edges": edges(waves, "v(xdqs.gated)", half, +1, last, stop).size,
               f"idle_{tag}_clk_edges": edges(waves, "v(clk)", half, +1, settle, stop).size,
               f"idle_{tag}_div2_edges": edges(waves, "v(div2)", half, +1, settle, stop).size
               + edges(waves, "v(div2)", half, -1, settle, stop).size,
               f"idle_{tag}_idle_ns": (stop - last) * 1e9}
    return results, cpu


# =============================================================================
# Checks
# =============================================================================
NOISE_SIGMAS  = 7                # idle thresholds clear of zero by this many rms
FINE_STEP_MAX = 75.0             # ps, at ss_wire2x
SPAN_MIN      = 1600.0           # ps, at ff
DIV2_PULSE    = 150.0            # ps, three quarters of the shortest div2 pulse
DIV4_PULSE    = 300.0            # ps


def burst_verdicts(results, tag, passed=PASSED):
    if f"{tag}_edges_passed" not in results:
        return {}
    get = results.get
    verdicts = {f"{tag}_bit0": get(f"{tag}_first_edge") == 0 and get(f"{tag}_open_lead_ps", 0) >= 100
                and 0 < get(f"{tag}_div4_after_clk0_ps", -1) < PERIOD * 1e12
                and get(f"{tag}_rstn_before_clk0_ps", 0) > 0}
    verdicts[f"{tag}_count"] = get(f"{tag}_edges_passed") == passed and get(f"{tag}_clk_edges") == passed \
        and get(f"{tag}_div2_edges") == (passed + 1) // 2 and get(f"{tag}_div4_edges") == (passed + 3) // 4
    verdicts[f"{tag}_close"] = get(f"{tag}_closed") == 1 and get(f"{tag}_edges_after_close", 0) >= 1 \
        and 0 < get(f"{tag}_close_after_fall_ps", -1) < UI * 1e12
    verdicts[f"{tag}_reset"] = get(f"{tag}_rstn_falls") == 1 and get(f"{tag}_rstn_after_last_div4_ps", -1) > 0 \
        and get(f"{tag}_div2_least_pulse_ps", 0) >= DIV2_PULSE and get(f"{tag}_div4_least_pulse_ps", 0) >= DIV4_PULSE \
        and get(f"{tag}_div2_low_at_end") == 1 and get(f"{tag}_div4_low_at_end") == 1
    return verdicts


def judge(results):
    def have(*names):
        return all(name in results for name in names)

    verdicts = {}
    if have("rx_minus_upper_mv", "rx_plus_lower_mv"):
        margin = min(results["rx_minus_upper_mv"], -results["rx_plus_lower_mv"])
        results["idle_threshold_margin_mv"] = margin
        floor = NOISE_SIGMAS * results["noise_input_uv"] * 1e-3 if "noise_input_uv" in results else 0.0
        verdicts["idle_thresholds"] = margin > floor
    if have("tap_fine_step_max_ps", "tap_span_ps"):
        verdicts["tap_monotonic"] = results["tap_monotonic"] == 1
        verdicts["tap_fine_step"] = results["tap_fine_step_max_ps"] <= FINE_STEP_MAX
        verdicts["tap_span"] = results["tap_span_ps"] >= SPAN_MIN
    if have("powerup_open_after_clear"):
        verdicts["powerup_clear"] = results["powerup_open"] == 1 and results["powerup_open_after_clear"] == 0 \
            and results["powerup_rstn_after_clear"] == 0
    if have("late_first_edge"):
        verdicts["late_hangs"] = results["late_first_edge"] == LATE_CYCLES and results["late_open_at_clear"] == 1
        verdicts["late_cleared"] = results["late_closed"] == 1 and results["late_rstn_after_clear"] == 0 \
            and results["late_div2_edges_after_data"] == 0
    verdicts.update(burst_verdicts(results, "ontime"))
    verdicts.update(burst_verdicts(results, "short"))
    for code in RECOVERY_CODES:
        tag = f"rec{code}"
        if not have(f"{tag}_open_shift_ps"):
            continue
        for read in ("read1", "read2"):
            verdicts.update(burst_verdicts(results, f"{tag}_{read}", RECOVERY_BITS // 2 + 3))
        verdicts[f"{tag}_same_open"] = abs(results[f"{tag}_open_shift_ps"]) <= RECOVERY_TOL
    for tag in OFFSETS:
        if have(f"idle_{tag}_clk_edges"):
            verdicts[f"idle_{tag}"] = results[f"idle_{tag}_clk_edges"] == 0 and \
                results[f"idle_{tag}_div2_edges"] == 0 and results[f"idle_{tag}_gate_edges"] == 0 and \
                results[f"idle_{tag}_open_in_idle"] == 1 and results[f"idle_{tag}_reopened"] == 1 and \
                results[f"idle_{tag}_burst_div2_edges"] > 0
    return verdicts


# =============================================================================
# Worse of repeated figures
# =============================================================================
BURSTS = ("ontime", "short")      # strobe codes 127 and 0
READS  = [f"rec{code}_read{read}" for code in RECOVERY_CODES for read in (1, 2)]


def worse_figures(results):
    """The worse value of every figure that the runs measure more than once."""
    worse = {}

    def pick(name, keys, choose):
        if not all(key in results for key in keys):
            return
        values = [results[key] for key in keys]
        if any(isinstance(value, float) and np.isnan(value) for value in values):
            worse[name] = float("nan")
        else:
            worse[name] = choose(values)

    def farthest(target):
        return lambda values: max(values, key=lambda value: abs(value - target))

    pick("gate_clr_shut_worst_ps", ["powerup_clear_ps", "late_close_after_clear_ps"], max)
    pick("open_lead_worst_ps", [f"{tag}_open_lead_ps" for tag in BURSTS], min)
    pick("edges_passed_worst", [f"{tag}_edges_passed" for tag in BURSTS], farthest(PASSED))
    pick("close_to_next_edge_worst_ps", [f"{tag}_close_to_next_edge_ps" for tag in BURSTS], min)
    pick("rstn_after_close_worst_ps", [f"{tag}_rstn_after_close_ps" for tag in BURSTS], max)
    pick("div2_least_pulse_worst_ps", [f"{tag}_div2_least_pulse_ps" for tag in BURSTS], min)

    # The upper and lower thresholds form the one "±" figure, given by the nearer of the two
    pick("rx_zero_threshold_nearer_mv", ["rx_zero_upper_mv", "rx_zero_lower_mv"],
         lambda values: min(values[0], -values[1]))

    pick("rec_first_edge_worst", [f"{read}_first_edge" for read in READS], farthest(0))
    pick("rec_edges_passed_worst", [f"{read}_edges_passed" for read in READS], farthest(RECOVERY_BITS // 2 + 3))
    return worse


# =============================================================================
# Entry
# =============================================================================
PARTS = ["noise", "receiver", "tap", "clear", "close", "idle", "recovery"]


def main(arguments):
    parser = argparse.ArgumentParser(description="read gate block runs")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--work", default=str(ROOT / "build" / "dqs_gate_tb"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist"))
    parser.add_argument("--gap", type=int, default=RECOVERY_GAP,
                        help="word cycles of low gate_en between the recovery reads")
    parser.add_argument("parts", nargs="*", default=[])
    options = parser.parse_args(arguments)
    chosen = options.parts or PARTS
    unknown = sorted(set(chosen) - set(PARTS))
    if unknown:
        raise BenchError(f"unknown part {', '.join(unknown)}: choose from {', '.join(PARTS)}")
    if options.gap < 1:
        raise BenchError(f"--gap of {options.gap} word cycles leaves no low gate_en between reads")
    this = spice.corner(options.corner)
    folder = Path(options.work).resolve() / this.name
    folder.mkdir(parents=True, exist_ok=True)

    results, cpu, errors = {}, {}, {}

    def attempt(name, job):
        try:
            found, cpu[name] = job()
        except FAULTS as error:
            errors[name] = str(error)
            return None
        results.update(found)
        return found

    # the noise figure sizes the idle runs, and the gate tap places their gate_en
    rms, tap_delay = None, None
    if {"noise", "idle"} & set(chosen):
        found = attempt("noise", lambda: part_noise(folder, this, options.netlist))
        rms = found["noise_input_uv"] * 1e-6 if found else None
    if {"clear", "close", "idle"} & set(chosen):
        found = attempt("tap_used", lambda: tap_deck(folder, this, options.netlist, [GATE_CODE], "tap_used"))
        if found:
            tap_delay = found[GATE_CODE][0]
            results.update({"tap_used_code": GATE_CODE, "tap_used_ps": tap_delay * 1e12})

    jobs = []
    if "receiver" in chosen:
        jobs.append(("receiver", lambda: part_receiver(folder, this, options.netlist)))
    if "tap" in chosen:
        jobs.append(("tap", lambda: part_tap(folder, this, options.netlist)))
    if "clear" in chosen and tap_delay:
        jobs.append(("clear", lambda: part_clear(folder, this, options.netlist, tap_delay)))
    if "close" in chosen and tap_delay:
        jobs.append(("close", lambda: part_close(folder, this, options.netlist, tap_delay)))
    if "recovery" in chosen:
        jobs.append(("recovery", lambda: part_recovery(folder, this, options.netlist, options.gap)))
    if "idle" in chosen and tap_delay and rms:
        for tag in OFFSETS:
            jobs.append((f"idle_{tag}", lambda tag=tag: part_idle(folder, this, options.netlist, tap_delay, rms, tag)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        for future in [pool.submit(attempt, name, job) for name, job in jobs]:
            future.result()

    verdicts = judge(results)
    print(f"corner = {this.name}")
    for name, value in {**results, **worse_figures(results)}.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    for name, message in errors.items():
        print(f"error_{name} = {message}")
        verdicts[f"{name}_ran"] = False
    for name, passed in verdicts.items():
        print(f"check_{name} = {'pass' if passed else 'fail'}")
    failed = [name for name, passed in verdicts.items() if not passed]
    print(f"checks_failed = {len(failed)}")
    if failed:
        sys.exit(f"dqs_gate_tb.py: failed {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FAULTS as error:
        sys.exit(f"dqs_gate_tb.py: {error}")
