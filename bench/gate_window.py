#!/usr/bin/env python3
# =============================================================================
# gate_window.py : model gate sweep against the preamble window
# =============================================================================
"""Opening of the read gate at every gate code against the preamble window.

Usage: gate_window.py [--corner NAME] [--work DIR] [--params FILE]
                      [--trained-code N --gate-lead-ps PS]

The gate line is measured at the corner with the model's opening runs. The trained
gate code and how far gate_en runs ahead of the preamble come from one cold
training of the logic on the corner's parameter file, unless both are given.
Times are referred to the DQS pads, as in the logic's real-number models.
"""

import argparse
import math
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jardq import clocking, modelbench, params, spice  # noqa: E402

# =============================================================================
# Window
# =============================================================================
PREAMBLE_PS   = 400.0            # static preamble, DQS_t low
EDGE_CLEAR_PS = 100.0            # the gate opens at least this far ahead of the first edge
WINDOW_PS     = PREAMBLE_PS - EDGE_CLEAR_PS
FINE_TAPS_MIN = 3                # passing codes in a row around the trained code
LINE_AGREE_PS = 5.0              # measured line against the parameter file


class WindowError(Exception):
    pass


# =============================================================================
# Sweep arithmetic
# =============================================================================
def opening_times(insertion_ps, line_ps, lead_ps):
    """Gate opening of every code, in ps after the preamble starts at the pads."""
    line = np.asarray(line_ps, dtype=float)
    if line.ndim != 1 or line.size == 0 or not np.all(np.isfinite(line)):
        raise WindowError("the gate line must be a finite list of code delays")
    if not (math.isfinite(insertion_ps) and math.isfinite(lead_ps)):
        raise WindowError("the gate insertion and the gate_en lead must be finite")
    return insertion_ps + (line - line[0]) - lead_ps


def inside_window(open_ps):
    """True where the gate opens inside the preamble and EDGE_CLEAR_PS ahead of the first edge."""
    open_ps = np.asarray(open_ps, dtype=float)
    return (open_ps >= 0.0) & (open_ps <= WINDOW_PS)


def run_around(passing, code):
    """Passing codes in an unbroken run that holds code; zero when code itself fails."""
    passing = [bool(value) for value in passing]
    if not 0 <= code < len(passing):
        raise WindowError(f"code {code} lies outside the {len(passing)} codes of the line")
    if not passing[code]:
        return 0
    low, high = code, code
    while low > 0 and passing[low - 1]:
        low -= 1
    while high < len(passing) - 1 and passing[high + 1]:
        high += 1
    return high - low + 1


def window_margins(open_ps):
    """Distance of one opening to the preamble start and to the late window edge, in ps."""
    return open_ps, WINDOW_PS - open_ps


def least_over_phases(line_ps, step_ps=1.0):
    """Fewest codes inside the window for any gate_en phase that the line spans."""
    line = np.asarray(line_ps, dtype=float) - float(line_ps[0])
    if line[-1] < WINDOW_PS:
        raise WindowError(f"the gate line spans {line[-1]:.1f} ps, less than the {WINDOW_PS:.0f} ps window")
    starts = np.arange(0.0, line[-1] - WINDOW_PS + step_ps / 2, step_ps)
    counts = [int(np.sum((line >= start) & (line <= start + WINDOW_PS))) for start in starts]
    return min(counts)


# =============================================================================
# Inputs
# =============================================================================
def trained_gate(arguments, parameter_file, folder):
    """Trained gate code and gate_en lead in ps, given or from one cold training."""
    given = (arguments.trained_code is not None, arguments.gate_lead_ps is not None)
    if any(given) and not all(given):
        raise WindowError("--trained-code and --gate-lead-ps go together")
    if all(given):
        return arguments.trained_code, arguments.gate_lead_ps, "given"
    training = modelbench.cold_training(parameter_file, folder / "codes.txt")
    codes = training["codes"]
    if codes["gate"] < 0 or not math.isfinite(codes["gate_lead_ps"]) or codes["gate_lead_ps"] < 0:
        raise WindowError(f"{folder / 'codes.txt'} holds no gate_code or gate_lead_ps")
    shown = parameter_file.relative_to(ROOT) if parameter_file.is_relative_to(ROOT) else parameter_file.name
    return codes["gate"], codes["gate_lead_ps"], f"cold training on {shown}"


def measured_line(folder, this):
    """Opening delay of every gate code in ps, one ngspice run at a time."""
    delays, note = clocking.gate_tap(folder / "gate", this, runner=map)
    return np.asarray(delays) * 1e12, note


def direct_runs(folder, this, codes):
    """Opening delay in ps of each code from its own run, against the line's interpolation."""
    place = folder / "direct"
    place.mkdir(exist_ok=True)
    return {code: clocking.gate_arm_run(place, this, code)[0] * 1e12 for code in codes}


# =============================================================================
# Report
# =============================================================================
def checked_codes(passing, code, size):
    """The passing codes, the trained code and one code each side of them."""
    chosen = set(np.flatnonzero(passing)) | {code}
    chosen |= {index - 1 for index in chosen} | {index + 1 for index in chosen}
    return sorted(index for index in chosen if 0 <= index < size)


def report(this, line, parameters, code, lead, source, note, direct):
    insertion = parameters["gate_insertion_ps"]
    opening = opening_times(insertion, line, lead)
    passing = inside_window(opening)
    stored = np.asarray(parameters["gate_code_ps"][:line.size])
    agreement = float(np.max(np.abs((line - line[0]) - stored)))

    print(f"corner = {this.name}")
    print(f"note: gate line {note}")
    print(f"note: trained code and lead from {source}")
    print(f"{'code':>4}  {'line_ps':>8}  {'open_ps':>8}  {'window_ps':>10}  verdict")
    for index, value in enumerate(opening):
        marker = "  trained" if index == code else ""
        verdict = "pass" if passing[index] else "fail"
        print(f"{index:>4}  {line[index] - line[0]:>8.1f}  {value:>8.1f}  {'0 to ' + format(WINDOW_PS, '.0f'):>10}  "
              f"{verdict}{marker}")

    early, late = window_margins(float(opening[code]))
    around = run_around(passing, code)
    neighbours = code > 0 and code < line.size - 1 and passing[code - 1] and passing[code + 1]
    print(f"gate_insertion_ps = {insertion:.1f}")
    print(f"gate_code_0_ps = {line[0]:.1f}")
    print(f"line_against_params_max_ps = {agreement:.1f}")
    print(f"passing_codes = {' '.join(str(index) for index in np.flatnonzero(passing)) or 'none'}")
    print(f"passing_count = {int(np.sum(passing))}")
    print(f"passing_fine_taps_around_trained = {around}")
    print(f"passing_least_any_phase = {least_over_phases(line)}")
    print(f"trained_code = {code}")
    print(f"gate_lead_ps = {lead:.1f}")
    print(f"trained_open_ps = {opening[code]:.1f}")
    print(f"margin_preamble_start_ps = {early:.1f}")
    print(f"margin_first_edge_ps = {late:.1f}")
    print(f"largest_step_ps = {float(np.max(np.diff(line))):.1f}")

    # One fine tap off each way, named as in the gate step bench
    for step in (-1, 1):
        if 0 <= code + step < line.size:
            prefix = f"step_{'minus' if step < 0 else 'plus'}_1."
            print(f"{prefix}gate_code = {code + step}")
            print(f"{prefix}open_ps = {opening[code + step]:.1f}")
            print(f"{prefix}first_edge_lead_ps = {PREAMBLE_PS - opening[code + step]:.1f}")

    # Codes near the window from their own runs
    direct_line = line.copy()
    for index, value in direct.items():
        direct_line[index] = value
    direct_passing = inside_window(opening_times(insertion, direct_line, lead))
    direct_error = max(abs(value - line[index]) for index, value in direct.items())
    print(f"{'code':>4}  {'line_ps':>8}  {'run_ps':>8}  {'open_ps':>8}  verdict")
    for index, value in direct.items():
        print(f"{index:>4}  {line[index]:>8.1f}  {value:>8.1f}  {insertion + value - line[0] - lead:>8.1f}  "
              f"{'pass' if direct_passing[index] else 'fail'}")
    print(f"direct_against_line_max_ps = {direct_error:.1f}")
    direct_around = run_around(direct_passing, code)
    print(f"direct_passing_fine_taps_around_trained = {direct_around}")
    checks = {"fine_taps": around >= FINE_TAPS_MIN, "one_tap_off_each_way": bool(neighbours),
              "line_agrees": agreement <= LINE_AGREE_PS, "fine_taps_direct": direct_around >= FINE_TAPS_MIN}
    for name, passed in checks.items():
        print(f"check_{name} = {'pass' if passed else 'fail'}")
    return [name for name, passed in checks.items() if not passed]


# =============================================================================
# Entry
# =============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits file (default $SIGNOFF_CORNER or tt)")
    parser.add_argument("--work", help="run folder (default build/gate_window/CORNER)")
    parser.add_argument("--params", help="parameter file of the logic (default tb/params/CORNER.txt)")
    parser.add_argument("--trained-code", type=int, help="trained gate code, with --gate-lead-ps")
    parser.add_argument("--gate-lead-ps", type=float, help="gate_en rise ahead of the preamble at the pads")
    arguments = parser.parse_args(argv)

    this = spice.corner(arguments.corner)
    folder = Path(arguments.work or ROOT / "build" / "gate_window" / this.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = Path(arguments.params or ROOT / "tb" / "params" / f"{this.name}.txt").resolve()
    parameters = params.read_params(parameter_file)

    code, lead, source = trained_gate(arguments, parameter_file, folder)
    thread = threading.current_thread().name
    before = spice.CPU_BY_THREAD.get(thread, 0.0)
    line, note = measured_line(folder, this)
    if not 0 <= code < line.size:
        raise WindowError(f"trained code {code} lies outside the {line.size} codes of the line")
    opening = opening_times(parameters["gate_insertion_ps"], line, lead)
    direct = direct_runs(folder, this, checked_codes(inside_window(opening), code, line.size))
    failed = report(this, line, parameters, code, lead, source, note, direct)
    print(f"cpu_ngspice_s = {spice.CPU_BY_THREAD.get(thread, 0.0) - before:.1f}")
    print(f"checks_failed = {len(failed)}")
    if failed:
        raise WindowError(f"failed {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WindowError, params.ParamsError, *modelbench.ERRORS) as error:
        sys.exit(f"gate_window.py: {error}")
