#!/usr/bin/env python3
# =============================================================================
# line_mismatch.py : mismatch of the strobe line, clkbuf and sampler
# =============================================================================
"""Fixed-seed threshold mismatch of the strobe path and the samplers at one corner.

Usage: line_mismatch.py [--corner NAME] [--work DIR] [--line-seeds N] [--duty-seeds N]
                        [--offset-seeds N] [--aperture-seeds N]

Every transistor of a part carries delvtrand from a Gaussian of 15 mV for one
fin over the square root of its fins. The strobe parts (dly_coarse, dly_fine
and clkbuf) take seeds from 301 and the sampler parts from 201, so a seed is
the same part in every deck and at every corner.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from jardq import blocks, linemismatch, spice, waveform  # noqa: E402
from jardq.linemismatch import LineMismatchError, worst  # noqa: E402

# =============================================================================
# Run settings
# =============================================================================
LINE_SEEDS     = 4
DUTY_SEEDS     = 16
OFFSET_SEEDS   = 24
APERTURE_SEEDS = 6

# =============================================================================
# Budgets
# =============================================================================
STEP_LIMIT      = 3e-12         # specification row dqs_step
REVERSAL_LIMIT  = 0             # specification row dqs_monotonic
DUTY_TIMING     = 1e-12         # architecture, section 5.2, clkbuf share of the strobe duty error
DUTY_BLOCK      = 2e-12         # architecture, section 3, clkbuf row
APERTURE_SHARE  = 5e-12         # architecture, section 5.2, aperture with half a strobe and half a deskew step
HALF_STROBE     = 1.65e-12
HALF_DESKEW     = 1.3e-12
APERTURE_LIMIT  = APERTURE_SHARE - HALF_STROBE - HALF_DESKEW

PS, MV = 1e12, 1e3


def cpu_now():
    return spice.CPU_BY_THREAD.get("MainThread", 0.0)


def seed_range(values):
    return f"{values[0]} to {values[-1]}" if len(values) > 1 else f"{values[0]}"


def verdict(ok):
    return "within" if ok else "OVER"


# =============================================================================
# Runs
# =============================================================================
def run_line(folder, this, count):
    header, netlist = spice.prepare(folder, this, cells=linemismatch.LINE_CELLS)
    cells = linemismatch.part_cells(netlist, linemismatch.LINE_CELLS)
    seeds = linemismatch.seeds(linemismatch.LINE_FIRST_SEED, count)
    found = linemismatch.line_parts(folder, this, cells, seeds)
    rows = {}
    for seed, (pairs, shifted) in found.items():
        delays = linemismatch.mean_delays(pairs)
        figures = linemismatch.step_figures(delays)
        skews = np.array([rise - fall for rise, fall in pairs.values()])
        figures.update({"shifted": shifted, "skew": worst(skews)[0]})
        rows[seed] = figures
    check = linemismatch.carry_check(linemismatch.mean_delays(found[None][0]))
    return seeds, rows, check


def run_duty(folder, this, count):
    header, netlist = spice.prepare(folder, this, cells=linemismatch.LINE_CELLS)
    cells = linemismatch.part_cells(netlist, linemismatch.LINE_CELLS)
    seeds = linemismatch.seeds(linemismatch.LINE_FIRST_SEED, count)
    found, counts = linemismatch.duty_run(folder, this, cells, [None] + seeds)
    return seeds, found, counts


def run_sampler(folder, this, offset_count, aperture_count):
    header, netlist = spice.prepare(folder, this, cells=linemismatch.SAMPLER_CELLS)
    cells = linemismatch.part_cells(netlist, linemismatch.SAMPLER_CELLS)
    offset_seeds = linemismatch.seeds(linemismatch.SAMPLER_FIRST_SEED, offset_count)
    aperture_seeds = linemismatch.seeds(linemismatch.SAMPLER_FIRST_SEED, aperture_count)
    offsets = blocks.sampler_offsets(folder, this, offset_seeds)
    found, counts = linemismatch.apertures(folder, this, cells, aperture_seeds)
    return offset_seeds, offsets, aperture_seeds, found, counts


# =============================================================================
# Report
# =============================================================================
def print_line(this, rows, check):
    print(f"\nstrobe line, line input to line output, mean of both edges, at {this.name}")
    print(f"{'part':>8s}{'carry min':>11s}{'carry max':>11s}{'at code':>9s}{'max step':>10s}"
          f"{'reversals':>11s}{'rise-fall':>11s}{'shifted':>9s}")
    for seed, row in rows.items():
        print(f"{linemismatch.tag(seed):>8s}{row['carry_min'] * PS:11.3f}{row['carry_max'] * PS:11.3f}"
              f"{row['carry_worst_code']:>6d}>{row['carry_worst_code'] + 1:<3d}{row['step_max'] * PS:9.3f}"
              f"{row['reversals']:11d}{row['skew'] * PS:11.3f}{row['shifted']:9d}")
    print(f"nominal carries measured less composed, largest: {check[0] * PS:.3f} ps; "
          f"fine span spread over taps: {check[1] * PS:.3f} ps")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits file (default $SIGNOFF_CORNER or tt)")
    parser.add_argument("--work", help="run folder (default build/line_mismatch/CORNER)")
    parser.add_argument("--line-seeds", type=int, default=LINE_SEEDS, help=f"line parts (default {LINE_SEEDS})")
    parser.add_argument("--duty-seeds", type=int, default=DUTY_SEEDS, help=f"clkbuf parts (default {DUTY_SEEDS})")
    parser.add_argument("--offset-seeds", type=int, default=OFFSET_SEEDS,
                        help=f"sampler parts for the offset (default {OFFSET_SEEDS})")
    parser.add_argument("--aperture-seeds", type=int, default=APERTURE_SEEDS,
                        help=f"sampler parts for the aperture (default {APERTURE_SEEDS})")
    options = parser.parse_args(arguments)
    counts = (options.line_seeds, options.duty_seeds, options.offset_seeds, options.aperture_seeds)
    if min(counts) < 1 or max(counts) > 200:
        raise LineMismatchError(f"seed counts must lie in 1 to 200, got {counts}")

    this = spice.corner(options.corner)
    folder = Path(options.work or ROOT / "build" / "line_mismatch" / this.name).resolve()
    for part in ("check", "line", "duty", "sampler"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    if not (spice.SPICE_DIR / "clock_spine.spice").is_file():
        raise LineMismatchError(f"{spice.SPICE_DIR / 'clock_spine.spice'} is missing")

    # delvtrand check
    cpu = {}
    start = cpu_now()
    shift = linemismatch.threshold_check(folder / "check", this)

    # runs, the short ones first
    duty_seeds, duty, duty_counts = run_duty(folder / "duty", this, options.duty_seeds)
    cpu["duty"] = cpu_now() - start
    start = cpu_now()
    offset_seeds, offsets, aperture_seeds, apertures, sampler_counts = run_sampler(
        folder / "sampler", this, options.offset_seeds, options.aperture_seeds)
    cpu["sampler"] = cpu_now() - start
    start = cpu_now()
    line_seeds, line_rows, check = run_line(folder / "line", this, options.line_seeds)
    cpu["line"] = cpu_now() - start

    print(f"line_mismatch at {this.name}: delvtrand sigma {linemismatch.mismatch.SIGMA_ONE_FIN * MV:g} mV "
          f"over sqrt(nfin), {mismatch_text(shift)}")
    print_line(this, line_rows, check)

    # worst over the seeds
    seeded = [line_rows[seed] for seed in line_seeds]
    carry = max(row["carry_max"] for row in seeded)
    carry_low = min(row["carry_min"] for row in seeded)
    step = max(row["step_max"] for row in seeded)
    reversals = max(row["reversals"] for row in seeded)
    own = np.array([duty[seed][0] for seed in duty_seeds])
    total = np.array([duty[seed][1] for seed in duty_seeds])
    duty_worst, duty_index = worst(own)
    total_worst, _ = worst(total)
    offset_worst, offset_index = worst(offsets)
    nominal = apertures[None]
    shifts = np.array([[apertures[seed][edge] - nominal[edge] for edge in (0, 1)] for seed in aperture_seeds])
    shift_worst, shift_index = worst(shifts.ravel())
    window = np.array([apertures[seed][0] - apertures[seed][1] for seed in aperture_seeds])

    print(f"\nclkbuf, clkb rise less clk rise less the input's high time (own) or half a period (total)")
    print(f"{'part':>8s}{'own ps':>10s}{'total ps':>10s}")
    for seed in [None] + duty_seeds:
        print(f"{linemismatch.tag(seed):>8s}{duty[seed][0] * PS:10.3f}{duty[seed][1] * PS:10.3f}")
    print(f"\nsampler aperture, data edge after the clock crossing where the decision flips")
    print(f"{'part':>8s}{'rising':>10s}{'falling':>10s}")
    for seed in [None] + aperture_seeds:
        print(f"{linemismatch.tag(seed):>8s}{apertures[seed][0] * PS:10.3f}{apertures[seed][1] * PS:10.3f}")
    print("sampler offsets (mV): " + " ".join(f"{value * MV:.1f}" for value in offsets))

    # figures against budgets
    rows = [
        ("largest carry step (ps)", line_rows[None]["carry_max"] * PS, carry * PS,
         f"{line_seeds[int(np.argmax([r['carry_max'] for r in seeded]))]}", f"<= {STEP_LIMIT * PS:g} (dqs_step)",
         carry <= STEP_LIMIT),
        ("least carry step (ps)", line_rows[None]["carry_min"] * PS, carry_low * PS,
         f"{line_seeds[int(np.argmin([r['carry_min'] for r in seeded]))]}", ">= 0 (dqs_monotonic)", carry_low >= 0),
        ("largest step, all codes (ps)", line_rows[None]["step_max"] * PS, step * PS,
         f"{line_seeds[int(np.argmax([r['step_max'] for r in seeded]))]}", f"<= {STEP_LIMIT * PS:g} (dqs_step)",
         step <= STEP_LIMIT),
        ("reversals (codes)", line_rows[None]["reversals"], reversals,
         f"{line_seeds[int(np.argmax([r['reversals'] for r in seeded]))]}", f"<= {REVERSAL_LIMIT} (dqs_monotonic)",
         reversals <= REVERSAL_LIMIT),
        ("clkbuf duty error (ps)", duty[None][0] * PS, duty_worst * PS, f"{duty_seeds[duty_index]}",
         f"<= {DUTY_TIMING * PS:g} (5.2), <= {DUTY_BLOCK * PS:g} (3)", abs(duty_worst) <= DUTY_TIMING),
        ("sampler offset (mV)", None, offset_worst * MV, f"{offset_seeds[offset_index]}",
         "no own line (5.1)", None),
        ("sampler aperture shift (ps)", 0.0, shift_worst * PS, f"{aperture_seeds[shift_index // 2]}",
         f"<= {APERTURE_LIMIT * PS:.2f} (5.2)", abs(shift_worst) <= APERTURE_LIMIT),
    ]
    print(f"\nworst over the seeds against the budgets, at {this.name}")
    print(f"{'figure':<32s}{'nominal':>9s}{'worst':>9s}{'seed':>6s}  {'budget':<30s}verdict")
    for name, nominal_value, value, seed, budget, ok in rows:
        text = "-" if ok is None else verdict(ok)
        shown = f"{'-':>9s}" if nominal_value is None else f"{nominal_value:9.3f}"
        print(f"{name:<32s}{shown}{value:9.3f}{seed:>6s}  {budget:<30s}{text}")

    print()
    figures = {
        "carry_max_ps": carry * PS, "carry_min_ps": carry_low * PS, "max_step_ps": step * PS,
        "reversals": reversals, "clkbuf_duty_ps": duty_worst * PS, "clkbuf_duty_total_ps": total_worst * PS,
        "clkbuf_duty_block_within": int(abs(duty_worst) <= DUTY_BLOCK),
        "sampler_offset_mv": offset_worst * MV,
        "sampler_offset_step_mv": 2 * blocks.OFFSET_SPAN / (blocks.OFFSET_CYCLES - 1) * MV,
        "aperture_shift_ps": shift_worst * PS, "aperture_window_ps": worst(window)[0] * PS,
        "aperture_nominal_rise_ps": nominal[0] * PS, "aperture_nominal_fall_ps": nominal[1] * PS,
        "line_samples": len(line_seeds), "duty_samples": len(duty_seeds),
        "offset_samples": len(offset_seeds), "aperture_samples": len(aperture_seeds),
        "nominal_carry_max_ps": line_rows[None]["carry_max"] * PS, "nominal_carry_check_ps": check[0] * PS,
        "nominal_clkbuf_duty_ps": duty[None][0] * PS, "nominal_clkbuf_duty_total_ps": duty[None][1] * PS,
    }
    figures.update({f"worst_seed_{name}": int(seed) for name, seed in (
        ("carry_max", rows[0][3]), ("carry_min", rows[1][3]), ("max_step", rows[2][3]), ("reversals", rows[3][3]),
        ("clkbuf_duty", rows[4][3]), ("sampler_offset", rows[5][3]), ("aperture_shift", rows[6][3]))})
    for name, value in figures.items():
        print(f"{name:<26s} = {value:.3f}" if isinstance(value, float) else f"{name:<26s} = {value}")
    print(f"{'line_seeds':<26s} = {seed_range(line_seeds)}")
    print(f"{'duty_seeds':<26s} = {seed_range(duty_seeds)}")
    print(f"{'offset_seeds':<26s} = {seed_range(offset_seeds)}")
    print(f"{'aperture_seeds':<26s} = {seed_range(aperture_seeds)}")
    for name, seconds in cpu.items():
        print(f"{'cpu_' + name + '_s':<26s} = {seconds:.1f}")
    print(f"{'cpu_s':<26s} = {sum(cpu.values()):.1f}")
    failed = [name for name, *_, ok in rows if ok is False]
    print(f"over budget: {', '.join(failed)}" if failed else "every figure with a budget is within it")
    return 1 if failed else 0


def mismatch_text(shift):
    return f"delvtrand of {linemismatch.mismatch.CHECK_SHIFT * MV:g} mV moved one fin by {shift * MV:.2f} mV"


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LineMismatchError, blocks.BlockError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"line_mismatch.py: {error}")
