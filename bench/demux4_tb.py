#!/usr/bin/env python3
# =============================================================================
# demux4_tb.py : demux4 timing margins, pin loads and power
# =============================================================================
"""demux4 at the far slice of a spine branch, between real samplers and clkdiv.

Usage: demux4_tb.py [--corner NAME] [--work DIR]
"""

import argparse
import os
import re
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
UI          = 100e-12
PERIOD      = 2 * UI
EDGE        = 15e-12          # 0 to 100 % ramp of the bench sources
STEP        = 0.5e-12
SLICES      = 8               # spine slices each way
BURST_BITS  = 128
POSTAMBLE   = 4               # toggling strobe cycles after the burst
INSERTION   = 25e-12          # strobe edge to the centre of the bit it samples
RELEASE     = 400e-12         # divider reset released
FIRST_EDGE  = RELEASE + 150e-12
SPINE       = ROOT / "spice" / "clock_spine.spice"
CELLS       = ["sampler", "demux4", "clkdiv"]
DEMUXES     = {"xdr": ("clk_a8", "qr"), "xdf": ("clkb_a8", "qf")}
SELECTS     = ["div2", "div2b", "div4", "div4b"]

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
def pwl(name, node, steps):
    """A source stepping between 0 and vdd at the given (time, level) pairs."""
    level = steps[0][1] if steps and steps[0][0] <= 0 else 0
    points = [(0.0, level)]
    for when, new in steps:
        if when <= 0 or new == level:
            continue
        if when - EDGE / 2 <= points[-1][0]:
            raise BenchError(f"source {name}: steps at {when:.4e} s are closer than one edge")
        points += [(when - EDGE / 2, level), (when + EDGE / 2, new)]
        level = new
    text = " ".join(f"{when:.6e} {{{value}*vdd}}" for when, value in points)
    return f"V{name} {node} 0 pwl({text})"


def driven(name, node, steps, n=2, p=3):
    """A CMOS signal: a source through two bench inverters."""
    return "\n".join([pwl(name, f"{node}_src", steps),
                      f"Xd1{name} {node}_src {node}_mid vdd 0 binv n={n} p={p}",
                      f"Xd2{name} {node}_mid {node} vdd 0 binv n={n} p={p}"])


def deck_start(header, cells, title):
    return [f"* {title}", f'.include "{header}"', f'.include "{cells}"', f'.include "{SPINE}"',
            BENCH_CELLS, "Vdd vdd 0 {vdd}"]


def simulate(folder, name, lines, saved, stop, from_zero=False):
    table = folder / f"{name}_wave.txt"
    start = " uic" if from_zero else ""
    lines = lines + [".control", waveform.WRDATA_SETUP, f"tran {STEP:g} {stop:.6e} 0 {STEP:g}{start}",
                     f"wrdata {table} " + " ".join(saved), ".endc", ".end", ""]
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join(lines))
    log = spice.run(deck, folder)
    waves = waveform.read_wrdata(table, stop=stop)
    if waves["time"][-1] < stop * 0.999:
        raise BenchError(f"{name}: the transient stopped at {waves['time'][-1]:.4e} s")
    return log, waves


def edges(time, values, level, name, direction=0):
    found = waveform.crossings(time, values, level, direction)
    if found.size == 0:
        raise BenchError(f"{name} never crosses half the supply")
    return found


def margins(events, instants, name):
    """Least time from an event to the next instant, and from an instant to the next event."""
    before, after = [], []
    for instant in instants:
        earlier = events[events < instant]
        later = events[events > instant]
        if earlier.size:
            before.append(instant - earlier[-1])
        if later.size:
            after.append(later[0] - instant)
    if not before or not after:
        raise BenchError(f"{name}: no event on one side of the instants")
    return min(before), min(after)


# =============================================================================
# Pin capacitance
# =============================================================================
def pin_capacitance(folder, header, cells, this):
    """Clock and divider pin loads, from the charge of one edge of each pin."""
    lines = deck_start(header, cells, "demux4 pin capacitance")
    rise, fall = 100e-12, 300e-12
    pins = {"ck": ("xc", 0), "ckb": ("xc", 1), "div2": ("xv", 0), "div2b": ("xv", 1),
            "div4": ("xv", 0), "div4b": ("xv", 1)}
    for pin, (_, polarity) in pins.items():
        steps = [(0.0, polarity), (rise, 1 - polarity), (fall, polarity)]
        lines += [driven(pin, f"{pin}_drv", steps, n=4, p=6), f"Vm_{pin} {pin}_drv {pin} 0"]

    # clocks toggle with the dividers still, and the dividers with ck held high
    lines += ["Vhi hi 0 {vdd}",
              "xc 0 ck ckb hi 0 hi 0 cq0 cq1 cq2 cq3 vdd 0 demux4",
              "xv 0 hi 0 div2 div2b div4 div4b vq0 vq1 vq2 vq3 vdd 0 demux4"]
    for pin in pins:
        lines += [f".meas tran q_{pin}_r integ i(Vm_{pin}) from={rise - 20e-12:.4e} to={rise + 80e-12:.4e}",
                  f".meas tran q_{pin}_f integ i(Vm_{pin}) from={fall - 20e-12:.4e} to={fall + 80e-12:.4e}"]
    log, _ = simulate(folder, "pins", lines, ["v(ck)"], 500e-12)
    found = spice.measures(log)
    caps = {}
    for pin in pins:
        charges = [abs(found.get(f"q_{pin}_{edge}", np.nan)) for edge in "rf"]
        if not all(np.isfinite(charges)):
            raise BenchError(f"the charge of pin {pin} was not measured")
        caps[pin] = max(charges) / this.vdd
    return caps


# =============================================================================
# Replica load of one bit slice
# =============================================================================
def leaf_devices(path, seen=None):
    """Transistor lines of every subcircuit in a netlist and the files it includes."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return {}
    seen.add(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    bodies = {}
    for include in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text):
        bodies.update(leaf_devices(path.parent / include, seen))
    for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\w+)\s+([^\n]*)\n(.*?)^\.ends", text):
        bodies[name.lower()] = (ports.split(), [line.split() for line in body.splitlines() if line[:1] in "Nn"])
    return bodies


def replica_text(cells):
    """Gates of the clocked transistors of two samplers and two demuxes, merged by pin and type."""
    bodies = leaf_devices(cells)
    uses = [("sampler", {"clk": "clk"}), ("sampler", {"clk": "clkb"}),
            ("demux4", {"ck": "clk", "ckb": "clkb", "div2": "div2", "div2b": "div2b", "div4": "div4", "div4b": "div4b"}),
            ("demux4", {"ck": "clkb", "ckb": "clk", "div2": "div2", "div2b": "div2b", "div4": "div4", "div4b": "div4b"})]
    fins, wires = {}, {}
    for cell, pins in uses:
        if cell not in bodies:
            raise BenchError(f"the netlist has no {cell}")
        ports, devices = bodies[cell]
        for pin, net in pins.items():
            if pin not in ports:
                raise BenchError(f"{cell} has no pin {pin}")
            wires[net] = wires.get(net, 0) + 1
        for words in devices:
            if words[2] not in pins:
                continue
            size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "nfin" not in size:
                raise BenchError(f"{cell}: {words[0]} has no nfin")
            rail = "vdd" if words[4] == "vdd" else "vss"
            key = (pins[words[2]], words[5], rail)
            fins[key] = fins.get(key, 0) + int(size["nfin"]) * int(size.get("nf", "1"))
    lines = [".subckt replica_load clk clkb div2 div2b div4 div4b vdd vss"]
    for index, ((net, model, rail), count) in enumerate(sorted(fins.items())):
        lines.append(f"Nrep{index} {rail} {net} {rail} {rail} {model} l=20n nfin={count}")
    for net, count in sorted(wires.items()):
        lines.append(f"Cwire_{net} {net} vss {{{0.15 * count:g}f*wirek}}")
    lines.append(".ends replica_load")
    return "\n".join(lines)


# =============================================================================
# Burst: one bit slice at the end of the spine
# =============================================================================
def burst(folder, header, cells, this, replica):
    lines = deck_start(header, cells, "demux4 behind two samplers at the far slice")
    sent = prbs.burst_bits(BURST_BITS)
    pattern = sent + prbs.prbs7(2 * POSTAMBLE, 0x15)
    cycles = BURST_BITS // 2 + POSTAMBLE
    stop = FIRST_EDGE + cycles * PERIOD + 300e-12

    # Strobe, from a clkbuf-like driver into the middle of the spine
    clock = [(0.0, 0)]
    for index in range(cycles):
        clock += [(FIRST_EDGE + index * PERIOD, 1), (FIRST_EDGE + index * PERIOD + UI, 0)]
    lines += [pwl("clk", "clk_src", clock),
              pwl("clkb", "clkb_src", [(0.0, 1)] + [(when, 1 - level) for when, level in clock[1:]]),
              "Xbc1 clk_src clk_mid vdd 0 binv n=6 p=8", "Xbc2 clk_mid clk vdd 0 binv n=24 p=32",
              "Xbb1 clkb_src clkb_mid vdd 0 binv n=6 p=8", "Xbb2 clkb_mid clkb vdd 0 binv n=24 p=32",
              driven("rst", "rstn", [(0.0, 0), (RELEASE, 1)])]

    # Dividers at the drive point; every other slice carries a replica of its clock load
    lines += ["Vdiv vdd_div 0 {vdd}", "xdiv clk clkb rstn div2 div2b div4 div4b vdd_div 0 clkdiv", replica]
    nets = ["clk", "clkb", "div2", "div2b", "div4", "div4b"]
    for signal in nets:
        left = " ".join(f"{signal}_a{index}" for index in range(1, SLICES + 1))
        right = " ".join(f"{signal}_b{index}" for index in range(1, SLICES + 1))
        lines += [f"xspa_{signal} {signal} {left} 0 spine_branch", f"xspb_{signal} {signal} {right} 0 spine_branch"]
    for side, count in (("a", SLICES - 1), ("b", SLICES)):
        for index in range(1, count + 1):
            pins = " ".join(f"{signal}_{side}{index}" for signal in nets)
            lines.append(f"xrep_{side}{index} {pins} vdd 0 replica_load")

    # Data at 10 Gb/s, each bit centred on the strobe edge that samples it
    centre = FIRST_EDGE + INSERTION
    data = [(0.0, 0)] + [(centre + index * UI - UI / 2, bit) for index, bit in enumerate(pattern)]
    lines += [driven("dp", "smp_p", data),
              driven("dn", "smp_n", [(0.0, 1)] + [(when, 1 - level) for when, level in data[1:]]),
              "Vsmp vdd_smp 0 {vdd}", "Vdmx vdd_dmx 0 {vdd}",
              "xsr clk_a8 smp_p smp_n qr qrb vdd_smp 0 sampler",
              "xsf clkb_a8 smp_p smp_n qf qfb vdd_smp 0 sampler",
              "xdr qr clk_a8 clkb_a8 div2_a8 div2b_a8 div4_a8 div4b_a8 q0 q1 q2 q3 vdd_dmx 0 demux4",
              "xdf qf clkb_a8 clk_a8 div2_a8 div2b_a8 div4_a8 div4b_a8 q4 q5 q6 q7 vdd_dmx 0 demux4"]
    lines += [f"Cout{index} q{index} 0 {{1f*cscale}}" for index in range(8)]
    window = f"from={FIRST_EDGE:.4e} to={FIRST_EDGE + BURST_BITS // 2 * PERIOD:.4e}"
    lines += [f".meas tran i_dmx avg i(Vdmx) {window}"]
    inner = [f"v({demux}.{node})" for demux in DEMUXES for node in ("pclk", "pclkb")]
    saved = ["v(clk)", "v(div4)", "v(clk_a8)", "v(clkb_a8)", "v(qr)", "v(qf)"] + \
            [f"v({signal}_a8)" for signal in SELECTS] + \
            [f"v(q{index})" for index in range(8)] + inner
    # A whole slice of latches has no operating point that converges, so the
    # run starts from zero and the first strobe edge comes 550 ps later.
    log, waves = simulate(folder, "burst", lines, saved, stop, from_zero=True)
    found = spice.measures(log)
    if "i_dmx" not in found:
        raise BenchError("measure i_dmx is missing")

    keep = waves["time"] > RELEASE - UI / 2
    waves = {name: values[keep] for name, values in waves.items()}
    return sent, cycles, waves, -found["i_dmx"] * this.vdd / 2


def figures(sent, cycles, waves, this):
    time, half = waves["time"], this.vdd / 2
    results = {}

    # Bits
    received = bitcheck.read_demux(time, [waves[f"v(q{index})"] for index in range(8)], waves["v(div4_a8)"], this.vdd)
    comparison = bitcheck.compare(sent, received)
    results["demux_bits"] = comparison.bits
    results["demux_errors"] = comparison.errors

    # Sampler output against the master latch closing on the falling edge of ck
    for demux, (clock, data) in DEMUXES.items():
        closing = edges(time, waves[f"v({clock})"], half, clock, -1)[:cycles - 1]
        setup, hold = margins(edges(time, waves[f"v({data})"], half, data), closing, data)
        results[f"{demux}_d_setup_ps"] = setup * 1e12
        results[f"{demux}_d_hold_ps"] = hold * 1e12

    # Divider pins against the phase register, which starts to close as pclkb
    # falls and is shut once pclk has risen
    select = np.sort(np.concatenate([edges(time, waves[f"v({signal}_a8)"], half, signal) for signal in SELECTS]))
    for demux in DEMUXES:
        closing = edges(time, waves[f"v({demux}.pclkb)"], half, "pclkb", -1)[:cycles - 1]
        shut = edges(time, waves[f"v({demux}.pclk)"], half, "pclk", +1)[:cycles - 1]
        setup, _ = margins(select, closing, "divider")
        _, hold = margins(select, shut, "divider")
        results[f"{demux}_div_setup_ps"] = setup * 1e12
        results[f"{demux}_div_hold_ps"] = hold * 1e12

    # q against the falling edge of clk_div4, where the logic captures it
    rising = edges(time, waves["v(div4)"], half, "div4", +1)
    falling = edges(time, waves["v(div4)"], half, "div4", -1)
    reads = [edge for edge in falling if rising[0] < edge < rising[-1]][1:]
    if len(reads) < 4:
        raise BenchError(f"only {len(reads)} div4 falling edges with a group to read")
    q_setup, q_hold = [], []
    for index in range(8):
        changes = waveform.crossings(time, waves[f"v(q{index})"], half)
        for read in reads:
            earlier, later = changes[changes < read], changes[changes > read]
            if earlier.size:
                q_setup.append(read - earlier[-1])
            q_hold.append(later[0] - read if later.size else np.inf)
    if not q_setup:
        raise BenchError("no q changed before a div4 falling edge")
    results["q_setup_ps"] = min(q_setup) * 1e12
    results["q_hold_ps"] = min(q_hold) * 1e12
    return results


# =============================================================================
# Entry
# =============================================================================
def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or "tt")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR or build/demux4_tb/CORNER)")
    options = parser.parse_args(arguments)

    this = spice.corner(options.corner)
    folder = Path(options.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "demux4_tb" / this.name).resolve()
    header, cells = spice.prepare(folder, this, cells=CELLS)

    caps = pin_capacitance(folder, header, cells, this)
    sent, cycles, waves, power = burst(folder, header, cells, this, replica_text(cells))
    results = figures(sent, cycles, waves, this)
    results["demux_power_uw"] = power * 1e6
    for pin, value in caps.items():
        results[f"{pin}_pin_ff"] = value * 1e15

    print(f"corner = {this.name}")
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, spice.SimulationError, waveform.WaveformError, bitcheck.BitsError) as error:
        sys.exit(f"demux4_tb.py: {error}")
