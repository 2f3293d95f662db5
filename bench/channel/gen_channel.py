#!/usr/bin/env python3
# =============================================================================
# gen_channel.py : coupled RLGC ladder of the package trace
# =============================================================================
"""Write bench/channel/channel.spice, the coupled package trace of the benches.

Usage: gen_channel.py [--out FILE] [--plot PNG]

The ladder is tuned here on its own frequency response, section by section,
so that the written deck meets the loss, crosstalk and skew targets below.
--plot runs ngspice .ac on the written deck and draws |S21| and FEXT.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
from jardq.waveform import WRDATA_SETUP  # noqa: E402
DECK = ROOT / "bench" / "channel" / "channel.spice"

# =============================================================================
# Targets
# =============================================================================
# Forty sections of 0.3 mm keep |S21| within 0.1 dB and the step delay within
# 0.1 ps of a 320-section ladder up to 20 GHz; thirty already lose 0.2 dB there.
LENGTH_MM        = 12.0       # DQ trace
SECTIONS         = 40         # DQ ladder sections
Z0_OHM           = 40.0       # |Z0| at LOSS_FREQ_HZ
DELAY_PS_PER_MM  = 6.5        # lossless limit (effective permittivity 3.8)
LOSS_DB          = 4.0        # insertion loss between the pads, 40 ohm ports
LOSS_FREQ_HZ     = 5e9
DIELECTRIC_DB    = 0.4        # part of LOSS_DB taken by the dielectric
RDC_OHM_PER_MM   = 0.125
FEXT_DB          = -26.0      # from each neighbour into the victim
CAP_OVER_IND     = 0.3        # capacitive over inductive coupling coefficient
DQS_SKEW_PS      = 20.0       # DQ delay less DQS delay
PORT_OHM         = 40.0
EDGE_PS          = 25.0       # 10-90 edge of the delay measurement

# Skin branches one per factor 6 from 20 MHz keep R(f) within 3 % of its
# square-root law from 0.1 to 40 GHz. Dielectric branches one per factor 5.
SKIN_CORNERS_HZ       = tuple(20e6 * 6 ** k for k in range(5))
DIELECTRIC_CORNERS_HZ = tuple(0.5e9 * 5 ** k for k in range(4))

FIT_BAND_HZ       = (1e8, 4e10)
DIELECTRIC_BAND_HZ = (1e9, 4e10)
MAX_SECTION_PS    = 2.5       # 1/(20 f) at 20 GHz


class ChannelError(Exception):
    pass


# =============================================================================
# Checks on the targets
# =============================================================================
def check_targets():
    problems = []
    if not 1.0 <= LENGTH_MM <= 100.0:
        problems.append(f"LENGTH_MM = {LENGTH_MM} is outside 1 to 100")
    if not isinstance(SECTIONS, int) or SECTIONS < 10:
        problems.append(f"SECTIONS = {SECTIONS!r} must be an integer of 10 or more")
    elif LENGTH_MM * DELAY_PS_PER_MM / SECTIONS > MAX_SECTION_PS:
        problems.append(f"SECTIONS = {SECTIONS} gives sections longer than {MAX_SECTION_PS} ps")
    if not 10.0 <= Z0_OHM <= 150.0:
        problems.append(f"Z0_OHM = {Z0_OHM} is outside 10 to 150")
    if not 3.0 <= DELAY_PS_PER_MM <= 15.0:
        problems.append(f"DELAY_PS_PER_MM = {DELAY_PS_PER_MM} is outside 3 to 15")
    if not 0.5 <= LOSS_DB <= 20.0:
        problems.append(f"LOSS_DB = {LOSS_DB} is outside 0.5 to 20")
    if not 0.0 <= DIELECTRIC_DB < 0.5 * LOSS_DB:
        problems.append(f"DIELECTRIC_DB = {DIELECTRIC_DB} must be at least 0 and under half of LOSS_DB")
    if not 1e8 <= LOSS_FREQ_HZ <= 2e10:
        problems.append(f"LOSS_FREQ_HZ = {LOSS_FREQ_HZ} is outside 0.1 to 20 GHz")
    if not 0.0 <= RDC_OHM_PER_MM * LENGTH_MM <= 0.1 * PORT_OHM:
        problems.append(f"RDC_OHM_PER_MM = {RDC_OHM_PER_MM} gives over a tenth of the port resistance")
    if not -50.0 <= FEXT_DB <= -12.0:
        problems.append(f"FEXT_DB = {FEXT_DB} is outside -50 to -12")
    if not 0.0 <= CAP_OVER_IND < 0.9:
        problems.append(f"CAP_OVER_IND = {CAP_OVER_IND} is outside 0 to 0.9")
    if not 0.0 <= DQS_SKEW_PS <= 0.6 * LENGTH_MM * DELAY_PS_PER_MM:
        problems.append(f"DQS_SKEW_PS = {DQS_SKEW_PS} is negative or beyond 60 % of the trace delay")
    if PORT_OHM <= 0 or not 5.0 <= EDGE_PS <= 100.0:
        problems.append("PORT_OHM must be positive and EDGE_PS within 5 to 100")
    for name, corners in (("SKIN_CORNERS_HZ", SKIN_CORNERS_HZ), ("DIELECTRIC_CORNERS_HZ", DIELECTRIC_CORNERS_HZ)):
        if len(corners) < 2 or any(b <= a for a, b in zip(corners, corners[1:])) or corners[0] <= 0:
            problems.append(f"{name} must hold two or more rising positive frequencies")
    if problems:
        raise ChannelError("; ".join(problems))


# =============================================================================
# Branch fits
# =============================================================================
def nonnegative_fit(matrix, target):
    """Least squares with every weight at zero or above (Lawson and Hanson)."""
    count = matrix.shape[1]
    active = np.zeros(count, bool)
    weights = np.zeros(count)
    gradient = matrix.T @ (target - matrix @ weights)
    for _ in range(10 * count):
        if active.all() or gradient[~active].max() <= 1e-12 * np.abs(gradient).max():
            break
        active[np.argmax(np.where(active, -np.inf, gradient))] = True
        while True:
            trial = np.zeros(count)
            trial[active] = np.linalg.lstsq(matrix[:, active], target, rcond=None)[0]
            if trial[active].min() > 0:
                weights = trial
                break
            falling = active & (trial <= 0)
            step = np.min(weights[falling] / (weights[falling] - trial[falling]))
            weights = weights + step * (trial - weights)
            active = weights > 0
        gradient = matrix.T @ (target - matrix @ weights)
    return weights


def branch_weights(corners, exponent, band):
    """Weights w_k so that sum w_k x^2/(1+x^2), x = f/f_k, follows (f/LOSS_FREQ_HZ)^exponent."""
    frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), 400)
    ratio = frequency[:, None] / np.asarray(corners)[None, :]
    shape = ratio ** 2 / (1 + ratio ** 2)
    target = (frequency / LOSS_FREQ_HZ) ** exponent
    weights = nonnegative_fit(shape / target[:, None], np.ones_like(target))
    error = np.abs(shape @ weights / target - 1).max()
    if error > 0.05:
        raise ChannelError(f"branch fit is off by {100 * error:.1f} % over {band[0]:.3g} to {band[1]:.3g} Hz")
    return weights


# =============================================================================
# Ladder values
# =============================================================================
@dataclass(frozen=True)
class Section:
    """Element values of one section of one trace."""
    lines:      int
    rdc:        float
    inductance: float
    skin_r:     tuple
    skin_l:     tuple
    c_ground:   tuple    # per line, so that every line sees the same total
    c_mutual:   float
    k_mutual:   float
    diel_r:     tuple
    diel_c:     tuple


@dataclass(frozen=True)
class Trace:
    """Per-millimetre description from which sections are cut."""
    z0_lossless:  float
    skin_at_loss: float     # ohm/mm at LOSS_FREQ_HZ
    g_at_loss:    float     # S/mm at LOSS_FREQ_HZ
    k_inductive:  float
    skin_weights: tuple
    diel_weights: tuple

    def section(self, lines, length_mm, count):
        step = length_mm / count
        delay = DELAY_PS_PER_MM * 1e-12
        inductance = self.z0_lossless * delay * step
        capacitance = delay / self.z0_lossless * step
        c_mutual = CAP_OVER_IND * self.k_inductive * capacitance
        neighbours = [(index > 0) + (index < lines - 1) for index in range(lines)]
        skin_r = tuple(self.skin_at_loss * step * weight for weight in self.skin_weights)
        skin_l = tuple(r / (2 * math.pi * corner) for r, corner in zip(skin_r, SKIN_CORNERS_HZ))
        conductance = tuple(self.g_at_loss * step * weight for weight in self.diel_weights)
        diel_r = tuple(1 / g for g in conductance)
        diel_c = tuple(g / (2 * math.pi * corner) for g, corner in zip(conductance, DIELECTRIC_CORNERS_HZ))
        c_ground = tuple(capacitance - n * c_mutual for n in neighbours)
        if min(c_ground) <= 0:
            raise ChannelError("the coupling capacitance exceeds the line capacitance")
        return Section(lines, RDC_OHM_PER_MM * step, inductance, skin_r, skin_l, c_ground, c_mutual,
                       self.k_inductive, diel_r, diel_c)

    def z0(self, frequency):
        """|Z0| of one line per unit length, neighbours ignored."""
        part = self.section(1, 1.0, 1)
        omega = 2j * math.pi * frequency
        series = part.rdc + omega * part.inductance + sum(
            r * omega * l / (r + omega * l) for r, l in zip(part.skin_r, part.skin_l))
        shunt = omega * part.c_ground[0] + sum(
            omega * c / (1 + omega * r * c) for r, c in zip(part.diel_r, part.diel_c))
        return abs(np.sqrt(series / shunt))


# =============================================================================
# Frequency response
# =============================================================================
def section_matrices(part, frequency):
    """Series impedance and shunt admittance matrices, shape (F, n, n)."""
    omega = 2j * math.pi * np.asarray(frequency, float)[:, None, None]
    lines = part.lines
    eye = np.eye(lines)
    neighbour = np.eye(lines, k=1) + np.eye(lines, k=-1)
    skin = sum(r * omega * l / (r + omega * l) for r, l in zip(part.skin_r, part.skin_l))
    loss = sum(omega * c / (1 + omega * r * c) for r, c in zip(part.diel_r, part.diel_c))
    series = (part.rdc + skin + omega * part.inductance) * eye + omega * part.k_mutual * part.inductance * neighbour
    degree = np.diag(neighbour.sum(axis=1))
    shunt = omega * (np.diag(part.c_ground) + part.c_mutual * (degree - neighbour)) + loss * eye
    return series, shunt


def ladder_abcd(part, count, frequency):
    series, shunt = section_matrices(part, frequency)
    lines = part.lines
    unit = np.broadcast_to(np.eye(lines), series.shape)
    zero = np.zeros_like(series)
    half = np.block([[unit, zero], [shunt / 2, unit]])
    middle = np.block([[unit, series], [zero, unit]])
    return np.linalg.matrix_power(half @ middle @ half, count)


def far_end(part, count, frequency, drive):
    """Far-end voltages for source voltages drive (one per line), 40 ohm ports."""
    chain = ladder_abcd(part, count, frequency)
    lines = part.lines
    a, b = chain[:, :lines, :lines], chain[:, :lines, lines:]
    c, d = chain[:, lines:, :lines], chain[:, lines:, lines:]
    load = 1.0 / PORT_OHM
    system = (a + b * load) + PORT_OHM * (c + d * load)
    source = np.broadcast_to(np.asarray(drive, complex), (len(frequency), lines))
    return np.linalg.solve(system, source[..., None])[..., 0]


def gain_db(part, count, frequency, driven, observed):
    drive = np.zeros(part.lines)
    drive[driven] = 1.0
    return 20 * np.log10(np.abs(2 * far_end(part, count, frequency, drive)[:, observed]))


def step_delay(part, count, drive, observed):
    """50 % delay of a step with EDGE_PS 10-90 edges, from the ladder response.

    The step is half of a square wave of 128 ns, because the skin-effect tail
    of a shorter period still moves the crossing by tenths of a picosecond.
    """
    period, bins = 128e-9, 16385
    frequency = np.arange(bins) / period
    ramp = EDGE_PS * 1e-12 / 0.8
    start, width = 0.5e-9, period / 2
    spectrum = width * np.sinc(frequency * width) * np.sinc(frequency * ramp) * \
        np.exp(-2j * math.pi * frequency * (start + width / 2)) / period
    response = far_end(part, count, frequency, drive) @ np.asarray(observed, float)
    final = abs(response[0])
    if final == 0:
        raise ChannelError("the ladder passes no DC")
    weights = spectrum * response / final

    def settled(time):
        phase = np.exp(2j * math.pi * np.outer(time, frequency))
        return 2 * (phase @ weights).real - weights[0].real

    # Coarse samples up to 128 GHz, then the crossing on a fine grid between two of them
    points = 2 * (bins - 1)
    coarse = np.fft.irfft(points * weights, n=points)
    step = period / points
    rising = np.nonzero((coarse[1:] >= 0.5) & (coarse[:-1] < 0.5))[0]
    if rising.size == 0 or rising[0] * step > start + width:
        raise ChannelError("the step response never reaches half of its final value")
    fine = rising[0] * step + np.linspace(-step, 2 * step, 301)
    values = settled(fine)
    index = int(np.nonzero((values[1:] >= 0.5) & (values[:-1] < 0.5))[0][0])
    cross = fine[index] + (0.5 - values[index]) * (fine[1] - fine[0]) / (values[index + 1] - values[index])
    return cross - start


# =============================================================================
# Tuning
# =============================================================================
def bisect(function, low, high, target, count=45):
    """x in [low, high] with function(x) = target, function rising in x."""
    if not function(low) <= target <= function(high):
        raise ChannelError(f"target {target:g} is outside {function(low):g} to {function(high):g}")
    for _ in range(count):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def secant(function, first, second, target, tolerance, count=20):
    """x with function(x) = target for a smooth, nearly linear function."""
    low, high = function(first) - target, function(second) - target
    for _ in range(count):
        if high == low:
            break
        first, second = second, second - high * (second - first) / (high - low)
        low, high = high, function(second) - target
        if abs(high) < tolerance:
            return second
    raise ChannelError(f"no solution near {second:g}: still {high:g} from the target")


def tune():
    check_targets()
    at_loss = np.array([LOSS_FREQ_HZ])

    # Dielectric attenuation G Z0 / 2 sets the conductance
    g_at_loss = 2 * DIELECTRIC_DB / (20 * math.log10(math.e)) / LENGTH_MM / Z0_OHM
    trace = Trace(Z0_OHM, 1.0, g_at_loss, 0.05,
                  tuple(branch_weights(SKIN_CORNERS_HZ, 0.5, FIT_BAND_HZ)),
                  tuple(branch_weights(DIELECTRIC_CORNERS_HZ, 1.0, DIELECTRIC_BAND_HZ)))

    # Impedance, loss and crosstalk pull on each other a little, so the three are repeated
    for _ in range(6):
        trace = replace(trace, z0_lossless=trace.z0_lossless * Z0_OHM / float(trace.z0(LOSS_FREQ_HZ)))

        def loss(skin):
            part = replace(trace, skin_at_loss=skin).section(3, LENGTH_MM, SECTIONS)
            return -gain_db(part, SECTIONS, at_loss, 1, 1)[0]
        trace = replace(trace, skin_at_loss=bisect(loss, 1e-6, 20.0, LOSS_DB))

        def crosstalk(k):
            part = replace(trace, k_inductive=k).section(3, LENGTH_MM, SECTIONS)
            return gain_db(part, SECTIONS, at_loss, 0, 1)[0]
        trace = replace(trace, k_inductive=bisect(crosstalk, 1e-4, 0.5, FEXT_DB))

    dq = trace.section(3, LENGTH_MM, SECTIONS)
    misses = (abs(float(trace.z0(LOSS_FREQ_HZ)) - Z0_OHM) / Z0_OHM,
              abs(gain_db(dq, SECTIONS, at_loss, 1, 1)[0] + LOSS_DB),
              abs(gain_db(dq, SECTIONS, at_loss, 0, 1)[0] - FEXT_DB))
    if max(misses) > 1e-3:
        raise ChannelError(f"tuning did not settle: Z0, loss and FEXT miss by {misses}")
    dq_delay = step_delay(dq, SECTIONS, [0, 1, 0], [0, 1, 0])

    # DQS length, with its section count fixed first so that the delay is smooth in length
    def dqs_delay(length, count):
        return step_delay(trace.section(2, length, count), count, [0.5, -0.5], [1, -1])
    guess = LENGTH_MM * (1 - DQS_SKEW_PS / dq_delay / 1e12)
    dqs_sections = max(10, round(SECTIONS * guess / LENGTH_MM))
    dqs_length = secant(lambda length: dqs_delay(length, dqs_sections), guess, 0.98 * guess,
                        dq_delay - DQS_SKEW_PS * 1e-12, 1e-16)
    return trace, dq, dqs_length, dqs_sections


# =============================================================================
# Deck
# =============================================================================
def number(value):
    return f"{value:.6g}"


def series_subckt(name, lines, part):
    ports = " ".join(lines) + " " + " ".join(f"{line}o" for line in lines)
    text = [f".subckt {name} {ports}"]
    for line in lines:
        text.append(f"R{line} {line} {line}r {number(part.rdc)}")
        text.append(f"L{line} {line}r {line}s0 {number(part.inductance)}")
        for k, (r, l) in enumerate(zip(part.skin_r, part.skin_l)):
            end = f"{line}o" if k == len(part.skin_r) - 1 else f"{line}s{k + 1}"
            text.append(f"R{line}s{k} {line}s{k} {end} {number(r)}")
            text.append(f"L{line}s{k} {line}s{k} {end} {number(l)}")
    for first, second in zip(lines, lines[1:]):
        text.append(f"K{first}{second} L{first} L{second} {number(part.k_mutual)}")

    # Second neighbours are written as uncoupled to avoid ngspice's incomplete-set warning
    for first, second in zip(lines, lines[2:]):
        text.append(f"K{first}{second} L{first} L{second} 0")
    text.append(f".ends {name}")
    return text


def shunt_subckt(name, lines, part):
    text = [f".subckt {name} {' '.join(lines)} vss weight=1"]
    for line, c_ground in zip(lines, part.c_ground):
        text.append(f"C{line} {line} vss {{{number(c_ground)}*weight}}")
        for k, (r, c) in enumerate(zip(part.diel_r, part.diel_c)):
            text.append(f"R{line}d{k} {line} {line}d{k} {{{number(r)}/weight}}")
            text.append(f"C{line}d{k} {line}d{k} vss {{{number(c)}*weight}}")
    for first, second in zip(lines, lines[1:]):
        text.append(f"C{first}{second} {first} {second} {{{number(part.c_mutual)}*weight}}")
    text.append(f".ends {name}")
    return text


def ladder_subckt(name, lines, count, ends):
    """The pi ladder: half shunts at the ports, full shunts between sections."""
    inputs = [f"{line}_in" for line in ends]
    outputs = [f"{line}_out" for line in ends]
    text = [f".subckt {name} {' '.join(inputs)} {' '.join(outputs)} vss"]
    nodes = [inputs] + [[f"{line}_{j}" for line in lines] for j in range(1, count)] + [outputs]
    for j in range(count + 1):
        weight = " weight=0.5" if j in (0, count) else ""
        text.append(f"Xshunt{j} {' '.join(nodes[j])} vss {name}_shunt{weight}")
        if j < count:
            text.append(f"Xseries{j} {' '.join(nodes[j])} {' '.join(nodes[j + 1])} {name}_series")
    text.append(f".ends {name}")
    return text


def deck(trace, dq, dqs_length, dqs_sections):
    dqs = trace.section(2, dqs_length, dqs_sections)
    rule = "* " + "=" * 77
    text = [
        rule,
        "* channel.spice : coupled package trace, DQ and DQS",
        rule,
        "* Written by bench/channel/gen_channel.py, which holds the targets. Change",
        "* them there and rerun it, because a test compares this file with its output.",
        f"* DQ is {LENGTH_MM:.3f} mm in {SECTIONS} sections and DQS {dqs_length:.3f} mm in {dqs_sections}.",
        "* Pad capacitance is not part of the ladder.",
        "",
        rule,
        "* DQ: aggressor a1, victim v, aggressor a2",
        rule,
    ]
    text += series_subckt("channel_dq_series", ["a1", "v", "a2"], dq) + [""]
    text += shunt_subckt("channel_dq_shunt", ["a1", "v", "a2"], dq) + [""]
    text += ladder_subckt("channel_dq", ["a1", "v", "a2"], SECTIONS, ["a1", "v", "a2"]) + [""]
    text += [rule, "* DQS: true t, complement c", rule]
    text += series_subckt("channel_dqs_series", ["t", "c"], dqs) + [""]
    text += shunt_subckt("channel_dqs_shunt", ["t", "c"], dqs) + [""]
    text += ladder_subckt("channel_dqs", ["t", "c"], dqs_sections, ["t", "c"])
    return "\n".join(text) + "\n"


# =============================================================================
# Figures and plot
# =============================================================================
def figures(trace, dq, dqs_length, dqs_sections):
    at = np.array([LOSS_FREQ_HZ])
    dqs = trace.section(2, dqs_length, dqs_sections)
    dq_delay = step_delay(dq, SECTIONS, [0, 1, 0], [0, 1, 0])
    return {
        "loss_db": -gain_db(dq, SECTIONS, at, 1, 1)[0],
        "fext_db": gain_db(dq, SECTIONS, at, 0, 1)[0],
        "z0_ohm": float(trace.z0(LOSS_FREQ_HZ)),
        "z0_lossless_ohm": trace.z0_lossless,
        "k_inductive": trace.k_inductive,
        "dq_delay_ps": dq_delay * 1e12,
        "dqs_delay_ps": step_delay(dqs, dqs_sections, [0.5, -0.5], [1, -1]) * 1e12,
        "dqs_length_mm": dqs_length,
        "dq_sections": SECTIONS,
        "dqs_sections": dqs_sections,
    }


AC_DECK = """* channel loss and crosstalk
.include "{deck}"
.param pad=0
Vsa1 sa1 0 dc 0 ac {a1}
Vsv  sv  0 dc 0 ac {v}
Rsa1 sa1 a1_in 40
Rsv  sv  v_in  40
Rsa2 a2_in 0 40
Rla1 a1_out 0 40
Rlv  v_out  0 40
Rla2 a2_out 0 40
Cpi v_in 0 {pad}
Cpo v_out 0 {pad}
Xdq a1_in v_in a2_in a1_out v_out a2_out 0 channel_dq
.control
{setup}
ac lin 201 0.1g 20.1g
let gain = 2 * v(v_out)
wrdata {out} real(gain) imag(gain)
.endc
.end
"""


def ac_gain(deck_path, folder, a1, v, pad):
    """Complex 2*V(v_out) from ngspice for the given drives."""
    from jardq import spice
    name = f"ac_{a1}_{v}_{'pad' if pad else 'bare'}"
    out = folder / f"{name}.txt"
    (folder / f"{name}.cir").write_text(AC_DECK.format(setup=WRDATA_SETUP, deck=deck_path, a1=a1, v=v, pad=pad, out=out.name))
    spice.run(folder / f"{name}.cir", folder)
    return read_ac(out)


def read_ac(path):
    if not Path(path).is_file():
        raise ChannelError(f"{path} is missing")
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] < 3 or rows.shape[0] < 2:
        raise ChannelError(f"{path} holds no AC table")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def plot(deck_path, png, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder.mkdir(parents=True, exist_ok=True)
    frequency, bare = ac_gain(deck_path, folder, 0, 1, 0)
    _, padded = ac_gain(deck_path, folder, 0, 1, "150f")
    _, fext = ac_gain(deck_path, folder, 1, 0, 0)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(frequency / 1e9, 20 * np.log10(np.abs(bare)), label="|S21| victim, ladder")
    axis.plot(frequency / 1e9, 20 * np.log10(np.abs(padded)), label="|S21| victim, 150 fF pads")
    axis.plot(frequency / 1e9, 20 * np.log10(np.abs(fext)), label="FEXT a1 to victim")
    axis.axvline(LOSS_FREQ_HZ / 1e9, color="grey", linewidth=0.5)
    axis.set_xlim(0, 20)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB, 40 ohm ports")
    axis.set_title("channel.spice, ngspice .ac", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": "bench/channel/gen_channel.py --plot"})
    plt.close(figure)


# =============================================================================
# Main
# =============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="write the coupled channel ladder")
    parser.add_argument("--out", type=Path, default=DECK)
    parser.add_argument("--plot", type=Path, help="PNG of |S21| and FEXT from ngspice")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "work" / "channel")
    options = parser.parse_args(argv)
    try:
        trace, dq, dqs_length, dqs_sections = tune()
        options.out.write_text(deck(trace, dq, dqs_length, dqs_sections))
        for name, value in figures(trace, dq, dqs_length, dqs_sections).items():
            print(f"{name} = {value:.6g}")
        if options.plot:
            plot(options.out.resolve(), options.plot, options.work)
    except ChannelError as error:
        sys.exit(f"gen_channel: {error}")


if __name__ == "__main__":
    main()
