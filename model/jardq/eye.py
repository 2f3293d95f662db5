# =============================================================================
# eye.py : eye of the sampler input folded on the strobe
# =============================================================================
"""Eye of a differential waveform folded on the sampling clock.

Each clock edge is the sampling instant of one bit, and the bit is looked at
from one UI before its edge to one UI after it, so both of its eye edges are
found even when the clock is well off the eye centre. Phases are offsets from
each bit's own edge, so a duty error of the strobe narrows the folded eye.

Width is the horizontal opening at zero: the widest span of phase in which
every '1' is above zero and every '0' below it. Height is the vertical opening
at the eye centre (the middle of that span): the lowest '1' minus the highest
'0', in volts, which for a differential input is its peak-to-peak opening.
When no phase parts every bit at zero the eye is closed. Its width is then 0
and its height is taken at the phase within half a UI of the edge where the
classes part most, which is zero or negative where they overlap.
"""

from dataclasses import dataclass

import numpy as np

from .waveform import crossings

POINTS_PER_UI = 1000


class EyeError(ValueError):
    pass


# =============================================================================
# Input checks
# =============================================================================

def _series(time, diff):
    time, diff = np.asarray(time, float), np.asarray(diff, float)
    if time.ndim != 1 or time.shape != diff.shape or time.size < 2:
        raise EyeError("time and diff must be equal arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(diff)):
        raise EyeError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise EyeError("time does not rise")
    return time, diff


def _edges(edges, time, ui):
    if not np.isfinite(ui) or ui <= 0:
        raise EyeError(f"ui must be positive, not {ui!r}")
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2:
        raise EyeError("two or more sampling edges are needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise EyeError("sampling edges must be finite and rising")
    if edges[0] - ui < time[0] or edges[-1] + ui > time[-1]:
        raise EyeError(f"the waveform ({time[0]:.4e} to {time[-1]:.4e} s) does not cover one UI "
                       f"either side of the edges ({edges[0]:.4e} to {edges[-1]:.4e} s)")
    return edges


def _classes(bits, count):
    if len(bits) != count:
        raise EyeError(f"{len(bits)} bits given for {count} sampling edges")
    for index, bit in enumerate(bits):
        if isinstance(bit, (bool, np.bool_)) or bit not in (0, 1):
            raise EyeError(f"bits[{index}] is {bit!r}, not 0 or 1")
    return np.asarray(bits, int) == 1


# =============================================================================
# Folding
# =============================================================================

@dataclass(frozen=True)
class Fold:
    """diff seen from each edge: traces[k, j] is diff at edges[k] + phase[j]."""
    phase: np.ndarray
    traces: np.ndarray


def fold_eye(time, diff, edges, ui, points_per_ui=POINTS_PER_UI):
    """Fold diff on the sampling edges, from one UI before each to one after."""
    time, diff = _series(time, diff)
    edges = _edges(edges, time, ui)
    phase = np.linspace(-ui, ui, 2 * points_per_ui + 1)
    traces = np.interp(edges[:, None] + phase[None, :], time, diff)
    return Fold(phase, traces)


def _gap_centre(edges, zeros, ui):
    """Middle of the widest gap between crossing phases, folded on one UI."""
    phases = []
    slots = np.searchsorted(edges, zeros, side="right") - 1
    for crossing, slot in zip(zeros, slots):
        if slot >= 0:
            phases.append(crossing - edges[slot])
        if slot + 1 < edges.size:
            phases.append(crossing - edges[slot + 1])
    phases = np.sort(np.mod(phases, ui))
    gaps = np.diff(np.append(phases, phases[0] + ui))
    widest = int(np.argmax(gaps))
    middle = phases[widest] + gaps[widest] / 2
    return (middle + ui / 2) % ui - ui / 2


# =============================================================================
# Opening
# =============================================================================

@dataclass(frozen=True)
class EyeOpening:
    """Eye edges, centre and width in seconds from the sampling edge, height in volts."""
    left: float
    right: float
    width: float
    width_ui: float
    centre: float
    height: float
    worst_one: int
    worst_zero: int
    bits: int
    crossings: int


def eye_opening(time, diff, sample_edges, ui, window=0.0, bits=None):
    """Horizontal and vertical opening of diff sampled on sample_edges.

    bits are the values sent, one for each edge in order. Without them each
    bit is classed by the sign of diff at the middle of the widest gap between
    crossings, so the height cannot go negative. window is the half-width of
    the span around the centre over which the height is taken as the worst,
    and 0 takes it at the centre alone.
    """
    time, diff = _series(time, diff)
    edges = _edges(sample_edges, time, ui)
    if not np.isfinite(window) or not 0 <= window < ui / 2:
        raise EyeError(f"window must be from 0 to half a UI, not {window!r}")

    # Crossings near the bits
    zeros = crossings(time, diff, 0.0)
    zeros = zeros[(zeros >= edges[0] - ui) & (zeros <= edges[-1] + ui)]
    if zeros.size == 0:
        raise EyeError("diff never crosses zero near the sampling edges")

    # Classes
    fold = fold_eye(time, diff, edges, ui)
    if bits is None:
        centre = _gap_centre(edges, zeros, ui)
        ones = np.interp(edges + centre, time, diff) > 0
    else:
        ones = _classes(bits, edges.size)
    if ones.all() or not ones.any():
        raise EyeError("the bits hold only one value, so no eye can be measured")

    # Horizontal opening at zero
    phase, step = fold.phase, fold.phase[1] - fold.phase[0]
    margin = np.where(ones[:, None], fold.traces, -fold.traces)
    opened = np.all(margin > 0, axis=0)
    if opened.any():
        first, last = _widest_run(opened)
        left, right = phase[first], phase[last]
        if first > 0:
            before, after = margin[:, first - 1], margin[:, first]
            shut = before <= 0
            left = np.max(phase[first - 1] + step * (-before[shut]) / (after[shut] - before[shut]))
        if last < phase.size - 1:
            before, after = margin[:, last], margin[:, last + 1]
            shut = after <= 0
            right = np.min(phase[last] + step * before[shut] / (before[shut] - after[shut]))
        centre = (left + right) / 2
        width = right - left
    else:
        separation = fold.traces[ones].min(axis=0) - fold.traces[~ones].max(axis=0)
        inside = np.abs(phase) <= ui / 2
        centre = phase[inside][np.argmax(separation[inside])]
        left = right = centre
        width = 0.0

    # Vertical opening at the centre
    offsets = np.array([centre])
    if window > 0:
        offsets = np.append(phase[np.abs(phase - centre) <= window], [centre - window, centre + window])
    values = np.interp(edges[:, None] + offsets[None, :], time, diff)
    lowest_one = np.where(ones, values.min(axis=1), np.inf)
    highest_zero = np.where(~ones, values.max(axis=1), -np.inf)
    worst_one, worst_zero = int(np.argmin(lowest_one)), int(np.argmax(highest_zero))
    height = lowest_one[worst_one] - highest_zero[worst_zero]

    return EyeOpening(left=float(left), right=float(right), width=float(width), width_ui=float(width / ui),
                      centre=float(centre), height=float(height), worst_one=worst_one, worst_zero=worst_zero,
                      bits=int(edges.size), crossings=int(zeros.size))


def _widest_run(flags):
    """First and last index of the longest run of True."""
    padded = np.concatenate(([False], flags, [False])).astype(int)
    starts = np.nonzero(np.diff(padded) == 1)[0]
    stops = np.nonzero(np.diff(padded) == -1)[0] - 1
    widest = int(np.argmax(stops - starts))
    return int(starts[widest]), int(stops[widest])


# =============================================================================
# Sampling point
# =============================================================================

def center_error(eye_centre, aperture_offset):
    """Distance from the eye centre to the sampling point, both from the clock edge.

    aperture_offset is how far after its clock crossing the sampler decides,
    from the sampler's block bench.
    """
    for name, value in (("eye_centre", eye_centre), ("aperture_offset", aperture_offset)):
        if not np.isfinite(value):
            raise EyeError(f"{name} is not finite: {value!r}")
    return abs(float(eye_centre) - float(aperture_offset))


def worst_error(errors):
    """The largest of the samplers' centre errors."""
    errors = [float(error) for error in errors]
    if not errors:
        raise EyeError("no centre error to take the worst of")
    if not all(np.isfinite(error) and error >= 0 for error in errors):
        raise EyeError(f"centre errors must be finite and not negative: {errors}")
    return max(errors)


@dataclass(frozen=True)
class BurstEye:
    """The eye over all bits, each sampler's own eye, and the worse centre error."""
    every: EyeOpening
    rising: EyeOpening
    falling: EyeOpening
    center_error: float
    center_error_ui: float


def burst_eye(time, diff, rising, falling, ui, bits=None, aperture_offset=0.0, window=0.0):
    """Eye of a burst sampled by the rising and the falling sampler.

    rising edge k samples bit 2k and falling edge k bit 2k + 1, so the edges
    must interleave, starting with a rising one.
    """
    rising, falling = np.asarray(rising, float), np.asarray(falling, float)
    if rising.ndim != 1 or rising.shape != falling.shape or rising.size < 2:
        raise EyeError("rising and falling need equal counts of two or more edges")
    if not (np.all(rising < falling) and np.all(falling[:-1] < rising[1:])):
        raise EyeError("rising and falling edges do not interleave, rising first")
    edges = np.ravel(np.column_stack((rising, falling)))
    even = odd = None
    if bits is not None:
        bits = list(bits)
        if len(bits) != edges.size:
            raise EyeError(f"{len(bits)} bits given for {edges.size} sampling edges")
        even, odd = bits[0::2], bits[1::2]

    every = eye_opening(time, diff, edges, ui, window, bits)
    first = eye_opening(time, diff, rising, ui, window, even)
    second = eye_opening(time, diff, falling, ui, window, odd)
    error = worst_error([center_error(first.centre, aperture_offset),
                         center_error(second.centre, aperture_offset)])
    return BurstEye(every=every, rising=first, falling=second, center_error=error,
                    center_error_ui=error / ui)
