# =============================================================================
# linemismatch.py : mismatch decks of the strobe line and samplers
# =============================================================================
"""Threshold mismatch on the strobe line, clkbuf and the sampler.

A part is one seed: renamed copies of dly_coarse, dly_fine and clkbuf (or of
the sampler) whose transistors carry delvtrand from mismatch.mismatched. The
same seed gives the same part in every deck, and seed None is the nominal
part under the same renaming.
"""

from pathlib import Path

import numpy as np

from . import mismatch, spice, waveform
from .blocks import FIRST_EDGE, SLICE_LOAD, SLICES, SPINE_C, UI, BlockError, edge_pair, toggles
from .clocking import FINE_UNDECIDED, MAX_UNDECIDED, ClockingError, deck_start, driven, flip_point

# =============================================================================
# Settings
# =============================================================================
LINE_CELLS      = ["dly_coarse", "dly_fine", "clkbuf"]
SAMPLER_CELLS   = ["sampler"]
LINE_FIRST_SEED = 301
SAMPLER_FIRST_SEED = 201        # the first eight are the link model's sampler parts
CODES           = 128
FINE_CODES      = 8
TAPS            = CODES // FINE_CODES
LINE_STEP       = 1e-12
DRIVER_FINS     = 4
LINE_LOAD       = SLICES * (SLICE_LOAD + SPINE_C)

DUTY_PERIOD     = 200e-12
DUTY_EDGE       = 20e-12
DUTY_START      = 10e-12
DUTY_SOURCE_OHMS = 100
DUTY_CYCLES     = 6
DUTY_TIMED      = (2, 4)        # first and last timed cycle, whose clkb rise lands before the stop
DUTY_STEP       = 1e-12
SPINE_PIN_LOAD  = "6f"

APERTURE_PERIOD = 200e-12
APERTURE_INSERTION = 12e-12
APERTURE_SPAN   = (-6e-12, 21e-12)
APERTURE_COARSE = 1.5e-12
APERTURE_REACH  = 1.5e-12       # fine sweep each side of the nominal flip
APERTURE_FINE   = 0.25e-12
APERTURE_STEP   = 0.5e-12


class LineMismatchError(Exception):
    pass


# =============================================================================
# Seeds and parts
# =============================================================================
def seeds(first, count):
    """count consecutive seeds from first."""
    if count < 1:
        raise LineMismatchError(f"a run needs at least one seed, got {count}")
    return list(range(first, first + count))


def tag(seed):
    return "nominal" if seed is None else f"s{seed}"


def part_cells(netlist, cells):
    """The named leaf cells of a netlist, ready for mismatch.mismatched."""
    try:
        return mismatch.subcircuits(mismatch.flatten(netlist), cells)
    except mismatch.OffsetError as error:
        raise LineMismatchError(str(error)) from None


def part_copy(cells, seed):
    """Renamed copies of the cells for one part, and how many transistors were shifted."""
    try:
        return mismatch.mismatched(cells, seed, tag(seed))
    except mismatch.OffsetError as error:
        raise LineMismatchError(str(error)) from None


def worst(values):
    """(value, index) of the largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LineMismatchError("no finite values to take the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


# =============================================================================
# Threshold check
# =============================================================================
def threshold_check(folder, this):
    """Shift that delvtrand=mismatch.CHECK_SHIFT gives one fin at this corner, in volts."""
    folder = Path(folder).resolve()
    header, _ = spice.prepare(folder, this, cells=[])
    deck = folder / "vth_check.cir"
    deck.write_text("\n".join([
        "* delvtrand check", f'.include "{header}"', "Vcheck gcheck 0 0.35",
        "Ncheck0 gcheck gcheck 0 0 nmos_lvt l=20n nfin=1",
        f"Ncheck1 gcheck gcheck 0 0 nmos_lvt l=20n nfin=1 delvtrand={mismatch.CHECK_SHIFT}",
        ".control", "op", "print @ncheck0[vth] @ncheck1[vth]", ".endc", ".end", ""]))
    log = spice.run(deck, folder)
    try:
        return mismatch.check_threshold_shift(log)
    except mismatch.OffsetError as error:
        raise LineMismatchError(str(error)) from None


# =============================================================================
# Running a deck
# =============================================================================
def simulate(folder, name, lines, saved, stop, step):
    """Transient to stop from the control block; the log and the waveforms."""
    folder = Path(folder)
    table = folder / f"{name}_wave.txt"
    lines = lines + [".control", waveform.WRDATA_SETUP, f"save {' '.join(saved)}",
                     f"tran {step:g} {stop:.6e} 0 {step:g}",
                     f"wrdata {table.name} " + " ".join(saved), ".endc", ".end", ""]
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join(lines))
    if table.exists():
        table.unlink()
    log = spice.run(deck, folder)
    return log, waveform.read_wrdata(table, stop=stop)


# =============================================================================
# Line codes and steps
# =============================================================================
def line_codes(nominal=False):
    """Codes run for a part: every coarse tap at fine 0 and every fine code of tap 0.

    The nominal part also runs the last fine code of every tap, so that its
    carries are measured both ways and the fine span of each tap is known.
    """
    codes = set(range(FINE_CODES)) | {FINE_CODES * tap for tap in range(TAPS)}
    if nominal:
        codes |= {FINE_CODES * tap + FINE_CODES - 1 for tap in range(TAPS - 1)}
    return sorted(codes)


def composed_table(delays):
    """Delay of all 128 codes from tap k at fine 0 and the fine codes of tap 0."""
    need = line_codes()
    missing = [code for code in need if code not in delays]
    if missing:
        raise LineMismatchError(f"line codes {missing} were not measured")
    values = np.array([delays[code] for code in need], float)
    if not np.all(np.isfinite(values)):
        raise LineMismatchError("a line delay is not finite")
    fine = np.array([delays[code] - delays[0] for code in range(FINE_CODES)])
    taps = np.array([delays[FINE_CODES * tap] for tap in range(TAPS)])
    return np.array([taps[code // FINE_CODES] + fine[code % FINE_CODES] for code in range(CODES)])


def step_figures(delays):
    """Carry and fine steps, their extremes and the reversals, from {code: delay} in seconds.

    Code 8k+f is tap k plus the fine step f of tap 0, so a carry is tap k+1
    less tap k less the fine span of tap 0.
    """
    table = composed_table(delays)
    steps = np.diff(table)
    carries = steps[FINE_CODES - 1::FINE_CODES]
    fine = steps[:FINE_CODES - 1]
    return {"carries": carries, "fine": fine,
            "carry_max": float(carries.max()), "carry_min": float(carries.min()),
            "carry_worst_code": int(FINE_CODES * (np.argmax(carries) + 1) - 1),
            "step_max": float(steps.max()), "reversals": int(np.sum(steps < 0))}


def carry_check(delays):
    """Largest difference between measured and composed carries, and the spread of the fine span over taps."""
    measured = [code for code in range(FINE_CODES - 1, CODES - 1, FINE_CODES)]
    missing = [code for code in measured if code not in delays]
    if missing:
        raise LineMismatchError(f"codes {missing} are needed for the carry check")
    composed = step_figures(delays)["carries"]
    direct = np.array([delays[code + 1] - delays[code] for code in measured])
    spans = np.array([delays[code] - delays[code - FINE_CODES + 1] for code in measured])
    return float(np.max(np.abs(direct - composed))), float(spans.max() - spans.min())


# =============================================================================
# Line decks
# =============================================================================
def line_lines(cells, seed, code):
    """Deck lines of one part at one code: 4-fin driver, line, clkbuf and its lumped spine load."""
    copy, count = part_copy(cells, seed)
    name = tag(seed)
    bits = [(code >> bit) & 1 for bit in range(7)]
    coarse = " ".join("vdd" if bits[bit] else "0" for bit in range(3, 7))
    fine = " ".join("vdd" if bits[bit] else "0" for bit in range(3))
    lines = copy + [driven("s", "drive", [(time, 1 - level) for time, level in toggles()], n=24, p=32),
                    f"Ndrvp lin drive vdd vdd pmos_lvt l=20n nfin={DRIVER_FINS}",
                    f"Ndrvn lin drive 0 0 nmos_lvt l=20n nfin={DRIVER_FINS}",
                    f"xcoarse lin {coarse} mid vdd 0 dly_coarse_{name}",
                    f"xfine mid {fine} lout vdd 0 dly_fine_{name}",
                    f"xbuf lout vdd clk clkb vdd 0 clkbuf_{name}",
                    f"Cclk clk 0 {{{LINE_LOAD:.4e}*cscale}}", f"Cclkb clkb 0 {{{LINE_LOAD:.4e}*cscale}}"]
    return lines, ["v(lin)", "v(lout)"], count


def line_code_run(folder, this, cells, seed, code, stop, step=LINE_STEP):
    """Rise and fall delay, line input to line output, of one part at one code.

    Every code is a deck of its own. Many line copies with their clkbuf
    latches in one deck found no operating point once mismatch was added,
    and one copy a deck also costs about half the CPU. A run whose edges
    have not all come out by stop is repeated once at half as long again.
    """
    folder = Path(folder)
    lines = deck_start(folder, this, f"strobe line mismatch, part {tag(seed)}, code {code}", LINE_CELLS)
    # the latches of clkbuf defeat gmin stepping, so go to source stepping at once
    lines.insert(1, ".option noopiter gminsteps=0")
    body, saved, count = line_lines(cells, seed, code)
    failure = None
    for run_stop in (stop, 1.5 * stop):
        _, waves = simulate(folder, f"line_k{code}", lines + body, saved, run_stop, step)
        try:
            return edge_pair(waves["time"], waves["v(lin)"], waves["v(lout)"], this.vdd / 2), count
        except BlockError as error:
            failure = error
    raise LineMismatchError(f"part {tag(seed)}, code {code}: {failure}")


def line_stop(delay, margin=40e-12):
    """Stop time that lets a code of the given delay finish its falling edge."""
    return FIRST_EDGE + UI + 1.1 * delay + margin


NOMINAL_TAP_GUESS  = 20e-12     # above the slowest corner's tap, for the nominal part's stops
NOMINAL_FINE_GUESS = 2.5e-12


def line_part(folder, this, cells, seed, stops, step=LINE_STEP):
    """{code: (rise, fall)} of one part, each code run to its stop, and the shifted transistors."""
    folder = Path(folder) / tag(seed)
    found, count = {}, 0
    for code, stop in stops.items():
        found[code], count = line_code_run(folder, this, cells, seed, code, stop, step)
    return found, count


def line_parts(folder, this, cells, seeds_run, step=LINE_STEP):
    """{seed: ({code: (rise, fall)}, shifted transistors)} of the nominal part and every seed.

    The nominal part runs first, its code 0 to a generous stop and the others
    to stops from generous taps. The seeds then run each code to a stop set
    by the nominal delay of that code.
    """
    folder = Path(folder)
    first, _ = line_code_run(folder / tag(None), this, cells, None, 0, 600e-12, step)
    start = 0.5 * sum(first)
    stops = {code: line_stop(start + (code // FINE_CODES) * NOMINAL_TAP_GUESS +
                             (code % FINE_CODES) * NOMINAL_FINE_GUESS)
             for code in line_codes(nominal=True) if code}
    nominal, count = line_part(folder, this, cells, None, stops, step)
    nominal[0] = first
    found = {None: (nominal, count)}
    for seed in seeds_run:
        stops = {code: line_stop(0.5 * sum(nominal[code])) for code in line_codes()}
        found[seed] = line_part(folder, this, cells, seed, stops, step)
    return found


def mean_delays(pairs):
    return {code: 0.5 * (rise + fall) for code, (rise, fall) in pairs.items()}


# =============================================================================
# clkbuf duty
# =============================================================================
def duty_lines(cells, parts):
    """Every part: 4-fin driver, dly_fine at code 0, clkbuf and the spine with pin loads."""
    lines = [f"Vsrc src 0 pulse({{vdd}} 0 {DUTY_START:g} {DUTY_EDGE:g} {DUTY_EDGE:g} "
             f"{DUTY_PERIOD / 2 - DUTY_EDGE:g} {DUTY_PERIOD:g})"]
    saved, counts = [], {}
    for seed in parts:
        copy, counts[seed] = part_copy(cells, seed)
        name = tag(seed)
        lines += copy + [f"Rsrc_{name} src drive_{name} {DUTY_SOURCE_OHMS}",
                         f"Ndrvp_{name} lin_{name} drive_{name} vdd vdd pmos_lvt l=20n nfin={DRIVER_FINS}",
                         f"Ndrvn_{name} lin_{name} drive_{name} 0 0 nmos_lvt l=20n nfin={DRIVER_FINS}",
                         f"xfine_{name} lin_{name} 0 0 0 lout_{name} vdd 0 dly_fine_{name}",
                         f"xbuf_{name} lout_{name} vdd clk_{name} clkb_{name} vdd 0 clkbuf_{name}"]
        for line in ("clk", "clkb"):
            for side in ("l", "r"):
                taps = [f"{line}_{name}_{side}{index}" for index in range(1, SLICES // 2 + 1)]
                lines.append(f"xsp_{line}_{name}_{side} {line}_{name} {' '.join(taps)} 0 spine_branch")
                lines += [f"Cpin_{pin} {pin} 0 {{{SPINE_PIN_LOAD}*cscale}}" for pin in taps]
        saved += [f"v(lout_{name})", f"v(clk_{name})", f"v(clkb_{name})"]
    return lines, saved, counts


def phase_errors(time, lout, clk, clkb, vdd, timed=DUTY_TIMED):
    """clkbuf's own and the total phase error of clkb against clk, mean of the timed cycles.

    The total is clkb's rise less clk's rise less half a period. clkbuf's own
    takes the input's high time in place of half a period, so the duty that
    reaches its input is left out. Both in seconds.
    """
    half = vdd / 2
    lout_rise = waveform.crossings(time, lout, half, +1)
    lout_fall = waveform.crossings(time, lout, half, -1)
    clk_rise = waveform.crossings(time, clk, half, +1)
    clkb_rise = waveform.crossings(time, clkb, half, +1)
    own, total = [], []
    for cycle in range(timed[0], timed[1] + 1):
        if cycle >= lout_rise.size:
            raise LineMismatchError(f"the clkbuf input made {lout_rise.size} rising edges, cycle {cycle} timed")
        start = lout_rise[cycle]
        fall = lout_fall[lout_fall > start]
        rise = clk_rise[clk_rise > start]
        if fall.size == 0 or rise.size == 0:
            raise LineMismatchError(f"no clkbuf input fall or clk rise after cycle {cycle}")
        rise_b = clkb_rise[clkb_rise > rise[0]]
        if rise_b.size == 0:
            raise LineMismatchError(f"no clkb rise after clk in cycle {cycle}")
        skew = rise_b[0] - rise[0]
        own.append(skew - (fall[0] - start))
        total.append(skew - DUTY_PERIOD / 2)
    return float(np.mean(own)), float(np.mean(total))


def duty_run(folder, this, cells, parts, step=DUTY_STEP):
    """{seed: (own, total)} phase errors of clkbuf for every part, and shifted transistors."""
    folder = Path(folder)
    if not spice.SPICE_DIR.joinpath("clock_spine.spice").is_file():
        raise LineMismatchError("spice/clock_spine.spice is missing")
    lines = deck_start(folder, this, "clkbuf duty over mismatch seeds", LINE_CELLS)
    lines.insert(1, ".option noopiter gminsteps=0")
    body, saved, counts = duty_lines(cells, parts)
    stop = DUTY_START + DUTY_CYCLES * DUTY_PERIOD
    _, waves = simulate(folder, "clkbuf_duty", lines + body, saved, stop, step)
    found = {}
    for seed in parts:
        name = tag(seed)
        found[seed] = phase_errors(waves["time"], waves[f"v(lout_{name})"], waves[f"v(clk_{name})"],
                                   waves[f"v(clkb_{name})"], this.vdd)
    return found, counts


# =============================================================================
# Sampler aperture
# =============================================================================
def aperture_lines(cells, parts, offsets, rising):
    """Every part with its own clock and data drivers; offsets[seed] are its data edges.

    As in clocking.aperture_sweep, each offset takes two clock cycles: the
    first samples the old level and the second has the data edge offset
    after the clock.
    """
    old = 0 if rising else 1
    lines, saved, counts, length = [], [], {}, None
    for seed in parts:
        points = offsets[seed]
        if length is None:
            length = len(points)
        elif len(points) != length:
            raise LineMismatchError("every part needs the same number of data edges")
        copy, counts[seed] = part_copy(cells, seed)
        name = tag(seed)
        clock, data = [(0.0, 0)], [(0.0, old)]
        for index, offset in enumerate(points):
            for cycle in (0, 1):
                edge = 200e-12 + (2 * index + cycle) * APERTURE_PERIOD
                clock += [(edge, 1), (edge + UI, 0)]
            measured = 200e-12 + (2 * index + 1) * APERTURE_PERIOD
            data += [(measured + APERTURE_INSERTION + offset, 1 - old), (measured + UI + 40e-12, old)]
        lines += copy + [driven(f"ck_{name}", f"clk_{name}", clock, n=4, p=6),
                         driven(f"dp_{name}", f"inp_{name}", data),
                         driven(f"dn_{name}", f"inn_{name}", [(time, 1 - level) for time, level in data]),
                         f"xs_{name} clk_{name} inp_{name} inn_{name} q_{name} qb_{name} vdd 0 sampler_{name}",
                         f"Cq_{name} q_{name} 0 {{1f*cscale}}", f"Cqb_{name} qb_{name} 0 {{1f*cscale}}"]
        saved += [f"v(clk_{name})", f"v(inp_{name})", f"v(inn_{name})", f"v(q_{name})"]
    stop = 200e-12 + 2 * length * APERTURE_PERIOD + 50e-12
    return lines, saved, counts, stop


def decisions(time, clk, inp, inn, q, vdd, count, rising):
    """Data less clock skew at the pins and whether the new level was taken (nan: still open)."""
    half = vdd / 2
    clock_edges = waveform.crossings(time, clk, half, +1)[1::2]
    data_edges = waveform.crossings(time, inp - inn, 0.0)[0::2]
    if clock_edges.size != count or data_edges.size != count:
        raise LineMismatchError(f"{clock_edges.size} clock and {data_edges.size} data edges where {count} were sent")
    old = 0 if rising else 1
    after = np.interp(clock_edges + 0.9 * UI, time, q)
    # a data edge right on the aperture leaves the latch balanced for a while
    took = np.where(np.abs(after - half) < 0.3 * vdd, np.nan, ((after > half) != bool(old)).astype(float))
    return data_edges - clock_edges, took


def aperture_sweep(folder, this, cells, parts, offsets, rising, name, undecided):
    """Flip point of every part for one data direction, in seconds."""
    lines = deck_start(folder, this, f"sampler aperture over mismatch seeds, {name}", SAMPLER_CELLS)
    body, saved, counts, stop = aperture_lines(cells, parts, offsets, rising)
    _, waves = simulate(folder, name, lines + body, saved, stop, APERTURE_STEP)
    flips, skews = {}, {}
    for seed in parts:
        label = tag(seed)
        skew, took = decisions(waves["time"], waves[f"v(clk_{label})"], waves[f"v(inp_{label})"],
                               waves[f"v(inn_{label})"], waves[f"v(q_{label})"], this.vdd,
                               len(offsets[seed]), rising)
        try:
            flips[seed] = flip_point(skew, took, rising, undecided_allowed=undecided)
        except ClockingError as error:
            raise LineMismatchError(f"{name}, part {label}: {error}") from None
        skews[seed] = float(np.mean(skew - np.asarray(offsets[seed])))
    return flips, skews, counts


def apertures(folder, this, cells, seeds_run):
    """{seed: (rising, falling)} sampling instants after the clock crossing, nominal part included.

    A coarse sweep of the nominal part finds each flip. Every part then gets
    a fine sweep round it, APERTURE_REACH each way, which is far wider than
    the shift that mismatch gives; a part that does not flip inside it fails.
    """
    folder = Path(folder)
    coarse = np.arange(APERTURE_SPAN[0], APERTURE_SPAN[1] + APERTURE_COARSE / 2, APERTURE_COARSE)
    parts = [None] + list(seeds_run)
    found, counts = {seed: [] for seed in parts}, {}
    for rising in (True, False):
        direction = "rise" if rising else "fall"
        flips, skews, _ = aperture_sweep(folder, this, cells, [None], {None: coarse}, rising,
                                         f"aperture_{direction}_coarse", MAX_UNDECIDED)
        centre = flips[None] - skews[None]
        fine = np.arange(-APERTURE_REACH, APERTURE_REACH + APERTURE_FINE / 2, APERTURE_FINE) + centre
        flips, _, counts = aperture_sweep(folder, this, cells, parts, {seed: fine for seed in parts}, rising,
                                          f"aperture_{direction}_fine", FINE_UNDECIDED)
        for seed in parts:
            found[seed].append(flips[seed])
    return {seed: tuple(values) for seed, values in found.items()}, counts
