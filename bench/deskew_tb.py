#!/usr/bin/env python3
# =============================================================================
# deskew_tb.py : deskew delay per code, duty and power
# =============================================================================
"""Delay of the per-bit deskew at every code, at one corner.

Usage: deskew_tb.py [--corner NAME] [--work DIR]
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
# Stimulus
# =============================================================================
UI         = 100e-12
EDGE       = 15e-12
RAMP       = 20e-12       # supply ramp from 0 V, every node starting at 0 V
START      = 300e-12      # first input edge, after the cell has settled
PERIODS    = 5            # 1010 periods in the delay run, the last is measured
STEP       = "1p"
CODES      = range(16)
PRBS_LEAD  = 8            # bits before the measured PRBS7 period
POWER_CODE = 15
FIXED      = ("a4", "a13")  # ends of the fixed delay inside the cell, nine inversions apart


class BenchError(Exception):
    pass


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl(bits, high):
    points = [(0.0, high if bits[0] else 0.0)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge_time = START + index * UI
            points.append((edge_time, high if bits[index - 1] else 0.0))
            points.append((edge_time + EDGE, high if bits[index] else 0.0))
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


# =============================================================================
# Deck pieces
# =============================================================================
def driver(tag, source, node):
    """A d2c output stage: two inverters of 2 and 4 fins."""
    middle = f"mid_{tag}"
    return [f"Ndrv1p_{tag} {middle} {source} vdd vdd pmos_lvt l=20n nfin=2",
            f"Ndrv1n_{tag} {middle} {source} 0 0 nmos_lvt l=20n nfin=2",
            f"Ndrv2p_{tag} {node} {middle} vdd vdd pmos_lvt l=20n nfin=4",
            f"Ndrv2n_{tag} {node} {middle} 0 0 nmos_lvt l=20n nfin=4"]


def instance(tag, code):
    """One deskew with its own supply, driver and two sampler loads a side."""
    levels = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(4))
    lines = [f"Vsupply_{tag} vdd vdd_{tag} 0"]
    lines += driver(f"p{tag}", "src_p", f"inp_{tag}") + driver(f"n{tag}", "src_n", f"inn_{tag}")
    lines.append(f"Xdeskew_{tag} inp_{tag} inn_{tag} {levels} outp_{tag} outn_{tag} vdd_{tag} 0 deskew")
    for side in ("outp", "outn"):
        for load in range(2):
            lines.append(f"Nload{load}_{side}_{tag} 0 {side}_{tag} 0 0 nmos_lvt l=20n nfin=4")
    return lines


def deck(title, header, cells, sources, body, stop, vectors, table):
    # The run skips the operating point and starts every node at 0 V on a supply
    # ramp, because cold ss leaves the MOS-capacitor loads with almost no
    # conductance and the operating point of the whole deck does not converge.
    return "\n".join([f"* {title}", f".include {header}", f".include {cells}",
                      f"Vdd vdd 0 pwl(0 0 {RAMP:.6g} {{vdd}})", *sources, *body,
                      ".control", "option klu", waveform.WRDATA_SETUP,
                      f"tran {STEP} {stop:.6g} uic",
                      f"wrdata {table} {' '.join(vectors)}",
                      ".endc", ".end", ""])


# =============================================================================
# Measurement
# =============================================================================
def edge_delay(time, source, output, level, source_direction, output_direction, window):
    """Delay of the output crossing in the window from the input crossing of the same count.

    The cell delay is longer than the 1010 period, so edges are paired by their
    count from the first input edge rather than by the nearest input edge.
    """
    found = waveform.crossings(time, output, level, output_direction)
    found = found[found >= START]
    inside = np.flatnonzero((found >= window[0]) & (found < window[1]))
    if inside.size != 1:
        raise BenchError(f"{inside.size} output crossings in the measured period, expected 1")
    before = waveform.crossings(time, source, level, source_direction)
    before = before[before >= START]
    if before.size <= inside[0]:
        raise BenchError("fewer input crossings than output crossings")
    delay = found[inside[0]] - before[inside[0]]
    if delay <= 0:
        raise BenchError("an output crossing comes before its input crossing")
    return delay


def mean_power(time, current, vdd, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 10:
        raise BenchError("too few points in the power window")
    return vdd * np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def delay_run(folder, header, cells, vdd):
    period = 2 * UI
    stop = START + PERIODS * period
    width = UI - EDGE
    sources = [f"Vsrc_p src_p 0 pulse(0 {{vdd}} {START:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} {period:.6g})",
               f"Vsrc_n src_n 0 pulse({{vdd}} 0 {START:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} {period:.6g})"]
    body, vectors = [], []
    for code in CODES:
        body += instance(str(code), code)
        vectors += [f"v(inp_{code})", f"v(outp_{code})", f"v(outn_{code})", f"i(Vsupply_{code})"]
    vectors += [f"v(xdeskew_0.{node})" for node in FIXED]
    table = folder / "deskew_delay.txt"
    path = folder / "deskew_delay.cir"
    path.write_text(deck("deskew delay at every code, 1010 at 10 Gb/s", header, cells, sources, body,
                         stop, vectors, table.name))
    spice.run(path, folder)
    waves = waveform.read_wrdata(table, stop=stop)

    time, level = waves["time"], vdd / 2
    window = (stop - period, stop)
    previous = (stop - 2 * period, stop - period)
    rows = []
    for code in CODES:
        source, outp, outn = (waves[f"v({name}_{code})"] for name in ("inp", "outp", "outn"))
        rise = edge_delay(time, source, outp, level, 1, 1, window)
        fall = edge_delay(time, source, outp, level, -1, -1, window)
        rise_n = edge_delay(time, source, outn, level, 1, -1, window)
        fall_n = edge_delay(time, source, outn, level, -1, 1, window)
        settled = edge_delay(time, source, outp, level, 1, 1, previous)
        if abs(settled - rise) > 0.2e-12:
            raise BenchError(f"code {code}: delay moves {1e12 * abs(settled - rise):.2f} ps between periods")
        power = mean_power(time, waves[f"i(vsupply_{code})"], vdd, *window)
        if code == 0:
            start, end = (waves[f"v(xdeskew_0.{node})"] for node in FIXED)
            fixed = 0.5 * (edge_delay(time, start, end, level, 1, -1, window) +
                           edge_delay(time, start, end, level, -1, 1, window))
        rows.append({"code": code, "rise_ps": 1e12 * rise, "fall_ps": 1e12 * fall,
                     "delay_ps": 0.5e12 * (rise + fall),
                     "skew_ps": 1e12 * max(abs(rise - rise_n), abs(fall - fall_n)),
                     "power_1010_uw": 1e6 * power})
    return rows, 1e12 * fixed


def power_run(folder, header, cells, vdd, delay):
    """Supply power over one PRBS7 period, and the bits read back at outp and outn."""
    sequence = prbs7(127)
    bits = [1, 0] * (PRBS_LEAD // 2) + sequence + sequence[:3]
    stop = START + len(bits) * UI
    sources = [f"Vsrc_p src_p 0 pwl({pwl(bits, vdd)})",
               f"Vsrc_n src_n 0 pwl({pwl([1 - bit for bit in bits], vdd)})"]
    vectors = ["v(src_p)", "v(inp_prbs)", "v(outp_prbs)", "v(outn_prbs)", "i(Vsupply_prbs)"]
    table = folder / "deskew_power.txt"
    path = folder / "deskew_power.cir"
    path.write_text(deck(f"deskew power, PRBS7 at 10 Gb/s, code {POWER_CODE}", header, cells, sources,
                         instance("prbs", POWER_CODE), stop, vectors, table.name))
    spice.run(path, folder)
    waves = waveform.read_wrdata(table, stop=stop)
    time, level = waves["time"], vdd / 2

    sent = waveform.crossings(time, waves["v(src_p)"], level)
    seen = waveform.crossings(time, waves["v(inp_prbs)"], level)
    seen = seen[seen >= START]
    if sent.size < 10 or seen.size < 10:
        raise BenchError("the PRBS run shows too few edges at the source or the deskew input")
    lag = np.median([edge - sent[sent < edge][-1] for edge in seen if np.any(sent < edge)])

    # the power window follows the bits through the cell
    first = START + PRBS_LEAD * UI + lag + delay
    power = mean_power(time, waves["i(vsupply_prbs)"], vdd, first, first + 127 * UI)

    errors = 0
    for index in range(PRBS_LEAD, PRBS_LEAD + 127):
        centre = START + (index + 0.5) * UI + lag + delay
        outp = np.interp(centre, time, waves["v(outp_prbs)"]) > level
        outn = np.interp(centre, time, waves["v(outn_prbs)"]) > level
        errors += int(outp != bool(bits[index]) or outn == outp)
    return 1e6 * power, errors


# =============================================================================
# Figures
# =============================================================================
def figures(rows, fixed, power, errors):
    rise = np.array([row["rise_ps"] for row in rows])
    fall = np.array([row["fall_ps"] for row in rows])
    delay = np.array([row["delay_ps"] for row in rows])
    steps = np.concatenate([np.diff(rise), np.diff(fall)])
    return {"delay_min_ps": min(rise.min(), fall.min()),
            "delay_max_ps": max(rise.max(), fall.max()),
            "range_ps": delay[-1] - delay[0],
            "max_step_ps": steps.max(),
            "min_step_ps": steps.min(),
            "reversals": int((steps <= 0).sum()),
            "fixed_ps": delay[0],
            "fixed_section_ps": fixed,
            "duty_error_ps": np.abs(rise - fall).max(),
            "skew_ps": max(row["skew_ps"] for row in rows),
            "power_uw": power,
            "prbs_bits": 127,
            "prbs_errors": errors,
            "power_1010_uw": max(row["power_1010_uw"] for row in rows)}


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: value if key == "code" else f"{value:.3f}" for key, value in row.items()})


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or "tt")
    parser.add_argument("--work", help="run folder and CSV (default $SIGNOFF_DIR or build/deskew_tb/CORNER)")
    options = parser.parse_args(arguments)

    this = spice.corner(options.corner)
    folder = Path(options.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "deskew_tb" / this.name).resolve()
    header, cells = spice.prepare(folder, this, cells=["deskew"])

    rows, fixed = delay_run(folder, header, cells, this.vdd)
    power, errors = power_run(folder, header, cells, this.vdd, 1e-12 * rows[POWER_CODE]["delay_ps"])
    write_csv(folder / "deskew_delay.csv", rows)

    for name, value in figures(rows, fixed, power, errors).items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"deskew_tb.py: {error}")
