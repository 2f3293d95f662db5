#!/usr/bin/env python3
# =============================================================================
# lane.py : one DQ bit and the strobe path, PRBS7 after power-down
# =============================================================================
"""The lane bench: the whole transistor deck of one DQ bit at one corner.

Usage: lane.py [--corner NAME] [--bits N] [--plot PNG] [--work DIR]

Under signoff the corner, header and netlist come from the environment and the
run folder is $SIGNOFF_DIR. The strobe and deskew codes are chosen here from
two short probe runs of the same deck, because the training logic does not
exist yet; the output says so.
"""

import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

from jardq import bits as bitcheck          # noqa: E402
from jardq import eye, prbs, spice, waveform  # noqa: E402
import clocking_tb                          # noqa: E402
import dram                                 # noqa: E402

# =============================================================================
# Timing of the run
# =============================================================================
UI            = 100e-12
T_POWER       = 100e-12     # supply ramp at the start
T_PD_RISE     = 1.5e-9      # pd_n rises here
T_WAKE        = 3.0e-9      # pd_n to the DRAM's first preamble edge, from the wake bench at ss_wire2x
T_PROBE_PD    = 0.3e-9      # probes leave power-down early
T_PROBE_WAKE  = 2.2e-9      # and start their burst once the bias has settled
EDGE          = 20e-12      # bench control edges
STEP          = 1e-12       # largest transient step
TAIL          = 0.6e-9      # run on after the burst
PROBE_BITS    = 16
PROBE_CODES   = (16, 80)
GATE_LEAD     = 120e-12     # delayed gate_en rises this far before bit 0 at the DRAM
SLICES        = 8           # spine slices each way
BIAS_LOAD_P   = "105f"      # gates of the other 15 receivers on vbp
BIAS_LOAD_N   = "15f"       # and on vbn

HIERARCHY = ["spice/dq_bit.spice", "spice/dqs_path.spice", "spice/clock_spine.spice",
             "bench/channel/channel.spice", "bench/dram.spice"]
CLOCK_PINS = {"sampler": ["clk"], "demux4": ["ck", "ckb", "div2", "div2b", "div4", "div4b"]}


class LaneError(Exception):
    pass


# =============================================================================
# Deck
# =============================================================================
def leaf_bodies(cells):
    """{cell: (ports, device lines)} from a netlist file and the files it includes."""
    cells = Path(cells)
    if not cells.is_file():
        raise LaneError(f"{cells} is missing")
    text = cells.read_text()
    for included in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text):
        path = Path(included) if Path(included).is_absolute() else cells.parent / included
        if not path.is_file():
            raise LaneError(f"{path}, included by {cells}, is missing")
        text += "\n" + path.read_text()
    text = re.sub(r"\n\+", " ", text)
    bodies = {}
    for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\w+)\s+([^\n]*)\n(.*?)^\.ends", text):
        bodies[name.lower()] = (ports.split(), [line.split() for line in body.splitlines() if line[:1] in "Nn"])
    return bodies


def replica_text(cells):
    """A replica of one bit's clock and divider pin load.

    It holds the transistors of the bit's two samplers and two demuxes whose
    gate is a clock or divider pin, with drain and source on the rail of
    their body, and the pins' wire loads. Gates on one pin and of one type
    are merged into one device of their summed fins, because the fifteen
    replicas would otherwise cost more simulation time than the lane itself.
    """
    bodies = leaf_bodies(cells)
    uses = [("sampler", {"clk": "clk"}), ("sampler", {"clk": "clkb"}),
            ("demux4", {"ck": "clk", "ckb": "clkb", "div2": "div2", "div2b": "div2b", "div4": "div4", "div4b": "div4b"}),
            ("demux4", {"ck": "clkb", "ckb": "clk", "div2": "div2", "div2b": "div2b", "div4": "div4", "div4b": "div4b"})]
    fins, wires = {}, {}
    for cell, pins in uses:
        if cell not in bodies:
            raise LaneError(f"the netlist has no {cell}, so the replica load cannot be made")
        ports, devices = bodies[cell]
        for pin, net in pins.items():
            if pin not in ports:
                raise LaneError(f"{cell} has no pin {pin}")
            wires[net] = wires.get(net, 0) + 1
        for words in devices:
            gate, body = words[2], words[4]
            if gate not in pins:
                continue
            model = words[5]
            size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if size.get("l") != "20n" or "nfin" not in size:
                raise LaneError(f"{cell}: {words[0]} has no l=20n and nfin")
            count = int(size["nfin"]) * int(size.get("nf", "1"))
            key = (pins[gate], model, "vdd" if body == "vdd" else "vss")
            fins[key] = fins.get(key, 0) + count
    if not fins:
        raise LaneError("no clocked transistor was found for the replica load")
    lines = [".subckt replica_load clk clkb div2 div2b div4 div4b vdd vss"]
    for index, ((net, model, rail), count) in enumerate(sorted(fins.items())):
        lines.append(f"Nload{index} {rail} {net} {rail} {rail} {model} l=20n nfin={count}")
    for net, count in sorted(wires.items()):
        lines.append(f"Cwire_{net} {net} vss {{{0.15 * count:g}f*wirek}}")
    lines.append(".ends replica_load")
    return "\n".join(lines)


def code_bits(value, width):
    if not 0 <= value < (1 << width):
        raise LaneError(f"code {value} does not fit {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def static_source(name, node, level):
    return f"V{name} {node}_src 0 {{{level}*vdd}}\nR{name} {node}_src {node} 200"


def control_pwl(name, node, changes, stop):
    """A bench control through 200 ohm: (time, 0 or 1) steps with EDGE ramps."""
    points, level = [(0.0, changes[0][1] if changes and changes[0][0] <= 0 else 0)], None
    level = points[0][1]
    for when, new in changes:
        if when <= 0 or new == level:
            continue
        points += [(when - EDGE / 2, level), (when + EDGE / 2, new)]
        level = new
    text = " ".join(f"{when:.6e} {{{value}*vdd}}" for when, value in points)
    return f"V{name} {node}_src 0 pwl({text})\nR{name} {node}_src {node} 200"


def lane_deck(folder, header, cells, this, codes, sent, powered, start=None, extra_saves=(), quiet=False):
    """Text of the lane deck and the times the measurement needs."""
    if start is None:
        start = (T_PD_RISE + T_WAKE) if not powered else T_PROBE_PD + T_PROBE_WAKE
    victim = dram.burst(sent, start)
    aggressors = [dram.burst([0] * len(sent), start)] * 2 if quiet else dram.aggressor_bursts(len(sent), start)
    stop = victim.end + TAIL

    # gate_en is one strobe period long for every two bits, so the gate
    # closes in the toggling postamble whatever its tap delay
    gate_rise = victim.first_bit - GATE_LEAD - codes["gate_delay"]
    gate_fall = gate_rise + len(sent) * UI
    pd_changes = [(0.0, 0), (T_PROBE_PD if powered else T_PD_RISE, 1)]

    lines = [f"* jardq lane at {this.name}: one DQ bit, the strobe path and 15 replica loads",
             f'.include "{header}"', f'.include "{cells}"']
    lines += [f'.include "{ROOT / path}"' for path in HIERARCHY]
    lines.append(replica_text(cells))

    lines += ["", "* supplies: the bit, the strobe path with bias, the replicas",
              f"Vbit vdd_bit 0 pwl(0 0 {T_POWER:g} {{vdd}})", f"Vdqs vdd_dqs 0 pwl(0 0 {T_POWER:g} {{vdd}})",
              f"Vrep vdd_rep 0 pwl(0 0 {T_POWER:g} {{vdd}})",
              "Vref vref_src 0 0.125", "Rref vref_src vref 50", "Cref vref 0 {1p*cscale}"]

    lines += ["", "* DRAM drivers and the channel"]
    for name, burst in (("v", victim), ("a1", aggressors[0]), ("a2", aggressors[1])):
        lines += [dram.pwl_source(f"d_{name}", f"ctl_d_{name}", burst.dq), f"xdrv_{name} ctl_d_{name} ctl_en dram_{name} 0 dram_pin"]
    lines += [dram.pwl_source("en", "ctl_en", victim.en),
              dram.pwl_source("dqs_t", "ctl_dqs_t", victim.dqs_t), dram.pwl_source("dqs_c", "ctl_dqs_c", victim.dqs_c),
              "xdrv_t ctl_dqs_t ctl_en dram_t 0 dram_pin", "xdrv_c ctl_dqs_c ctl_en dram_c 0 dram_pin",
              "xch_dq dram_a1 dram_v dram_a2 pad_a1 pad_v pad_a2 0 channel_dq",
              "xch_dqs dram_t dram_c pad_t pad_c 0 channel_dqs",
              "xterm_a1 pad_a1 0 term", "xterm_a2 pad_a2 0 term"]

    lines += ["", "* controls from the logic"]
    lines.append(control_pwl("pd", "pd_n", pd_changes, stop))
    lines.append(control_pwl("gate", "gate_en", [(gate_rise, 1), (gate_fall, 0)], stop))
    for index, bit in enumerate(code_bits(codes["dqs"], 7)):
        lines.append(static_source(f"code{index}", f"code{index}", bit))
    for index, bit in enumerate(code_bits(codes["gf"], 4)):
        lines.append(static_source(f"gf{index}", f"gf{index}", bit))
    for index, bit in enumerate(code_bits(codes["dsk"], 4)):
        lines.append(static_source(f"dsk{index}", f"dsk{index}", bit))

    lines += ["", "* bias, strobe path and spine",
              "xbias pd_n vbp vbn vdd_dqs 0 bias",
              f"Cbias_p vbp vdd_dqs {{{BIAS_LOAD_P}*cscale}}", f"Cbias_n vbn 0 {{{BIAS_LOAD_N}*cscale}}",
              "xdqs pad_t pad_c gate_en gf0 gf1 gf2 gf3 code0 code1 code2 code3 code4 code5 code6",
              "+ vbp vbn pd_n clk clkb div2 div2b div4 div4b gate_open vdd_dqs 0 dqs_path"]
    for signal in ("clk", "clkb", "div2", "div2b", "div4", "div4b"):
        left = " ".join(f"{signal}_a{index}" for index in range(1, SLICES + 1))
        right = " ".join(f"{signal}_b{index}" for index in range(1, SLICES + 1))
        lines += [f"xspa_{signal} {signal} {left} 0 spine_branch", f"xspb_{signal} {signal} {right} 0 spine_branch"]

    lines += ["", "* the simulated bit at the far end of one branch, replicas elsewhere",
              "xbit pad_v vref clk_a8 clkb_a8 div2_a8 div2b_a8 div4_a8 div4b_a8 dsk0 dsk1 dsk2 dsk3",
              "+ vbp vbn pd_n q0 q1 q2 q3 q4 q5 q6 q7 vdd_bit 0 dq_bit"]
    for side, count in (("a", SLICES - 1), ("b", SLICES)):
        for index in range(1, count + 1):
            taps = " ".join(f"{signal}_{side}{index}" for signal in ("clk", "clkb", "div2", "div2b", "div4", "div4b"))
            lines.append(f"xrep_{side}{index} {taps} vdd_rep 0 replica_load")

    saved = ["v(pad_v)", "v(vref)", "v(pd_n)", "v(xbit.rx_p)", "v(xbit.rx_n)", "v(xbit.smp_p)", "v(xbit.smp_n)",
             "v(clk_a1)", "v(clk_a8)", "v(clkb_a8)", "v(div4_a8)", "v(gate_open)"] + [f"v(q{index})" for index in range(8)] + \
            ["i(vbit)", "i(vdqs)"] + list(extra_saves)
    table = folder / "lane_wave.txt"
    # The deck powers up from zero (uic), because the operating point of the
    # latches and the bias start-up does not converge in one step.
    lines += ["", f".tran {STEP:g} {stop:.6e} 0 {STEP:g} uic", ".control", waveform.WRDATA_SETUP,
              "save " + " ".join(saved), "run",
              f"wrdata {table} " + " ".join(saved), ".endc", ".end", ""]
    return "\n".join(lines), table, victim, stop


# =============================================================================
# Measurements
# =============================================================================
def strobe_edges(waves, this, victim, count):
    """Sampling edges of the bits: the clk and clkb rising edges after the gate opens.

    The first clk rising edge after the gate opens is strobe edge 0, which
    samples bit 0, so rising edge k samples bit 2k and falling edge k bit 2k + 1.
    """
    level, time = this.vdd / 2, waves["time"]
    opened = waveform.crossings(time, waves["v(gate_open)"], level, +1)
    opened = opened[(opened > victim.start) & (opened < victim.first_bit + 4 * UI)]
    if opened.size != 1:
        state = "open" if waves["v(gate_open)"][np.searchsorted(time, victim.start)] > level else "closed"
        raise LaneError(f"the gate opened {opened.size} times in the preamble (it was {state} when the burst began)")
    rising = waveform.crossings(time, waves["v(clk_a8)"], level, +1)
    falling = waveform.crossings(time, waves["v(clkb_a8)"], level, +1)
    rising = rising[rising > opened[0]]
    falling = falling[falling > opened[0]]
    pairs = count // 2
    if rising.size < pairs or falling.size < pairs:
        raise LaneError(f"the strobe at the samplers gave {rising.size} rising and {falling.size} falling edges "
                        f"after the gate opened, fewer than the {pairs} that the burst needs")
    if falling[0] < rising[0]:
        raise LaneError("clkb rose before clk after the gate opened")
    return rising[:pairs], falling[:pairs]


def measure(waves, this, victim, sent, aperture):
    time = waves["time"]
    vdd = this.vdd
    q = [waves[f"v(q{index})"] for index in range(8)]
    received = bitcheck.read_demux(time, q, waves["v(div4_a8)"], vdd)
    result = bitcheck.compare(sent, received)

    rising, falling = strobe_edges(waves, this, victim, len(sent))
    diff = waves["v(xbit.smp_p)"] - waves["v(xbit.smp_n)"]
    sampler_eye = eye.burst_eye(time, diff, rising, falling, UI, bits=sent, aperture_offset=aperture)

    # rx_af output eye, folded on the same edges moved back by the data path's delay
    rx_diff = waves["v(xbit.rx_p)"] - waves["v(xbit.rx_n)"]
    burst_window = (time > victim.first_bit) & (time < victim.first_bit + len(sent) * UI + 4 * UI)
    lag = path_lag(time[burst_window], rx_diff[burst_window], diff[burst_window])
    rx_eye = eye.eye_opening(time, rx_diff, np.ravel(np.column_stack((rising, falling))) - lag, UI, 0.0, sent)

    pd_time = waveform.crossings(time, waves["v(pd_n)"], vdd / 2, +1)
    if pd_time.size != 1:
        raise LaneError(f"pd_n crossed vdd/2 upwards {pd_time.size} times, not once")
    first_good = first_correct(sent, received)
    if first_good is None:
        pd_exit = float("nan")
    else:
        edges = np.ravel(np.column_stack((rising, falling)))
        pd_exit = edges[first_good] + aperture - pd_time[0]

    window = (time >= victim.start) & (time <= victim.end)
    if window.sum() < 10:
        raise LaneError("the burst window holds too few time points for the energy")
    p_bit = vdd * -np.trapezoid(waves["i(vbit)"][window], time[window]) / (time[window][-1] - time[window][0])
    p_dqs = vdd * -np.trapezoid(waves["i(vdqs)"][window], time[window]) / (time[window][-1] - time[window][0])
    energy = (p_bit + p_dqs / 16) / 10e9

    near = waveform.crossings(time, waves["v(clk_a1)"], vdd / 2, +1)
    skew = [edge - near[near < edge][-1] for edge in rising if (near < edge).any()]
    if not skew:
        raise LaneError("no clk edge at the first spine slice")

    return {"spine_skew": float(np.median(skew)), "bits": result.compared, "errors": result.errors, "shift": result.shift,
            "eye": sampler_eye, "rx_eye": rx_eye, "rx_lag": lag, "pd_exit": pd_exit, "pd_time": pd_time,
            "p_bit": p_bit, "p_dqs": p_dqs, "energy": energy, "received": received}


def path_lag(time, early, late, longest=4 * UI):
    """Delay from early to late: the shift that best matches their signs."""
    grid = np.arange(time[0], time[-1], 0.5e-12)
    first = np.interp(grid, time, early) > 0
    second = np.interp(grid, time, late) > 0
    shifts = np.arange(0, int(longest / 0.5e-12))
    if first.size <= shifts[-1] + 100:
        raise LaneError("the waveform is too short to find the data path's delay")
    agreement = [np.mean(first[:first.size - shift] == second[shift:]) for shift in shifts]
    best = int(np.argmax(agreement))
    if agreement[best] < 0.9:
        raise LaneError(f"the sampler input follows the rx_af output at no delay up to {longest * 1e12:.0f} ps")
    return float(shifts[best] * 0.5e-12)


def first_correct(sent, received):
    """Index of the first bit from which every bit read is right, or None."""
    if len(received) < len(sent):
        return None
    wrong = [index for index, (a, b) in enumerate(zip(sent, received)) if a != b]
    start = (wrong[-1] + 1) if wrong else 0
    return start if start < len(sent) else None


# =============================================================================
# Runs
# =============================================================================
def simulate(folder, header, cells, this, codes, sent, powered, name):
    """Write and run one lane deck in its own folder; return waves, burst and CPU seconds."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck_text, table, victim, stop = lane_deck(folder, header, cells, this, codes, sent, powered)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    _, cpu = spice.run_timed(deck, folder, timeout_minutes=120)
    waves = waveform.read_wrdata(table, stop=stop)
    return waves, victim, cpu


def sampling_offset(waves, this, victim, sent):
    """Eye centre relative to the strobe edges, for each sampler, in seconds."""
    rising, falling = strobe_edges(waves, this, victim, len(sent))
    diff = waves["v(xbit.smp_p)"] - waves["v(xbit.smp_n)"]
    found = eye.burst_eye(waves["time"], diff, rising, falling, UI, bits=sent)
    return (found.rising.centre + found.falling.centre) / 2, found


def choose_codes(folder, header, cells, this, aperture, gate_delay):
    """Strobe code from two probe runs: the line's slope and the eye centre."""
    sent = prbs.prbs7(PROBE_BITS)

    def probe(code):
        codes = {"dqs": code, "dsk": 0, "gf": 0, "gate_delay": gate_delay}
        waves, victim, cpu = simulate(folder, header, cells, this, codes, sent, True, f"probe_{code}")
        return sampling_offset(waves, this, victim, sent)[0], cpu

    with concurrent.futures.ThreadPoolExecutor(len(PROBE_CODES)) as pool:
        found = list(pool.map(probe, PROBE_CODES))
    offsets = [offset for offset, _ in found]
    for code, offset in zip(PROBE_CODES, offsets):
        print(f"probe_code_{code}_centre_ps = {offset * 1e12:.2f}")
    slope = (offsets[0] - offsets[1]) / (PROBE_CODES[1] - PROBE_CODES[0])
    if not slope > 0.2e-12:
        raise LaneError(f"the strobe delay moved the eye centre by {slope * 1e12:.3f} ps a code; the line does not work")
    # the centre offset is eye centre minus the edge, so the edge must move by it less the aperture
    code = int(round(PROBE_CODES[0] + (offsets[0] - aperture) / slope))
    if not 0 <= code <= 127:
        raise LaneError(f"the strobe code for the eye centre is {code}, outside 0 to 127")
    codes = {"dqs": code, "dsk": 0, "gf": 0, "gate_delay": gate_delay}
    return codes, slope, sum(cpu for _, cpu in found)


def gate_tap_delay(folder, header, cells, this, tap=0):
    """Delay from gate_en to the armed gate latch at one tap, from a block run of dqs_gate."""
    folder = Path(folder) / "gate_tap"
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "gate_wave.txt"
    codes = "\n".join(f"Vgf{index} gf{index} 0 {{{bit}*vdd}}" for index, bit in enumerate(code_bits(tap, 4)))
    deck = folder / "gate_tap.sp"
    deck.write_text("\n".join([
        f"* dqs_gate tap delay at {this.name}", f'.include "{header}"', f'.include "{cells}"',
        "Vdd vdd 0 {vdd}", "Vinp inp 0 0", "Vinn inn 0 {vdd}", "Vd4 div4 0 0", "Vpd pd_n 0 {vdd}",
        "Vge ge_src 0 pwl(0 0 0.5n 0 0.52n {vdd})", "Rge ge_src gate_en 200", codes,
        "xg inp inn gate_en gf0 gf1 gf2 gf3 div4 pd_n out open rstn vdd 0 dqs_gate",
        ".tran 1p 4n", ".control", waveform.WRDATA_SETUP, "save v(gate_en) v(xg.arm) v(open)", "run",
        f"wrdata {table} v(gate_en) v(xg.arm) v(open)", ".endc", ".end", ""]))
    spice.run(deck, folder)
    waves = waveform.read_wrdata(table, stop=4e-9)
    start = waveform.crossings(waves["time"], waves["v(gate_en)"], this.vdd / 2, +1)
    armed = waveform.crossings(waves["time"], waves["v(xg.arm)"], this.vdd / 2, +1)
    if start.size != 1 or armed.size != 1:
        raise LaneError("the dqs_gate block run gave no single gate_en and arm edge")
    return float(armed[0] - start[0])




def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner")
    parser.add_argument("--bits", type=int, default=128)
    parser.add_argument("--plot")
    parser.add_argument("--work")
    arguments = parser.parse_args(argv)
    if arguments.bits < 16 or arguments.bits % 8:
        raise LaneError("--bits must be a multiple of 8, at least 16")

    this = spice.corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.work or ROOT / "build" / "lane" / this.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = spice.prepare(folder, this)

    aperture_folder = folder / "aperture"
    aperture_folder.mkdir(exist_ok=True)
    rise, fall = clocking_tb.aperture(aperture_folder, this)
    aperture = 0.5 * (rise + fall)
    print(f"aperture_offset_ps = {aperture * 1e12:.2f}")
    print(f"note: codes are chosen by this script from its own probe runs at {this.name}, not by the training logic")
    gate_delay = gate_tap_delay(folder, header, cells, this)
    print(f"gate_tap0_ps = {gate_delay * 1e12:.1f}")
    codes, slope, probe_cpu = choose_codes(folder, header, cells, this, aperture, gate_delay)
    print(f"dqs_code = {codes['dqs']}")
    print(f"dsk_code = {codes['dsk']}")
    print(f"gate_tap = {codes['gf']}")
    print(f"strobe_step_ps = {slope * 1e12:.3f}")

    sent = prbs.burst_bits(arguments.bits)
    waves, victim, cpu = simulate(folder, header, cells, this, codes, sent, False, "lane")
    found = measure(waves, this, victim, sent, aperture)

    print(f"bits = {found['bits']}")
    print(f"errors = {found['errors']}")
    if found["shift"]:
        print(f"note: the read is misaligned by {found['shift']} bits")
    print(f"eye_height_mv = {found['eye'].every.height * 1e3:.2f}")
    print(f"eye_width_ui = {found['eye'].every.width_ui:.4f}")
    print(f"center_error_ui = {found['eye'].center_error_ui:.4f}")
    print(f"rx_af_eye_height_mv = {found['rx_eye'].height * 1e3:.2f}")
    print(f"rx_af_eye_width_ui = {found['rx_eye'].width_ui:.4f}")
    print(f"pd_exit_ns = {found['pd_exit'] * 1e9:.3f}")
    print(f"spine_skew_ps = {found['spine_skew'] * 1e12:.2f}")
    print(f"t_wake_ns = {T_WAKE * 1e9:.2f}")
    print(f"energy_pj_bit = {found['energy'] * 1e12:.4f}")
    print(f"bit_power_uw = {found['p_bit'] * 1e6:.1f}")
    print(f"strobe_power_uw = {found['p_dqs'] * 1e6:.1f}")
    print(f"bits_simulated = {len(sent)}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_bit = {cpu / len(sent):.2f}")
    print(f"probe_cpu_s = {probe_cpu:.1f}")
    plot_eye(waves, this, victim, sent, found, folder / "lane_eye.png")
    if arguments.plot:
        plot_eye(waves, this, victim, sent, found, arguments.plot)
    return 0


def plot_eye(waves, this, victim, sent, found, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rising, falling = strobe_edges(waves, this, victim, len(sent))
    edges = np.ravel(np.column_stack((rising, falling)))
    time = waves["time"]
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=90)
    for axis, key, scale, title in ((axes[0], "rx", 1e3, "rx_af output (mV)"), (axes[1], "smp", 1.0, "sampler input (V)")):
        diff = waves[f"v(xbit.{key}_p)"] - waves[f"v(xbit.{key}_n)"]
        shift = found["rx_lag"] if key == "rx" else 0.0
        for edge in edges:
            window = (time > edge - shift - UI) & (time < edge - shift + UI)
            axis.plot((time[window] - edge + shift) * 1e12, diff[window] * scale, color="tab:blue", alpha=0.15, lw=0.6)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from sampling edge (ps)", fontsize=8)
        axis.axvline(0, color="k", lw=0.5)
        axis.tick_params(labelsize=7)
    figure.suptitle(f"lane at {this.name}: {found['bits']} bits, {found['errors']} errors", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, spice.SimulationError, waveform.WaveformError, bitcheck.BitsError, eye.EyeError,
            dram.BurstError, clocking_tb.BenchError) as error:
        sys.exit(f"lane.py: {error}")
