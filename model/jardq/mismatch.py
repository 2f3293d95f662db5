# =============================================================================
# mismatch.py : delvtrand seeding and receiver offset decks
# =============================================================================
"""Threshold mismatch on copies of the receiver cells, and their offset.

Every transistor of bias, rx_af and d2c gets a threshold shift (delvtrand)
drawn from a Gaussian of 15 mV over the square root of its fin count. Each
seed is a renamed copy of the three cells in a deck of its own, whose input
is ramped up and down to find where the d2c outputs cross each way.
"""

import re
import threading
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
SWEEP_SPAN    = 0.040           # DQ ramp each way from VREF
RAMP_SETTLE   = 0.1e-9          # the transient starts from the operating point at the low end
RAMP_HOLD     = 0.2e-9
# The trips lag the ramp, so the hysteresis read grows by about 0.2 mV (DQ) and
# 0.27 mV (DQS) per mV/ns of slope while the offsets hardly move. Against 16 mV/ns,
# 20 mV/ns moved no seed's offset by more than 0.24 mV at ss and ff.
RAMP_SLOPE    = 20e6            # V/s, DQ inside RAMP_WINDOW
RAMP_WINDOW   = 0.025           # DQ each way from VREF, the row's limit
RAMP_FAST     = 100e6           # V/s, DQ outside the window
STROBE_SLOPE  = 20e6            # V/s, DQS_t - DQS_c across each trip
# The strobe ramp runs on a warped time (node tau, in ns) that passes STROBE_RUSH
# times faster than real time except from a bound to its trip. d2c_dqs settles
# to the slow ramp's lag within about 8 mV, so a trip counts only STROBE_LEAD or
# more past its bound.
STROBE_RUSH   = 20
STROBE_LEAD   = 0.008           # DQS_t - DQS_c, slow ramp ahead of a trip
STROBE_BOUND  = 0.005           # DQS_t - DQS_c, the up trip lies above -this and the down trip below it
STROBE_MARGIN = 0.003           # DQS_t - DQS_c, about the trips of earlier parts of a group
FLIP_LEVEL    = 0.3             # V of outp - outn past which a trip has happened
FLIP_FILTER   = 30e-12          # s, time constant of the output copy compared with FLIP_LEVEL
RAMP_STEPS    = (20e-12, 10e-12, 25e-12, 15e-12, 8e-12, 12e-12)   # 50 ps stopped 17 parts of 20
STROBE_STEPS  = (10e-12, 15e-12, 8e-12, 20e-12, 12e-12)           # 20 ps stopped 9 strobe parts of 12 at ff
RAMP_OPTIONS  = "reltol=1e-3"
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
def ramp_points(strobe):
    """(time, volts) of the swept input: settle low, ramp up, hold, ramp down.

    The DQ input crosses the window about VREF at RAMP_SLOPE and the rest of
    its span at RAMP_FAST. The hysteresis read from the trips grows with the
    slope at them, so a trip outside the window, which only a part beyond the
    row's limit has, reads both trips wider and its offset larger.
    """
    if strobe:
        half = SWEEP_SPAN / 2
        levels = [VREF - half, VREF + half]
        times = [2 * half / (STROBE_SLOPE / 2)]
    else:
        levels = [VREF - SWEEP_SPAN, VREF - RAMP_WINDOW, VREF + RAMP_WINDOW, VREF + SWEEP_SPAN]
        outer = (SWEEP_SPAN - RAMP_WINDOW) / RAMP_FAST
        times = [outer, 2 * RAMP_WINDOW / RAMP_SLOPE, outer]
    points = [(0.0, levels[0]), (RAMP_SETTLE, levels[0])]
    for level, span in zip(levels[1:], times):
        points.append((points[-1][0] + span, level))
    points.append((points[-1][0] + RAMP_HOLD, levels[-1]))
    for level, span in zip(levels[-2::-1], times[::-1]):
        points.append((points[-1][0] + span, level))
    return points


def ramp_turn(strobe):
    """Middle of the hold at the top of the ramp, and the ramp's end."""
    points = ramp_points(strobe)
    top = (len(points) - 1) // 2
    return (points[top][0] + points[top + 1][0]) / 2, points[-1][0]


def ramp_source(strobe):
    """PWL text of the swept input and its stop time."""
    points = ramp_points(strobe)
    text = " ".join(f"{time:.6g} {level:.6f}" for time, level in points)
    return f"pwl({text})", points[-1][0]


def default_bounds():
    """Levels of DQS_t - DQS_c at which the warped ramp slows before its up and its down trip."""
    return -(STROBE_BOUND + STROBE_LEAD), STROBE_BOUND + STROBE_LEAD


def slow_spans(bounds):
    """(start, end) in ramp time of the slow spans before the up and the down trip."""
    points = ramp_points(True)
    (_, low), (settle, _), (top, high), (hold, _), (stop, _) = points
    up, down = (VREF + level / 2 for level in bounds)
    if not low <= up <= high or not low <= down <= high:
        raise OffsetError(f"strobe bounds {bounds} lie outside the ramp")
    return ((settle + (up - low) / (high - low) * (top - settle), top),
            (hold + (high - down) / (high - low) * (stop - hold), stop))


def warp_lines(bounds):
    """Lines of the warped strobe ramp: the time node tau and the swept input read from it."""
    points = ramp_points(True)
    (up_first, up_last), (down_first, down_last) = ((first * 1e9, last * 1e9) for first, last in slow_spans(bounds))
    edge = "0.002"              # ns of tau

    def inside(first, last):
        return f"0.25*(1+tanh((v(tau)-{first:.6f})/{edge}))*(1+tanh(({last:.6f}-v(tau))/{edge}))"
    low = f"0.5*(1-tanh((v(flip)-{FLIP_LEVEL})/0.02))"
    high = f"0.5*(1+tanh((v(flip)+{FLIP_LEVEL})/0.02))"
    slow = f"{inside(up_first, up_last)}*{low}+{inside(down_first, down_last)}*{high}"
    table = ",".join(f"{time * 1e9:.6f},{level:.6f}" for time, level in points)
    # The ramp speeds up only after a filtered copy of the output has flipped, so that
    # the first point past the trip, up to one maximum step later, is still on the slow ramp.
    return ["Eflip unfiltered 0 outp outn 1", f"Rflip unfiltered flip {FLIP_FILTER / 1e-15:g}", "Cflip flip 0 1f",
            "Ctau tau 0 1p", "Rtau tau 0 1e12",
            f"Btau 0 tau I=time>0 ? 1m*({STROBE_RUSH}-{STROBE_RUSH - 1}*({slow})) : 0",
            f"Bsweep inp 0 V=pwl(v(tau),{table})"]


def offset_deck(header, blocks, seed, strobe, table="sweep.dat", step=RAMP_STEPS[0], start=(), bounds=None):
    """One receiver with the mismatch of seed, its input ramped up and back down.

    DQ moves against a fixed VREF. For the strobe, DQS_t and DQS_c move
    apart about VREF, so their ramp is half as wide. start holds .nodeset
    lines for the operating point search. bounds, for the strobe, warps its
    ramp (warp_lines) so that it is slow only from each bound to its trip.
    """
    tag = f"s{seed}" if seed is not None else "nominal"
    copy, count = mismatched(blocks, seed, tag)
    half = SWEEP_SPAN / 2 if strobe else SWEEP_SPAN
    source, stop = ramp_source(strobe)
    warped = strobe and bounds is not None
    lines = [f"* rx_offset {'dqs' if strobe else 'dq'} seed {seed}", f'.include "{header}"'] + copy
    lines += ["Vdd vdd 0 {vdd}", "Vpd pd_n 0 {vdd}"]
    lines += warp_lines(bounds) if warped else [f"Vsweep inp 0 dc {VREF - half:.6f} {source}"]
    if strobe:
        lines += [f"Vcm twice 0 {2 * VREF:g}", "Einn inn 0 twice inp 1"]
    else:
        lines += [f"Vref inn 0 {VREF:g}"]
    limiter = STROBE_CELL if strobe and STROBE_CELL in blocks else "d2c"
    lines += [f"xbias pd_n vbp vbn vdd 0 bias_{tag}",
              f"xrx inp inn rxp rxn vbp vbn pd_n vdd 0 rx_af_{tag}",
              f"xd2c rxp rxn outp outn vbp vbn pd_n vdd 0 {limiter}_{tag}"]

    # delvtrand check device pair
    lines += ["Vcheck gcheck 0 0.35", "Ncheck0 gcheck gcheck 0 0 nmos_lvt l=20n nfin=1",
              f"Ncheck1 gcheck gcheck 0 0 nmos_lvt l=20n nfin=1 delvtrand={CHECK_SHIFT}"]

    # A DC sweep stalls at the fold of the d2c keeper's hysteresis, so the input
    # is ramped slowly in a transient instead and both trips are read from it.
    # The flip can still stop the transient, which run_ramp handles.
    # The check pair is read after the transient, whose operating point is the only one solved
    lines += list(start)
    # The warped ramp reaches its end before the stop time, where it is paused
    lines += [f".option {RAMP_OPTIONS}", ".control", waveform.WRDATA_SETUP]
    lines += [f"stop when v(tau) > {stop * 1e9:.6f}"] if warped else []
    lines += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              "let difference = v(outp) - v(outn)", "let rxdiff = v(rxp) - v(rxn)",
              f"wrdata {table} v(inp) rxdiff difference{' v(tau)' if warped else ''}",
              "print @ncheck0[vth] @ncheck1[vth]", ".endc", ".end"]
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


def ramp_halves(path, strobe):
    """The up and down ramps of a table as (input, rxdiff, difference) arrays, each in rising input."""
    turn, stop = ramp_turn(strobe)
    try:
        waves = waveform.read_wrdata(path)
    except waveform.WaveformError as error:
        raise OffsetError(str(error)) from None
    names = {"time", "v(inp)", "rxdiff", "difference"}
    if set(waves) - {"v(tau)"} != names or ("v(tau)" in waves and not strobe):
        raise OffsetError(f"{path}: expected time, v(inp), rxdiff and difference, and v(tau) for a warped strobe ramp")

    # ramp time, warped or not
    time = waves["v(tau)"] * 1e-9 if "v(tau)" in waves else waves["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise OffsetError(f"{path}: the ramp ends at {time[-1]:.4g} s, before its end {stop:.4g} s")
    if np.any(np.diff(time) < 0):
        raise OffsetError(f"{path}: the ramp time does not rise")
    halves = []
    for keep in ((time >= RAMP_SETTLE) & (time <= turn), time > turn):
        order = np.argsort(waves["v(inp)"][keep], kind="stable")
        halves.append(tuple(waves[name][keep][order] for name in ("v(inp)", "rxdiff", "difference")))
        if halves[-1][0].size < 10:
            raise OffsetError(f"{path}: a ramp holds fewer than 10 points")
    return halves


def trip(level, output, direction):
    """Input where output changes sign on one ramp, or None where it never does.

    Where the output crosses more than once, the crossing that settles the
    ramp (the last one in ramp order) is taken.
    """
    found = waveform.crossings(level, output, 0.0)
    if found.size == 0:
        return None
    return float(found[-1] if direction > 0 else found[0])


def swept_trips(path, strobe):
    """The two input levels at which outp - outn changes sign, up ramp first.

    A receiver that never switches over a ramp (latched, or an offset wider
    than the ramp) trips beyond its end, and the ramp's end stands for it.
    """
    (up_level, _, up_out), (down_level, _, down_out) = ramp_halves(path, strobe)
    up = trip(up_level, up_out, +1)
    down = trip(down_level, down_out, -1)
    stuck = []
    if up is None:
        up = float(up_level[-1] if up_out[-1] < 0 else up_level[0])
        stuck.append("up")
    if down is None:
        down = float(down_level[0] if down_out[0] > 0 else down_level[-1])
        stuck.append("down")
    return up, down, stuck


def swept_offset(path, strobe):
    """VREF - DQ (or DQS_c - DQS_t) at the middle of the two trips, the hysteresis, and ramps that never tripped."""
    up, down, stuck = swept_trips(path, strobe)
    scale = 2 if strobe else 1
    return scale * (VREF - (up + down) / 2), scale * abs(up - down), stuck


def start_point(folder, header, blocks, strobe):
    """.nodeset lines of every node of the nominal part at the foot of its ramp, and CPU seconds.

    From every node at zero the operating point needs gmin stepping, about a
    fifth of a ramp run, so each part's search starts from this one.
    """
    folder = Path(folder)
    name = "dqs" if strobe else "dq"
    text, _ = offset_deck(header, blocks, None, strobe)
    text = text[:text.index(".control")] + "\n".join(
        [".control", waveform.WRDATA_SETUP, "op", f"wrdata start_{name}.dat all", ".endc", ".end"]) + "\n"
    deck, table = folder / f"start_{name}.cir", folder / f"start_{name}.dat"
    deck.write_text(text)
    table.unlink(missing_ok=True)
    _, cpu = spice.run_timed(deck, folder)
    rows = table.read_text().split("\n") if table.is_file() else []
    names, values = (rows[0].split(), rows[1].split()) if len(rows) > 1 else ([], [])
    if not names or len(names) != len(values):
        raise OffsetError(f"{table} holds no operating point")
    nodes = {key.lower(): float(value) for key, value in zip(names, values) if "#" not in key}
    if "vbp" not in nodes:
        raise OffsetError(f"{table} holds no bias line")
    return [f".nodeset v({key})={value:.6g}" for key, value in sorted(nodes.items())], cpu


def run_deck(folder, header, blocks, seed, strobe, name, edit=None, start=(), bounds=None):
    """Run the ramp deck of one part and return its log and table, and the device count.

    The step still collapses now and then where the keeper flips, at a time
    that moves with the maximum step. A run that stops so is repeated at the
    next step of its list, and only the last failure is raised. edit, where
    given, rewrites the deck text before it runs.
    """
    folder = Path(folder)
    table = folder / f"ramp_{name}.dat"
    steps = STROBE_STEPS if strobe else RAMP_STEPS
    for step in steps:
        text, count = offset_deck(header, blocks, seed, strobe, table=table.name, step=step, start=start,
                                  bounds=bounds)
        deck = folder / f"offset_{name}.cir"
        deck.write_text(edit(text) if edit else text)
        if table.exists():
            table.unlink()
        try:
            log, _ = spice.run_timed(deck, folder)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == steps[-1]:
                raise
            continue
        return log, table, count


def trips_past_lead(table, bounds):
    """True where both trips of a warped table lie STROBE_LEAD or more past their bounds."""
    up, down, stuck = swept_trips(table, True)
    return not stuck and 2 * (up - VREF) >= bounds[0] + STROBE_LEAD and 2 * (down - VREF) <= bounds[1] - STROBE_LEAD


def run_ramp(folder, header, blocks, seed, strobe, name, edit=None, start=(), bounds=None):
    """Run the ramp of one part and return its log, CPU seconds, table and device count.

    The strobe ramp is warped, slow only from bounds (default_bounds where
    None) to each trip. A trip short of its bound's lead is run again from
    the default bounds, and a part still short of them, or one that never
    trips, is run on the whole slow ramp.
    """
    thread = threading.current_thread().name
    before = spice.CPU_BY_THREAD.get(thread, 0.0)
    tries = [bounds, default_bounds()] if bounds and bounds != default_bounds() else [default_bounds()]
    for limits in tries if strobe else []:
        log, table, count = run_deck(folder, header, blocks, seed, strobe, name, edit, start, limits)
        if trips_past_lead(table, limits):
            return log, spice.CPU_BY_THREAD.get(thread, 0.0) - before, table, count
    log, table, count = run_deck(folder, header, blocks, seed, strobe, name, edit, start)
    return log, spice.CPU_BY_THREAD.get(thread, 0.0) - before, table, count


def learned_bounds(trips):
    """Warp bounds of the next strobe part from the (up, down) trips of earlier ones, within the default."""
    default = default_bounds()
    if not trips:
        return default
    up = min(2 * (level - VREF) for level, _ in trips) - STROBE_MARGIN - STROBE_LEAD
    down = max(2 * (level - VREF) for _, level in trips) + STROBE_MARGIN + STROBE_LEAD
    return max(default[0], up), min(default[1], down)


def run_group(folder, header, blocks, seeds, strobe):
    name = "dqs" if strobe else "dq"
    offsets, hystereses, shifts, devices, stuck = [], [], [], 0, []
    start, cpu = start_point(folder, header, blocks, strobe)

    # Each strobe part slows just short of the trips of those before it
    trips = []
    for seed in seeds:
        bounds = learned_bounds(trips) if strobe else None
        log, seconds, table, devices = run_ramp(folder, header, blocks, seed, strobe, f"{name}_{seed}", start=start,
                                                bounds=bounds)
        cpu += seconds
        up, down, never = swept_trips(table, strobe)
        trips += [(up, down)] if strobe and not never else []
        shifts.append(check_threshold_shift(log))
        offset, hysteresis, never = swept_offset(table, strobe)
        offsets.append(offset)
        hystereses.append(hysteresis)
        stuck += [seed] if never else []
    return {"offsets": np.array(offsets), "hysteresis": np.array(hystereses), "shift": min(shifts),
            "devices": devices, "cpu": cpu, "stuck": stuck}


# =============================================================================
# One part, for the link model
# =============================================================================
MIN_INPUT_SWING = 0.8           # d2c output, as a fraction of vdd each way


def coarse_transfer(path, strobe, vdd):
    """rx_af offset, d2c trip at its own input and d2c minimum input, in volts, from the up ramp.

    The rx_af offset is VREF - DQ where rxp - rxn crosses zero. The d2c
    figures are read against rxp - rxn: the input where its outputs cross,
    and half the input span that takes them from -0.8 vdd to +0.8 vdd.
    """
    (sweep, amplified, limited), _ = ramp_halves(path, strobe)
    zero = waveform.crossings(sweep, amplified, 0.0)
    if zero.size == 0:
        raise OffsetError(f"{path}: rxp - rxn never crosses zero on the up ramp")
    zero = zero[-1]
    rx_offset = 2 * (VREF - zero) if strobe else VREF - zero

    # The two halves of d2c trip a little apart, so the crossing is the middle of the transition
    levels = []
    for level in (-MIN_INPUT_SWING * vdd, MIN_INPUT_SWING * vdd):
        found = waveform.crossings(sweep, limited, level)
        if found.size == 0:
            raise OffsetError(f"{path}: the d2c output never passes {level:+.3f} V on the up ramp")
        levels.append(float(np.interp(found[-1], sweep, amplified)))
    d2c_offset = (levels[0] + levels[1]) / 2
    min_input = abs(levels[1] - levels[0]) / 2
    near = np.abs(sweep - zero) < 2e-3
    if np.count_nonzero(near) < 3:
        raise OffsetError(f"{path}: too few points near the rx_af zero crossing for its gain")
    gain = float(np.polyfit(sweep[near], amplified[near], 1)[0])
    return {"rx_offset": rx_offset, "d2c_offset": d2c_offset, "d2c_min_input": min_input, "rx_dc_gain": gain}


def receiver_part(folder, header, blocks, seed, strobe, vdd, start=()):
    """Offset, hysteresis and, for DQ, the stage figures of one receiver part, seed None for the nominal one."""
    name = f"{'dqs' if strobe else 'dq'}_{seed if seed is not None else 'nominal'}"
    log, cpu, table, _ = run_ramp(folder, header, blocks, seed, strobe, name, start=start)
    if seed is not None:
        check_threshold_shift(log)
    offset, hysteresis, stuck = swept_offset(table, strobe)
    found = {"offset": offset, "hysteresis": hysteresis, "stuck": stuck, "cpu": cpu}
    if not strobe and not stuck:
        found.update(coarse_transfer(table, strobe, vdd))
    return found


# =============================================================================
# One part in the lane
# =============================================================================
def extremes(seeds, offsets):
    """(seed of the most positive offset, seed of the most negative offset); the first seed wins a tie."""
    offsets = np.asarray(offsets, float)
    seeds = list(seeds)
    if offsets.size != len(seeds) or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise OffsetError("the seeds and their offsets do not pair, or an offset is not a number")
    return seeds[int(np.argmax(offsets))], seeds[int(np.argmin(offsets))]


def cell_segments(lines):
    """{cell: lines} of the .subckt blocks in a list of lines."""
    found, name = {}, None
    for line in lines:
        if re.match(r"(?i)^\.subckt\s", line):
            name = line.split()[1]
            found[name] = []
        if name is None:
            raise OffsetError(f"line outside a .subckt: {line!r}")
        found[name].append(line)
        if re.match(r"(?i)^\.ends\b", line):
            name = None
    return found


def part_cells(blocks, seed, keep, suffix=None):
    """Mismatched copies of the cells in keep, named cell_suffix (default s<seed>).

    The copies are drawn from every cell of blocks in order, as the ramp deck
    of the seed draws them, so that each kept cell carries exactly the shifts
    of the mismatch run.
    """
    suffix = suffix or f"s{seed}"
    lines, _ = mismatched(blocks, seed, suffix)
    segments = cell_segments(lines)
    missing = [cell for cell in keep if f"{cell}_{suffix}" not in segments]
    if missing:
        raise OffsetError(f"the receiver cells hold no {', '.join(missing)}")
    return [line for cell in keep for line in segments[f"{cell}_{suffix}"]], {cell: f"{cell}_{suffix}" for cell in keep}


def without_shifts(text, cell):
    """Deck text with the delvtrand of every transistor of one .subckt removed."""
    pattern = re.compile(rf"(?ims)^(\.subckt\s+{re.escape(cell)}\s.*?^\.ends[^\n]*)")
    match = pattern.search(text)
    if not match:
        raise OffsetError(f"the deck has no .subckt {cell}")
    body = re.sub(r"\s+delvtrand=\S+", "", match[1])
    return text[:match.start()] + body + text[match.end():]


def placed_offset(folder, header, blocks, seed, strobe, name):
    """Offset and hysteresis of a seed's receiver with its bias cell unshifted, as the lane holds it.

    The ramp steps are retried as in run_ramp.
    """
    log, cpu, table, _ = run_ramp(folder, header, blocks, seed, strobe, name,
                                  edit=lambda text: without_shifts(text, f"bias_s{seed}"))
    check_threshold_shift(log)
    offset, hysteresis, stuck = swept_offset(table, strobe)
    return {"offset": offset, "hysteresis": hysteresis, "stuck": stuck, "cpu": cpu}
