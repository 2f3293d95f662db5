# =============================================================================
# link.py : eye, budget, bathtub and sampling point of the x16 byte
# =============================================================================
"""The link model's equations, each a short function named for what it gives.

Times are in seconds and voltages in volts unless a name says otherwise. A
pulse response is sampled on a uniform grid of step dt from the start of its
pulse, so the waveform of a bit pattern is the sum of shifted copies.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import eye
from .waveform import crossings

UI = 100e-12
NOISE_SIGMAS = 14.1

# Trace skew of DQ bit i beyond DQS, ps. Bit 0 is the lane's victim.
TRACE_SKEW_PS = (20, 3, 11, 7, 15, 1, 9, 18, 5, 13, 0, 17, 8, 2, 12, 19)
BITS = len(TRACE_SKEW_PS)
SLICES = 8
LANE_BIT = 0


class ModelError(ValueError):
    pass


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value!r}")
    return value


# =============================================================================
# The byte
# =============================================================================
def bit_slice(bit):
    """(branch, slice) of DQ bit: bits 7..0 at slices 0..7 of the left branch, 8..15 of the right."""
    if isinstance(bit, bool) or not isinstance(bit, (int, np.integer)) or not 0 <= bit < BITS:
        raise ModelError(f"bit must be 0 to {BITS - 1}, not {bit!r}")
    return ("left", 7 - bit) if bit < SLICES else ("right", bit - SLICES)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [_finite("value", value) for value in values]
    if not values:
        raise ModelError("no value to take the worst of")
    return max(values, key=abs)


def q_function_inverse(probability):
    """Q such that 0.5 erfc(Q / sqrt 2) equals probability."""
    if not 0 < probability < 0.5:
        raise ModelError(f"probability must lie between 0 and 0.5, not {probability!r}")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(middle / math.sqrt(2)) > probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# =============================================================================
# Pulse response and superposition
# =============================================================================
def pulse_response(response, dt, gain, natural_hz, damping):
    """A pulse response passed through A / (1 + 2 zeta s/wn + (s/wn)^2).

    The response is padded to four times its length before the transform,
    so that the filter's tail does not wrap onto its start.
    """
    response = np.asarray(response, float)
    if response.ndim != 1 or response.size < 4 or not np.all(np.isfinite(response)):
        raise ModelError("the pulse response must be a finite array of four or more points")
    for name, value in (("dt", dt), ("natural_hz", natural_hz), ("damping", damping)):
        if not _finite(name, value) > 0:
            raise ModelError(f"{name} must be positive, not {value!r}")
    _finite("gain", gain)
    count = 4 * response.size
    frequency = np.fft.rfftfreq(count, dt)
    s = 2j * np.pi * frequency / (2 * np.pi * natural_hz)
    transfer = gain / (1 + 2 * damping * s + s * s)
    return np.fft.irfft(np.fft.rfft(response, count) * transfer, count)[:response.size]


def superpose(pulse, dt, bits, ui=UI):
    """Waveform of a bit pattern: bit k adds the pulse shifted by k UI, from the start of bit 0."""
    pulse = np.asarray(pulse, float)
    per_ui = ui / dt
    if abs(per_ui - round(per_ui)) > 1e-6 or round(per_ui) < 2:
        raise ModelError(f"the UI of {ui:.4g} s is not a whole number of steps of {dt:.4g} s")
    per_ui = int(round(per_ui))
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ModelError("bits must be a non-empty list of 0 and 1")
    impulses = np.zeros(len(bits) * per_ui)
    impulses[::per_ui] = bits
    return np.convolve(impulses, pulse)[:impulses.size]


def pattern_waveform(victim, aggressor1, aggressor2, dt, victim_bits, aggressor1_bits, aggressor2_bits, ui=UI):
    """Victim pad waveform of a burst with both aggressors, by superposition."""
    lengths = {len(victim_bits), len(aggressor1_bits), len(aggressor2_bits)}
    if len(lengths) != 1:
        raise ModelError("victim and aggressor patterns must be of equal length")
    return (superpose(victim, dt, victim_bits, ui) + superpose(aggressor1, dt, aggressor1_bits, ui) +
            superpose(aggressor2, dt, aggressor2_bits, ui))


def compress(values, saturation):
    """Output stage that saturates softly at +-saturation."""
    if not _finite("saturation", saturation) > 0:
        raise ModelError(f"saturation must be positive, not {saturation!r}")
    return saturation * np.tanh(np.asarray(values, float) / saturation)


def one_pole(values, dt, tau):
    """First-order low pass, starting at the first value."""
    values = np.asarray(values, float)
    if tau <= 0:
        return values.copy()
    factor = math.exp(-dt / tau)
    out = np.empty_like(values)
    state = values[0]
    for index, value in enumerate(values):
        state = factor * state + (1 - factor) * value
        out[index] = state
    return out


@dataclass(frozen=True)
class Limiter:
    """A limiting stage: offset, soft limit of small-signal gain and swing, one pole and a delay."""
    gain: float
    swing: float
    tau: float
    delay: float
    offset: float = 0.0

    def apply(self, values, dt):
        values = np.asarray(values, float)
        limited = compress(self.gain * (values + self.offset), self.swing)
        filtered = one_pole(limited, dt, self.tau)
        shift = int(round(self.delay / dt))
        if shift < 0:
            raise ModelError("a stage cannot have a negative delay")
        return np.concatenate([np.full(shift, filtered[0]), filtered[:filtered.size - shift]])


def transition_time(time, values, low_fraction=0.2, high_fraction=0.8):
    """Median 20 to 80 % time of the rising edges of a waveform that swings symmetrically about zero."""
    values = np.asarray(values, float)
    top = np.percentile(np.abs(values), 95)
    if top <= 0:
        raise ModelError("the waveform has no swing")
    low = crossings(time, values, -top + 2 * low_fraction * top, +1)
    high = crossings(time, values, -top + 2 * high_fraction * top, +1)
    spans = [high[high > start][0] - start for start in low if np.any(high > start)]
    if not spans:
        raise ModelError("no rising edge to time")
    return float(np.median(spans))


# =============================================================================
# Eyes
# =============================================================================
def uniform_edges(start, count, ui=UI):
    return start + ui * np.arange(count)


def superposition_eye(waveform, dt, bits, reference, skip, ui=UI):
    """Eye of a waveform of bits, folded on edges one UI apart.

    reference is the time of bit 0's edge from the start of the waveform,
    and skip leaves out the first bits while the pulse tails build up.
    """
    waveform = np.asarray(waveform, float)
    time = np.arange(waveform.size) * dt
    count = len(bits)
    edges = uniform_edges(reference, count, ui)
    keep = np.arange(count) >= skip
    keep &= (edges - ui >= time[0]) & (edges + ui <= time[-1])
    if keep.sum() < 8:
        raise ModelError("fewer than eight bits lie inside the waveform")
    return eye.eye_opening(time, waveform, edges[keep], ui, bits=list(np.asarray(bits)[keep]))


def strobe_eye(waveform, dt, bits, reference, skip, duty, ui=UI):
    """Eye folded on the strobe: even bits on clk, odd bits on clkb that rises duty late.

    Both samplers' edges are taken, so a duty error narrows the folded eye as
    it does in the lane.
    """
    waveform = np.asarray(waveform, float)
    time = np.arange(waveform.size) * dt
    count = len(bits) - len(bits) % 2
    rising = reference + 2 * ui * np.arange(count // 2)
    falling = rising + ui + duty
    first = skip + skip % 2
    pairs = slice(first // 2, None)
    rising, falling = rising[pairs], falling[pairs]
    inside = (rising - ui >= time[0]) & (falling + ui <= time[-1])
    rising, falling = rising[inside], falling[inside]
    chosen = np.asarray(bits[first:first + 2 * rising.size])
    if rising.size < 4:
        raise ModelError("fewer than four strobe cycles lie inside the waveform")
    return eye.burst_eye(time, waveform, rising, falling, ui, bits=list(chosen))


def crossing_slope(waveform, dt, level=0.0):
    """Median magnitude of the slope where the waveform crosses level, V/s."""
    waveform = np.asarray(waveform, float)
    above = waveform > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size == 0:
        raise ModelError("the waveform never crosses its level")
    return float(np.median(np.abs(waveform[change + 1] - waveform[change]) / dt))


def agreement_pct(model, transistors):
    """100 |model - transistors| / transistors."""
    model, transistors = _finite("model", model), _finite("transistors", transistors)
    if transistors == 0:
        raise ModelError("the transistor figure is zero, so no agreement can be taken")
    return 100 * abs(model - transistors) / abs(transistors)


# =============================================================================
# Budgets
# =============================================================================
@dataclass(frozen=True)
class BudgetLine:
    name: str
    value: float          # volts, or seconds in a timing budget
    note: str = ""


def budget_margin(eye_height, noise_rms, min_input, offsets, sigmas=NOISE_SIGMAS):
    """Half the vertical opening less sigmas x noise, the minimum input and every offset.

    offsets are already referred to the node of the eye; their sign does not
    matter because the worst part may have either.
    """
    for name, value in (("eye_height", eye_height), ("noise_rms", noise_rms), ("min_input", min_input)):
        _finite(name, value)
    if noise_rms < 0 or min_input < 0:
        raise ModelError("noise and minimum input cannot be negative")
    return eye_height / 2 - sigmas * noise_rms - min_input - sum(abs(_finite("offset", value)) for value in offsets)


def amplitude_budget(eye_no_crosstalk, eye_height, noise_rms, min_input, stage_offset, receiver_offset,
                     vref_error, gain, sigmas=NOISE_SIGMAS):
    """Lines of the amplitude budget at the rx_af output, and the margin.

    receiver_offset and vref_error are at the rx_af input and are multiplied
    by gain; stage_offset and min_input belong to d2c, at its input.
    """
    lines = [BudgetLine("inner eye, ISI only (half height)", eye_no_crosstalk / 2),
             BudgetLine("far-end crosstalk, two neighbours", (eye_height - eye_no_crosstalk) / 2),
             BudgetLine("VREF against the swing's midpoint, times gain", -abs(vref_error * gain)),
             BudgetLine("rx_af offset before trim, worst part, times gain", -abs(receiver_offset * gain)),
             BudgetLine("d2c trip point (offset and half its hysteresis), worst part", -abs(stage_offset)),
             BudgetLine("d2c minimum input", -min_input),
             BudgetLine(f"noise, {sigmas:g} sigma", -sigmas * noise_rms)]
    margin = budget_margin(eye_height, noise_rms, min_input, [stage_offset, receiver_offset * gain, vref_error * gain],
                           sigmas)
    return lines, margin


def pulse_width_distortion(offset, slope):
    """Rising crossings late and falling crossings early by this, for a threshold raised by offset."""
    if not _finite("slope", slope) > 0:
        raise ModelError(f"the crossing slope must be positive, not {slope!r}")
    return _finite("offset", offset) / slope


# =============================================================================
# Bathtub
# =============================================================================
def bathtub_opening(left_edges, right_edges, sigma, probability=1e-12):
    """Width between the two points where the error rate falls to probability.

    left_edges and right_edges are the deterministic crossing phases that
    close the eye from each side; each is spread by a Gaussian of sigma.
    The rate on a side is the mean, over its crossings, of the Gaussian tail
    beyond the sampling phase, so a single crossing on each side opens to
    its spacing less 2 Q sigma.
    """
    left, right = np.asarray(left_edges, float), np.asarray(right_edges, float)
    if left.size == 0 or right.size == 0 or not np.all(np.isfinite(left)) or not np.all(np.isfinite(right)):
        raise ModelError("both sides need one or more finite crossing phases")
    if not _finite("sigma", sigma) > 0:
        raise ModelError(f"sigma must be positive, not {sigma!r}")
    q = q_function_inverse(probability)

    def rate(phase, edges, side):
        distance = side * (phase - edges) / sigma
        return float(np.mean(0.5 * np.vectorize(math.erfc)(distance / math.sqrt(2))))

    def solve(edges, side):
        low, high = edges.min() - 2 * q * sigma, edges.max() + 2 * q * sigma
        if side < 0:
            low, high = high, low
        for _ in range(200):
            middle = 0.5 * (low + high)
            if rate(middle, edges, side) > probability:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    return solve(right, -1) - solve(left, +1)


def eye_crossings(time, diff, edges, ui, centre):
    """Zero-crossing phases left and right of the eye centre, from the sampling edges.

    Each crossing is folded into the UI around the centre, so a crossing
    late on one edge is not mistaken for an early one on the next.
    """
    time, diff, edges = np.asarray(time, float), np.asarray(diff, float), np.asarray(edges, float)
    zeros = crossings(time, diff, 0.0)
    zeros = zeros[(zeros > edges[0] - ui / 2) & (zeros < edges[-1] + ui / 2)]
    if zeros.size == 0:
        raise ModelError("the waveform never crosses zero near the sampling edges")
    nearest = edges[np.argmin(np.abs(edges[None, :] - zeros[:, None]), axis=1)]
    around = np.mod(zeros - nearest - centre + ui / 2, ui) - ui / 2
    return centre + around[around < 0], centre + around[around >= 0]


# =============================================================================
# Sampling point
# =============================================================================
@dataclass(frozen=True)
class Timing:
    """Delays of the byte that place the sampling point, seconds.

    strobe_insertion runs from the DQS pad crossing to clk rising at the spine
    root at code 0, data_insertion from the DQ pad crossing to the eye's
    crossing at the sampler input at deskew code 0, in the sense that the eye
    centre lies half a UI after it.
    """
    strobe_insertion: float
    strobe_line: np.ndarray     # 128 codes, entry 0 is 0
    strobe_duty: float          # clkb rising minus clk rising minus one UI
    spine: dict                 # {("left" | "right", slice): delay}
    data_insertion: float
    deskew: np.ndarray          # 16 codes, entry 0 is 0
    aperture: float             # sampling instant after the clock crossing
    eye_width: float
    ui: float = UI


def trace_skew(bit):
    return TRACE_SKEW_PS[bit] * 1e-12


def clock_edge(timing, bit, code):
    """clk rising at the bit's samplers after a DQS pad crossing at time zero."""
    if not 0 <= code < len(timing.strobe_line):
        raise ModelError(f"strobe code {code} is outside 0 to {len(timing.strobe_line) - 1}")
    return timing.strobe_insertion + timing.strobe_line[code] + timing.spine[bit_slice(bit)]


def eye_centre(timing, bit, deskew_code):
    """Eye centre at the sampler input of the bit sampled on that clk edge, pad DQS crossing at zero."""
    if not 0 <= deskew_code < len(timing.deskew):
        raise ModelError(f"deskew code {deskew_code} is outside 0 to {len(timing.deskew) - 1}")
    return trace_skew(bit) + timing.data_insertion + timing.deskew[deskew_code] + timing.ui / 2


def sampling_error(timing, bit, code, deskew_code):
    """Sampling point minus eye centre for the rising and the falling sampler, seconds."""
    rising = clock_edge(timing, bit, code) + timing.aperture - eye_centre(timing, bit, deskew_code)
    falling = rising + timing.strobe_duty
    return rising, falling


def eye_edges_in_codes(timing, bit, deskew_code=0, pwd=0.0):
    """Strobe codes, fractional, at which each sampler meets the bit's left and right eye edge.

    A code outside 0 to 127 is returned as it is found by extending the
    line at its end steps, so that a bit whose edge the line cannot reach
    shows by how far.
    """
    # A line with a reversal is searched on its running maximum, so each delay
    # maps to the first code that reaches it
    line = np.maximum.accumulate(np.asarray(timing.strobe_line, float))
    codes = np.arange(line.size)
    if not line[-1] > line[0]:
        raise ModelError("the strobe line does not grow with code, so codes cannot be found from delay")
    line = line + codes * 1e-18
    half = timing.eye_width / 2 - abs(pwd)
    found = {}
    for sampler, extra in (("rising", 0.0), ("falling", timing.strobe_duty)):
        base = timing.strobe_insertion + timing.spine[bit_slice(bit)] + timing.aperture + extra
        centre = eye_centre(timing, bit, deskew_code)
        for side, target in (("left", centre - half), ("right", centre + half)):
            need = target - base
            if need < line[0]:
                code = (need - line[0]) / (line[1] - line[0])
            elif need > line[-1]:
                code = codes[-1] + (need - line[-1]) / (line[-1] - line[-2])
            else:
                code = float(np.interp(need, line, codes))
            found[(sampler, side)] = code
    return found


def deskew_margin_steps(timing, pwd_by_bit):
    """Deskew range left over, in mean steps, once every bit and slice is aligned.

    Each bit's data arrives late on its clock by its trace skew less its
    spine delay, and its offset moves its eye edges by its pulse-width
    distortion either way. The range must cover the spread of both.
    """
    if len(pwd_by_bit) != BITS:
        raise ModelError(f"{BITS} pulse-width distortions are needed, not {len(pwd_by_bit)}")
    lateness = np.array([trace_skew(bit) - timing.spine[bit_slice(bit)] for bit in range(BITS)])
    spread = np.abs(np.asarray(pwd_by_bit, float))
    need = np.max(lateness + spread) - np.min(lateness - spread)
    deskew = np.asarray(timing.deskew, float)
    span = deskew[-1] - deskew[0]
    step = span / (deskew.size - 1)
    if not step > 0:
        raise ModelError("the deskew range does not grow with code")
    latest, earliest = int(np.argmax(lateness + spread)), int(np.argmin(lateness - spread))
    return (span - need) / step, need, latest, earliest


def timing_from_params(values):
    """A Timing from the values of a parameter file (params.read_params)."""
    ps = 1e-12
    spine = {(branch, index): values["spine_ps"][index] * ps for branch in ("left", "right") for index in range(SLICES)}
    return Timing(strobe_insertion=values["strobe_insertion_ps"] * ps,
                  strobe_line=np.asarray(values["strobe_line_ps"], float) * ps,
                  strobe_duty=values["strobe_duty_ps"] * ps, spine=spine,
                  data_insertion=values["data_insertion_ps"] * ps,
                  deskew=np.asarray(values["deskew_ps"], float) * ps, aperture=values["aperture_ps"] * ps,
                  eye_width=values["eye_width_ps"] * ps, ui=values["ui_ps"] * ps)
