#!/usr/bin/env python3
# =============================================================================
# d2c_duty.py : d2c duty, delay and supply current on a 5 GHz clock
# =============================================================================
"""Duty error, delay and supply current of d2c at one corner.

Usage: d2c_duty.py [--corner NAME] [--work DIR]

A differential 5 GHz clock reaches the pads of one receiver through 40 ohm,
so the rx_af output has no duty error of its own, and d2c drives the input
of deskew, its load in every DQ bit.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from jardq import spice, waveform  # noqa: E402

# =============================================================================
# Bench settings
# =============================================================================
PERIOD      = 200e-12
EDGE        = 25e-12      # pad source edges, 0 to 100 %
PAD_OHMS    = 40
PAD_SWING   = 0.46        # open circuit, 230 mV into the termination
POWER_RAMP  = 100e-12
PD_RISE     = 0.3e-9
IDLE        = 2.0e-9      # bias settles with both pads low
CYCLES      = 8
TIMED       = 4
BIAS_LOAD_P = "105f"      # gates of the other receivers on vbp
BIAS_LOAD_N = "15f"
STEP        = 0.5e-12
CELLS       = ["term", "bias", "rx_af", "d2c", "deskew"]


class D2cError(Exception):
    pass


# =============================================================================
# Deck
# =============================================================================
def pad_points(start, true_side):
    high = f"{PAD_SWING}"
    level = 0 if true_side else 1
    points = [(0, 0), (IDLE, 0), (IDLE + EDGE, level)]
    time = start
    for _ in range(2 * CYCLES):
        points += [(time, level), (time + EDGE, 1 - level)]
        level = 1 - level
        time += PERIOD / 2
    return " ".join(f"{t:.4g} {high if v else 0}" for t, v in points)


def deck_text(header, netlist, start, stop):
    lines = ["* d2c_duty: d2c behind rx_af on a 5 GHz clock",
             f'.include "{header}"', f'.include "{netlist}"',
             "",
             "* supplies, d2c on its own source",
             f"Vdd vdd 0 pwl(0 0 {POWER_RAMP:g} {{vdd}})",
             f"Vd2c vdd_d2c 0 pwl(0 0 {POWER_RAMP:g} {{vdd}})",
             f"Vpd pd_n 0 pwl(0 0 {PD_RISE:g} 0 {PD_RISE + 20e-12:g} {{vdd}})",
             "",
             "* pads through the driver impedance",
             f"Vt src_t 0 pwl({pad_points(start, True)})",
             f"Vc src_c 0 pwl({pad_points(start, False)})",
             f"Rt src_t pad_t {{{PAD_OHMS}*rscale}}",
             f"Rc src_c pad_c {{{PAD_OHMS}*rscale}}",
             "xterm_t pad_t 0 term",
             "xterm_c pad_c 0 term",
             "",
             "* bias, receiver, d2c and its deskew load",
             "xbias pd_n vbp vbn vdd 0 bias",
             f"Cbias_p vbp vdd {{{BIAS_LOAD_P}*cscale}}",
             f"Cbias_n vbn 0 {{{BIAS_LOAD_N}*cscale}}",
             "xrx pad_t pad_c rx_p rx_n vbp vbn pd_n vdd 0 rx_af",
             "xd2c rx_p rx_n outp outn vbp vbn pd_n vdd_d2c 0 d2c",
             "xdsk outp outn 0 0 0 0 dsk_p dsk_n vdd 0 deskew",
             "",
             # powers up from zero because the bias start-up has no operating point in one step
             f".tran {STEP:g} {stop:g} 0 {STEP:g} uic",
             ".control", waveform.WRDATA_SETUP,
             "save v(rx_p) v(rx_n) v(outp) v(outn) i(Vd2c)", "run",
             "wrdata d2c_duty.txt v(rx_p) v(rx_n) v(outp) v(outn) i(Vd2c)",
             ".endc", ".end", ""]
    return "\n".join(lines)


# =============================================================================
# Measurement
# =============================================================================
def timed_edges(time, signal, level, after):
    rise = waveform.crossings(time, signal, level, 1)
    fall = waveform.crossings(time, signal, level, -1)
    rise = rise[rise > after][:TIMED]
    if rise.size < TIMED:
        raise D2cError(f"{rise.size} timed rising edges, {TIMED} needed")
    falls = []
    for edge in rise:
        later = fall[fall > edge]
        if later.size == 0:
            raise D2cError(f"no falling edge after {edge * 1e12:.1f} ps")
        falls.append(later[0])
    return rise, np.array(falls)


def measure(waves, vdd, after):
    """Duty errors and delays in ps, supply current in uA."""
    time = waves["time"]
    differential = waves["v(rx_p)"] - waves["v(rx_n)"]
    in_rise, in_fall = timed_edges(time, differential, 0.0, after)
    found = {"rx_af_duty_ps": (np.mean(in_fall - in_rise) - PERIOD / 2) * 1e12}

    # outn rises on the falling crossing of the input
    for name, start, end in (("outp", in_rise, in_fall), ("outn", in_fall, in_rise[1:])):
        rise, fall = timed_edges(time, waves[f"v({name})"], vdd / 2, start[0] - PERIOD / 4)
        count = min(len(start), len(end), TIMED - 1)
        found[f"{name}_duty_ps"] = (np.mean(fall - rise) - PERIOD / 2) * 1e12
        found[f"{name}_delay_rise_ps"] = np.mean(rise[:count] - start[:count]) * 1e12
        found[f"{name}_delay_fall_ps"] = np.mean(fall[:count] - end[:count]) * 1e12
    found["delay_ps"] = np.mean([found[f"{name}_delay_{edge}_ps"]
                                 for name in ("outp", "outn") for edge in ("rise", "fall")])
    for key in ("outp_delay_rise_ps", "outp_delay_fall_ps", "outn_delay_rise_ps", "outn_delay_fall_ps"):
        if not 0 < found[key] < PERIOD / 2 * 1e12:
            raise D2cError(f"{key} of {found[key]:.3g} ps is not credible")

    window = (time >= in_rise[0]) & (time <= in_rise[-1])
    current = -waves["i(vd2c)"][window]
    found["supply_ua"] = np.trapezoid(current, time[window]) / (in_rise[-1] - in_rise[0]) * 1e6
    found["power_uw"] = found["supply_ua"] * vdd
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits file (default $SIGNOFF_CORNER or tt)")
    parser.add_argument("--work", help="run folder (default build/line/d2c_duty/CORNER)")
    options = parser.parse_args(arguments)

    this = spice.corner(options.corner)
    folder = Path(options.work or ROOT / "build" / "line" / "d2c_duty" / this.name).resolve()
    header, netlist = spice.prepare(folder, this, cells=CELLS)

    start = IDLE + 200e-12
    stop = start + (CYCLES + 1) * PERIOD
    deck = folder / "d2c_duty.cir"
    deck.write_text(deck_text(header, netlist, start, stop))
    _, cpu = spice.run_timed(deck, folder)
    waves = waveform.read_wrdata(folder / "d2c_duty.txt", stop=stop)
    found = measure(waves, this.vdd, start + (CYCLES - TIMED - 1) * PERIOD)

    print(f"d2c_duty at {this.name}: high time less half a period, delay from the rx_af crossing")
    for name, value in found.items():
        print(f"{name:<22s} = {value:.2f}")
    print(f"{'cpu_s':<22s} = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (D2cError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"d2c_duty.py: {error}")
