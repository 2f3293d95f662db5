# =============================================================================
# mismatch.py : delvtrand seeding and receiver offset decks
# =============================================================================
"""Threshold mismatch on copies of the receiver cells, and their offset.

Every transistor of bias, rx_af and d2c gets a threshold shift (delvtrand)
drawn from a Gaussian of 15 mV over the square root of its fin count. Each
seed is a renamed copy of the three cells in a deck of its own, and a DC
sweep finds the input at which the d2c outputs cross.
"""

import re
from pathlib import Path

import numpy as np

from . import spice, waveform

# =============================================================================
# Settings
# =============================================================================
SIGMA_ONE_FIN = 0.015
DQ_SEEDS      = range(1, 51)
DQS_SEEDS     = range(101, 151)
VREF          = 0.125
CHECK_SHIFT   = 0.020
SWEEP_SPAN    = 0.040           # DQ sweep each way from VREF, up and down
SWEEP_STEP    = 0.0002
CELLS         = ["bias", "rx_af", "d2c"]
STROBE_CELL   = "d2c_dqs"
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
    """The cells renamed with suffix, every transistor with its own delvtrand.

    Seed None gives the nominal part, renamed but without a shift.
    """
    generator = np.random.default_rng(seed) if seed is not None else None
    out, count = [], 0
    for cell, lines in blocks.items():
        for line in lines:
            if re.match(r"(?i)^\.subckt\s", line):
                words = line.split()
                line = " ".join([words[0], f"{cell}_{suffix}"] + words[2:])
            else:
                device = DEVICE.match(line)
                if device and generator is not None:
                    if "delvtrand" in line.lower():
                        raise OffsetError(f"{cell}: {device[1]} already carries delvtrand")
                    shift = generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(int(device[2])))
                    line = f"{line} delvtrand={shift:.6e}"
                    count += 1
            out.append(line)
    if count == 0 and generator is not None:
        raise OffsetError("no transistor found in the receiver cells")
    return out, count


def receiver_blocks(netlist):
    """The receiver cells of a netlist, with the strobe's own limiting stage where it has one."""
    text = flatten(netlist)
    cells = CELLS + ([STROBE_CELL] if re.search(rf"(?im)^\.subckt\s+{STROBE_CELL}\s", text) else [])
    return subcircuits(text, cells)


# =============================================================================
# Deck
# =============================================================================
def offset_deck(header, blocks, seed, strobe, table="sweep.dat", coarse_table=None):
    """One receiver with the mismatch of seed; strobe sweeps DQS_t against DQS_c.

    A coarse sweep finds the output crossing and a fine one resolves it, so
    that a steep d2c transfer needs few points. coarse_table also keeps the
    coarse sweep of the rx_af and d2c outputs.
    """
    tag = f"s{seed}" if seed is not None else "nominal"
    copy, count = mismatched(blocks, seed, tag)
    lines = [f"* rx_offset {'dqs' if strobe else 'dq'} seed {seed}", f'.include "{header}"'] + copy
    lines += ["Vdd vdd 0 {vdd}", "Vpd pd_n 0 {vdd}", f"Vsweep inp 0 {VREF:g}"]
    if strobe:
        lines += [f"Vcm twice 0 {2 * VREF:g}", "Einn inn 0 twice inp 1"]
    else:
        lines += [f"Vref inn 0 {VREF:g}"]
    # the strobe receiver has a limiting stage of its own where the design gives it one
    limiter = STROBE_CELL if strobe and STROBE_CELL in blocks else "d2c"
    lines += [f"xbias pd_n vbp vbn vdd 0 bias_{tag}",
              f"xrx inp inn rxp rxn vbp vbn pd_n vdd 0 rx_af_{tag}",
              f"xd2c rxp rxn outp outn vbp vbn pd_n vdd 0 {limiter}_{tag}"]

    # one device with and without a threshold shift, to prove the model honours delvtrand
    lines += ["Vcheck gcheck 0 0.35", "Ncheck0 gcheck gcheck 0 0 nmos_lvt l=20n nfin=1",
              f"Ncheck1 gcheck gcheck 0 0 nmos_lvt l=20n nfin=1 delvtrand={CHECK_SHIFT}"]

    # DQ moves alone; DQS_t and DQS_c move apart, so their sweep is half as wide.
    # The limiting stage may hold a hysteresis, so the input is swept up and
    # down and the offset is the middle of the two trips.
    half = SWEEP_SPAN / 2 if strobe else SWEEP_SPAN
    step = SWEEP_STEP / 2 if strobe else SWEEP_STEP
    lines += [".control", waveform.WRDATA_SETUP, "op", "print @ncheck0[vth] @ncheck1[vth]",
              f"dc Vsweep {VREF - half:.6f} {VREF + half:.6f} {step:.7f}",
              "let difference = v(outp) - v(outn)", "let rxdiff = v(rxp) - v(rxn)",
              f"wrdata {table} difference"] + ([f"wrdata {coarse_table} rxdiff difference"] if coarse_table else []) + [
              f"dc Vsweep {VREF + half:.6f} {VREF - half:.6f} {-step:.7f}",
              "let difference = v(outp) - v(outn)",
              f"wrdata {table}.down difference", ".endc", ".end"]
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


def swept_trips(path):
    """Where outp - outn changes sign in an up and a down sweep, as (up, down) DQS_t levels."""
    trips = []
    for table in (Path(path), Path(f"{path}.down")):
        if not table.is_file():
            raise OffsetError(f"{table} is missing")
        lines = table.read_text().splitlines()
        if len(lines) < 10 or len(lines[0].split()) != 2:
            raise OffsetError(f"{table}: expected the sweep and one difference")
        try:
            rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
        except ValueError:
            raise OffsetError(f"{table}: unparsed value") from None
        order = np.argsort(rows[:, 0])
        found = waveform.crossings(rows[order, 0], rows[order, 1], 0.0)
        if found.size != 1:
            raise OffsetError(f"{table}: outp - outn changes sign {found.size} times, not once")
        trips.append(found[0])
    return trips[0], trips[1]


def swept_offset(path, strobe):
    """VREF - DQ (or DQS_c - DQS_t) at the middle of the two trips, and the hysteresis between them."""
    up, down = swept_trips(path)
    scale = 2 if strobe else 1
    return scale * (VREF - (up + down) / 2), scale * abs(up - down)


def run_group(folder, header, blocks, seeds, strobe):
    name = "dqs" if strobe else "dq"
    offsets, shifts, devices = [], [], 0
    for seed in seeds:
        text, devices = offset_deck(header, blocks, seed, strobe)
        deck = folder / f"offset_{name}_{seed}.cir"
        deck.write_text(text)
        table = folder / "sweep.dat"
        for old in (table, Path(f"{table}.down")):
            if old.exists():
                old.unlink()
        log = spice.run(deck, folder)
        shifts.append(check_threshold_shift(log))
        offsets.append(swept_offset(table, strobe)[0])
        table.rename(folder / f"offset_{name}_{seed}.dat")
    return np.array(offsets), min(shifts), devices


# =============================================================================
# One part, for the link model
# =============================================================================
MIN_INPUT_SWING = 0.8           # d2c output, as a fraction of vdd each way


def coarse_transfer(path, strobe, vdd):
    """rx_af offset, d2c offset at its own input and d2c minimum input, in volts.

    The rx_af offset is VREF - DQ where rxp - rxn crosses zero. The d2c
    figures are read against rxp - rxn: the input where its outputs cross,
    and half the input span that takes them from -0.8 vdd to +0.8 vdd.
    """
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 10 or len(lines[0].split()) != 3:
        raise OffsetError(f"{path}: expected the sweep, rxdiff and split")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise OffsetError(f"{path}: unparsed value") from None
    sweep, amplified, limited = table[:, 0], table[:, 1], table[:, 2]
    zero = waveform.crossings(sweep, amplified, 0.0)
    if zero.size != 1:
        raise OffsetError(f"{path}: rxp - rxn crosses zero {zero.size} times in the sweep")
    rx_offset = 2 * (VREF - zero[0]) if strobe else VREF - zero[0]
    # The two halves of d2c trip a little apart, so the crossing is the middle of the transition
    levels = []
    for level in (-MIN_INPUT_SWING * vdd, MIN_INPUT_SWING * vdd):
        found = waveform.crossings(sweep, limited, level)
        if found.size != 1:
            raise OffsetError(f"{path}: the d2c output passes {level:+.3f} V {found.size} times")
        levels.append(float(np.interp(found[0], sweep, amplified)))
    d2c_offset = (levels[0] + levels[1]) / 2
    min_input = (levels[1] - levels[0]) / 2
    gain = np.gradient(amplified, sweep)[int(np.argmin(np.abs(sweep - zero[0])))]
    return {"rx_offset": rx_offset, "d2c_offset": d2c_offset, "d2c_min_input": min_input, "rx_dc_gain": gain}


def receiver_part(folder, header, blocks, seed, strobe, vdd):
    """Offsets of one receiver part, seed None for the nominal one."""
    name = f"{'dqs' if strobe else 'dq'}_{seed if seed is not None else 'nominal'}"
    text, _ = offset_deck(header, blocks, seed, strobe, table=f"fine_{name}.dat", coarse_table=f"coarse_{name}.dat")
    deck = Path(folder) / f"offset_{name}.cir"
    deck.write_text(text)
    log, cpu = spice.run_timed(deck, folder)
    if seed is not None:
        check_threshold_shift(log)
    offset, hysteresis = swept_offset(Path(folder) / f"fine_{name}.dat", strobe)
    if strobe:
        return {"offset": offset, "hysteresis": hysteresis, "cpu": cpu}
    found = coarse_transfer(Path(folder) / f"coarse_{name}.dat", strobe, vdd)
    found.update(offset=offset, hysteresis=hysteresis)
    found["cpu"] = cpu
    return found
