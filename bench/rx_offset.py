#!/usr/bin/env python3
# =============================================================================
# rx_offset.py : receiver offset over fixed mismatch seeds
# =============================================================================
"""Input-referred offset of the DQ and DQS receivers over fixed seeds.

Usage: rx_offset.py [--corner NAME] [--work DIR] [--seeds N]

Every transistor of bias, rx_af and d2c gets a threshold shift (delvtrand)
drawn from a Gaussian of 15 mV over the square root of its fin count. Each
seed is a renamed copy of the three cells in a deck of its own, and a DC
sweep finds the input at which the d2c outputs cross.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jardq import spice, waveform  # noqa: E402

# =============================================================================
# Settings
# =============================================================================
SIGMA_ONE_FIN = 0.015
DQ_SEEDS      = range(1, 51)
DQS_SEEDS     = range(101, 151)
VREF          = 0.125
SPAN          = 0.080           # DQ sweep each way from VREF
COARSE_STEP   = 0.001
EDGE_LEVEL    = 0.1             # outp - outn levels that bound the transition
FINE_STEP     = 0.00002
CHECK_SHIFT   = 0.020
CELLS         = ["bias", "rx_af", "d2c"]
DEVICE        = re.compile(r"^(N\S+)\s.*\bnfin=(\d+)", re.I)


class OffsetError(Exception):
    pass


# =============================================================================
# Netlist handling
# =============================================================================
def flatten(path, depth=0):
    """Text of a netlist with its .include lines replaced by the files they name."""
    path = Path(path)
    if depth > 8:
        raise OffsetError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise OffsetError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            target = Path(match[1])
            lines.append(flatten(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuits(text, cells):
    """{cell: lines} of each named .subckt, without continuation lines."""
    found = {}
    for cell in cells:
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s[^\n]*\n.*?^\.ends[^\n]*", text)
        if not match:
            raise OffsetError(f"the netlist has no .subckt {cell}")
        lines = match[0].splitlines()
        if any(line.startswith("+") for line in lines):
            raise OffsetError(f"{cell}: continuation lines are not handled")
        found[cell] = lines
    return found


def mismatched(blocks, seed, suffix):
    """The cells renamed with suffix, every transistor with its own delvtrand."""
    generator = np.random.default_rng(seed)
    out, count = [], 0
    for cell, lines in blocks.items():
        for line in lines:
            if re.match(r"(?i)^\.subckt\s", line):
                words = line.split()
                line = " ".join([words[0], f"{cell}_{suffix}"] + words[2:])
            else:
                device = DEVICE.match(line)
                if device:
                    if "delvtrand" in line.lower():
                        raise OffsetError(f"{cell}: {device[1]} already carries delvtrand")
                    shift = generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(int(device[2])))
                    line = f"{line} delvtrand={shift:.6e}"
                    count += 1
            out.append(line)
    if count == 0:
        raise OffsetError("no transistor found in the receiver cells")
    return out, count


# =============================================================================
# Deck
# =============================================================================
def offset_deck(header, blocks, seed, strobe):
    """One receiver with the mismatch of seed; strobe sweeps DQS_t against DQS_c.

    A coarse sweep finds the output crossing and a fine one resolves it, so
    that a steep d2c transfer needs few points.
    """
    tag = f"s{seed}"
    copy, count = mismatched(blocks, seed, tag)
    lines = [f"* rx_offset {'dqs' if strobe else 'dq'} seed {seed}", f'.include "{header}"'] + copy
    lines += ["Vdd vdd 0 {vdd}", "Vpd pd_n 0 {vdd}", f"Vsweep inp 0 {VREF:g}"]
    if strobe:
        lines += [f"Vcm twice 0 {2 * VREF:g}", "Einn inn 0 twice inp 1"]
    else:
        lines += [f"Vref inn 0 {VREF:g}"]
    lines += [f"xbias pd_n vbp vbn vdd 0 bias_{tag}",
              f"xrx inp inn rxp rxn vbp vbn pd_n vdd 0 rx_af_{tag}",
              f"xd2c rxp rxn outp outn vbp vbn pd_n vdd 0 d2c_{tag}"]

    # one device with and without a threshold shift, to prove the model honours delvtrand
    lines += ["Vcheck gcheck 0 0.35", "Ncheck0 gcheck gcheck 0 0 nmos_lvt l=20n nfin=1",
              f"Ncheck1 gcheck gcheck 0 0 nmos_lvt l=20n nfin=1 delvtrand={CHECK_SHIFT}"]

    # DQ moves alone; DQS_t and DQS_c move apart, so their sweep is half as wide
    half = SPAN / 2 if strobe else SPAN
    coarse = COARSE_STEP / 2 if strobe else COARSE_STEP
    fine = FINE_STEP / 2 if strobe else FINE_STEP
    lines += [".control", waveform.WRDATA_SETUP, "op",
              "print @ncheck0[vth] @ncheck1[vth]",
              f"dc Vsweep {VREF - half:.6f} {VREF + half:.6f} {coarse:.6f}",
              "let split = v(outp) - v(outn)",
              f"meas dc below when split={-EDGE_LEVEL:g}",
              f"meas dc above when split={EDGE_LEVEL:g}",
              f"let low = below - {2 * coarse:.6f}",
              f"let high = above + {2 * coarse:.6f}",
              f"dc Vsweep $&low $&high {fine:.7f}",
              "let difference = v(outp) - v(outn)",
              "wrdata sweep.dat difference", ".endc", ".end"]
    return "\n".join(lines) + "\n", count


# =============================================================================
# Measurement
# =============================================================================
def check_threshold_shift(log):
    found = dict(re.findall(r"(?im)^@ncheck([01])\[vth\]\s*=\s*(\S+)", log))
    if set(found) != {"0", "1"}:
        raise OffsetError("the delvtrand check printed no thresholds")
    shift = float(found["0"]) - float(found["1"])
    if abs(shift - CHECK_SHIFT) > 0.1 * CHECK_SHIFT:
        raise OffsetError(f"delvtrand={CHECK_SHIFT} moved the threshold by {shift * 1e3:.2f} mV")
    return shift


def crossing_offset(path, strobe):
    """Input-referred offset, VREF - DQ (or DQS_c - DQS_t) where the d2c outputs cross.

    The two halves of d2c trip a little apart, so outp - outn can rest near
    zero for a fraction of a millivolt. The crossing is taken halfway between
    its passages through -EDGE_LEVEL and +EDGE_LEVEL.
    """
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise OffsetError(f"{path} holds no sweep")
    if len(lines[0].split()) != 2:
        raise OffsetError(f"{path}: expected the sweep and one difference")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise OffsetError(f"{path}: unparsed value") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise OffsetError(f"{path}: ragged table")
    passages = []
    for level in (-EDGE_LEVEL, EDGE_LEVEL):
        found = waveform.crossings(table[:, 0], table[:, 1], level)
        if found.size != 1:
            raise OffsetError(f"{path}: outp - outn passes {level:+g} V {found.size} times inside the fine sweep")
        passages.append(found[0])
    middle = sum(passages) / 2
    return 2 * (VREF - middle) if strobe else VREF - middle


def run_group(folder, header, blocks, seeds, strobe):
    name = "dqs" if strobe else "dq"
    offsets, shifts, devices = [], [], 0
    for seed in seeds:
        text, devices = offset_deck(header, blocks, seed, strobe)
        deck = folder / f"offset_{name}_{seed}.cir"
        deck.write_text(text)
        table = folder / "sweep.dat"
        if table.exists():
            table.unlink()
        log = spice.run(deck, folder)
        shifts.append(check_threshold_shift(log))
        offsets.append(crossing_offset(table, strobe))
        table.rename(folder / f"offset_{name}_{seed}.dat")
    return np.array(offsets), min(shifts), devices


# =============================================================================
# Main
# =============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner")
    parser.add_argument("--work")
    parser.add_argument("--seeds", type=int, default=len(DQ_SEEDS))
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.seeds <= len(DQ_SEEDS):
        raise OffsetError(f"--seeds must be 1 to {len(DQ_SEEDS)}")

    this = spice.corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.work or ROOT / "build" / "rx_offset" / this.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = spice.prepare(folder, this, cells=CELLS)
    blocks = subcircuits(flatten(cells), CELLS)

    dq, shift, devices = run_group(folder, header, blocks, DQ_SEEDS[:arguments.seeds], False)
    dqs, _, _ = run_group(folder, header, blocks, DQS_SEEDS[:arguments.seeds], True)

    print(f"delvtrand_check_mv = {shift * 1e3:.3f}")
    print(f"devices_per_receiver = {devices}")
    print(f"worst_mv = {np.abs(dq).max() * 1e3:.3f}")
    print(f"sigma_mv = {dq.std(ddof=1) * 1e3:.3f}" if dq.size > 1 else "sigma_mv = 0")
    print(f"mean_mv = {dq.mean() * 1e3:.3f}")
    print(f"samples = {dq.size}")
    print(f"dqs_worst_mv = {np.abs(dqs).max() * 1e3:.3f}")
    print(f"dqs_samples = {dqs.size}")


if __name__ == "__main__":
    try:
        main()
    except (OffsetError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"rx_offset.py: {error}")
