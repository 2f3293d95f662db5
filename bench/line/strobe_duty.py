#!/usr/bin/env python3
# =============================================================================
# strobe_duty.py : strobe duty error at each stage of the path
# =============================================================================
"""Strobe duty error at each stage, from the pads to the far spine slice.

Usage: strobe_duty.py [--corner NAME] [--work DIR] [--codes N,N,...]

The whole strobe path (bias, receiver, d2c_dqs, open gate, line, clkbuf,
dividers) is driven at its pads by a differential DQS burst through 40 ohm.
Each slice of the spine carries 6 fF*cscale on clk and clkb. The codes are
stepped in one transient while the strobe runs, and each is timed once the
edges of the previous code have left the path.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from jardq import spice, waveform  # noqa: E402

# =============================================================================
# Bench settings
# =============================================================================
PERIOD        = 200e-12
EDGE          = 25e-12      # pad source edges, 0 to 100 %
PAD_OHMS      = 40
PAD_SWING     = 0.46        # open-circuit swing, 230 mV into the 40 ohm termination
POWER_RAMP    = 100e-12
PD_RISE       = 0.3e-9
IDLE          = 2.5e-9      # both pads low while the bias settles
PREAMBLE      = 400e-12     # dqs_t low, dqs_c high
FIRST_CYCLES  = 6           # from the first edge to the first timed cycle
SETTLE_CYCLES = 4           # after a code change, the path holds about 3 at ss_wire2x
TIMED         = 4           # cycles averaged for each code
CODES         = (0, 16, 32, 48, 64, 80, 96, 112, 127)
CODE_EDGE     = 20e-12
GATE_EN_AT    = IDLE + 100e-12
BIAS_LOAD_P   = "105f"      # gates of the other 15 receivers on vbp
BIAS_LOAD_N   = "15f"       # and on vbn
SLICE_LOAD    = "6f"
SLICES        = 8
STEP          = 1e-12
PATH          = ROOT / "spice" / "dqs_path.spice"
SPINE         = ROOT / "spice" / "clock_spine.spice"

# stage, node, differential partner, inverted against dqs_t, stage that drives it
STAGES = [
    ("pad",      "dqs_t",           "dqs_c", False, None),
    ("rx_af",    "xdqs.rx_p",       "xdqs.rx_n", False, "pad"),
    ("d2c_p",    "xdqs.cm_p",       None,    False, "rx_af"),
    ("d2c_n",    "xdqs.cm_n",       None,    True,  "rx_af"),
    ("dqs_gate", "xdqs.gated",      None,    False, "d2c_n"),
    ("coarse",   "xdqs.line_mid",   None,    False, "dqs_gate"),
    ("fine",     "xdqs.line_out",   None,    False, "coarse"),
    ("clk",      "clk",             None,    False, "fine"),
    ("clkb",     "clkb",            None,    True,  "fine"),
    ("clk_far",  f"clk_l{SLICES}",  None,    False, "clk"),
    ("clkb_far", f"clkb_l{SLICES}", None,    True,  "clkb"),
]


class DutyError(Exception):
    pass


# =============================================================================
# Deck
# =============================================================================
def code_windows(codes, start):
    """(code, time the code is applied, first timed instant, next change) for each code.

    Codes change a quarter period after a rising pad edge. A timed cycle must
    end before the next change, so each code holds one cycle more than it times.
    """
    windows, timed = [], start + FIRST_CYCLES * PERIOD
    for index, code in enumerate(codes):
        change = 0.0 if index == 0 else timed - SETTLE_CYCLES * PERIOD + PERIOD / 4
        end = timed + (TIMED + 1) * PERIOD + PERIOD / 4
        windows.append((code, change, timed, end))
        timed = end - PERIOD / 4 + SETTLE_CYCLES * PERIOD
    return windows


def code_sources(windows, vdd):
    lines = []
    for bit in range(7):
        level, points = 0, ["0 0"]
        for code, change, _, _ in windows:
            new = (code >> bit) & 1
            if new != level:
                points.append(f"{change:.6g} {level * vdd:g} {change + CODE_EDGE:.6g} {new * vdd:g}")
                level = new
        lines.append(f"Vc{bit} code{bit} 0 pwl({' '.join(points)})")
    return lines


def pad_points(start, cycles, true_side):
    """PWL points of one pad: idle low, preamble, toggling, postamble low."""
    high = f"{PAD_SWING}"
    points = [(0, 0), (IDLE, 0)]
    level = 0 if true_side else 1
    points.append((IDLE + EDGE, level))
    time = start
    for _ in range(2 * cycles):
        points += [(time, level), (time + EDGE, 1 - level)]
        level = 1 - level
        time += PERIOD / 2
    points += [(time, level), (time + EDGE, 0)]
    return " ".join(f"{t:.4g} {high if v else 0}" for t, v in points)


def deck_text(header, netlist, windows, start, stop, vdd):
    lines = ["* strobe_duty: DQS burst through the whole strobe path",
             f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{PATH}"', f'.include "{SPINE}"',
             "",
             "* supply, controls and codes",
             f"Vdd vdd 0 pwl(0 0 {POWER_RAMP:g} {{vdd}})",
             f"Vpd pd_n 0 pwl(0 0 {PD_RISE:g} 0 {PD_RISE + 20e-12:g} {{vdd}})",
             f"Vgate gate_en 0 pwl(0 0 {GATE_EN_AT:g} 0 {GATE_EN_AT + 20e-12:g} {{vdd}})"]
    lines += [f"Vgf{bit} gf{bit} 0 0" for bit in range(6)]
    lines.append("Vclr gate_clr 0 0")
    lines += code_sources(windows, vdd)
    cycles = round((stop - start) / PERIOD)
    lines += ["",
              "* DQS pads through the driver impedance",
              f"Vt src_t 0 pwl({pad_points(start, cycles, True)})",
              f"Vc src_c 0 pwl({pad_points(start, cycles, False)})",
              f"Rt src_t dqs_t {{{PAD_OHMS}*rscale}}",
              f"Rc src_c dqs_c {{{PAD_OHMS}*rscale}}",
              "",
              "* bias and strobe path",
              "xbias pd_n vbp vbn vdd 0 bias",
              f"Cbias_p vbp vdd {{{BIAS_LOAD_P}*cscale}}", f"Cbias_n vbn 0 {{{BIAS_LOAD_N}*cscale}}",
              "xdqs dqs_t dqs_c gate_en gf0 gf1 gf2 gf3 gf4 gf5 gate_clr code0 code1 code2 code3 code4 code5 code6",
              "+ vbp vbn pd_n clk clkb div2 div2b div4 div4b gate_open vdd 0 dqs_path",
              "",
              "* spine with the clock pins of one bit a slice"]
    for line in ("clk", "clkb"):
        for side in ("l", "r"):
            taps = [f"{line}_{side}{index}" for index in range(1, SLICES + 1)]
            lines.append(f"xsp_{line}_{side} {line} {' '.join(taps)} 0 spine_branch")
            lines += [f"Cpin_{tap} {tap} 0 {{{SLICE_LOAD}*cscale}}" for tap in taps]
    vectors = []
    for _, node, partner, _, _ in STAGES:
        vectors.append(f"v({node})")
        if partner:
            vectors.append(f"v({partner})")
    # The deck powers up from zero, because the latches and the bias start-up
    # give no operating point in one step.
    lines += ["", f".tran {STEP:g} {stop:g} 0 {STEP:g} uic", ".control", waveform.WRDATA_SETUP,
              "save " + " ".join(vectors), "run",
              f"wrdata duty.txt {' '.join(vectors)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


# =============================================================================
# Measurement
# =============================================================================
def high_times(waves, node, partner, inverted, vdd, after, before):
    """Mean high time of the true phase over the timed cycles of one code."""
    time = waves["time"]
    if partner:
        signal, level = waves[f"v({node})"] - waves[f"v({partner})"], 0.0
    else:
        signal, level = waves[f"v({node})"], vdd / 2
    if inverted:
        signal = -signal if partner else vdd - signal
    rise = waveform.crossings(time, signal, level, 1)
    fall = waveform.crossings(time, signal, level, -1)
    highs = []
    for edge in rise[rise > after]:
        later = fall[fall > edge]
        if later.size == 0 or later[0] > before or len(highs) == TIMED:
            break
        highs.append(later[0] - edge)
    if len(highs) < TIMED:
        raise DutyError(f"{node} made {len(highs)} whole cycles from {after * 1e12:.0f} ps, {TIMED} needed")
    return float(np.mean(highs))


def far_phase(waves, vdd, after, before):
    """Far-slice clkb rise less clk rise less half a period, mean of the timed cycles."""
    time = waves["time"]
    clk_rise = waveform.crossings(time, waves[f"v(clk_l{SLICES})"], vdd / 2, 1)
    clkb_rise = waveform.crossings(time, waves[f"v(clkb_l{SLICES})"], vdd / 2, 1)
    skews = []
    for edge in clk_rise[clk_rise > after]:
        later = clkb_rise[clkb_rise > edge]
        if later.size == 0 or later[0] > before or len(skews) == TIMED:
            break
        skews.append(later[0] - edge - PERIOD / 2)
    if len(skews) < TIMED:
        raise DutyError(f"clk at the far slice made {len(skews)} timed edges, {TIMED} needed")
    return float(np.mean(skews))


def code_errors(waves, vdd, after, before):
    """Duty error of every stage and the far phase, in ps."""
    errors = {}
    for name, node, partner, inverted, _ in STAGES:
        errors[name] = (high_times(waves, node, partner, inverted, vdd, after, before) - PERIOD / 2) * 1e12
    errors["far_phase"] = far_phase(waves, vdd, after, before) * 1e12
    return errors


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits file (default $SIGNOFF_CORNER or tt)")
    parser.add_argument("--work", help="run folder (default build/line/strobe_duty/CORNER)")
    parser.add_argument("--codes", default=",".join(str(code) for code in CODES),
                        help="dqs_code values, 0 to 127, comma separated")
    options = parser.parse_args(arguments)
    try:
        codes = [int(word) for word in options.codes.split(",")]
    except ValueError:
        raise DutyError(f"unparsed code list {options.codes!r}") from None
    if not codes or not all(0 <= code < 128 for code in codes):
        raise DutyError(f"codes must lie in 0 to 127, got {options.codes!r}")

    this = spice.corner(options.corner)
    folder = Path(options.work or ROOT / "build" / "line" / "strobe_duty" / this.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (PATH, SPINE):
        if not path.is_file():
            raise DutyError(f"{path} is missing")
    header, netlist = spice.prepare(folder, this, cells=spice.LEAVES)

    start = IDLE + PREAMBLE
    windows = code_windows(codes, start)
    stop = windows[-1][3] + PERIOD
    deck = folder / "strobe_duty.cir"
    deck.write_text(deck_text(header, netlist, windows, start, stop, this.vdd))
    _, cpu = spice.run_timed(deck, folder)
    waves = waveform.read_wrdata(folder / "duty.txt", stop=stop)
    found = [(code, code_errors(waves, this.vdd, timed, end)) for code, _, timed, end in windows]

    print(f"strobe_duty at {this.name}, code {codes[0]}: high time of the true phase less half a period")
    first = found[0][1]
    for name, _, _, _, source in STAGES:
        added = f"   added {first[name] - first[source]:+.2f}" if source else ""
        print(f"{name + '_duty_ps':<22s} = {first[name]:.2f}{added}")
    print(f"{'far_clkb_phase_ps':<22s} = {first['far_phase']:.2f}")

    columns = ("d2c_p", "dqs_gate", "coarse", "fine", "clk", "clkb_far", "far_phase")
    print(f"\nduty error in ps by code, far_phase is clkb less clk at slice {SLICES} less half a period")
    print(f"{'code':>5s}" + "".join(f"{name:>11s}" for name in columns))
    for code, errors in found:
        print(f"{code:5d}" + "".join(f"{errors[name]:11.2f}" for name in columns))
    phases = np.array([errors["far_phase"] for _, errors in found])
    print(f"\n{'far_phase_min_ps':<22s} = {phases.min():.2f}")
    print(f"{'far_phase_max_ps':<22s} = {phases.max():.2f}")
    print(f"{'codes':<22s} = {len(found)}")
    print(f"{'cpu_s':<22s} = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (DutyError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"strobe_duty.py: {error}")
