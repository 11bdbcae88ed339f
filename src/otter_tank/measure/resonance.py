# ==============================================================================
# resonance.py      Centre, Q and stability of a resonance peak
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .data import MeasureError


class ResolutionError(MeasureError):
    """The band holds too few samples; a finer sweep around the peak can resolve it."""


@dataclass(frozen=True)
class Resonance:
    f0: float             # Hz
    q: float
    bw: float             # Hz
    stable: bool
    phase_slope: float    # rad/Hz
    index: int            # peak sample


def resonance(freq, h):
    """Resonance of the complex response `h` sampled at the rising `freq`.

    A pole pair mirrored into the right half plane gives the same magnitude as
    the stable one, so stability comes from the phase alone. The phase falls
    through a stable resonance (loop current of a series RLC driven by a
    voltage) and rises through its mirrored twin.
    """
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape:
        raise MeasureError(f"frequency and response differ in shape: {freq.shape}, {h.shape}")
    if freq.size < 3:
        raise MeasureError(f"{freq.size} samples, a resonance needs at least 3")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise MeasureError("frequency or response not finite")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise strictly")

    # Peak
    magnitude = np.abs(h)
    index = int(np.argmax(magnitude))
    if index in (0, freq.size - 1):
        raise MeasureError(f"peak on the {'first' if index == 0 else 'last'} sample "
                           f"({freq[index]:.6g} Hz), widen the sweep")
    f0, peak = _vertex(freq[index - 1:index + 2], magnitude[index - 1:index + 2])

    # Half-power band
    # The level is half the parabola's peak rather than the largest sample, so a
    # sweep step that misses the top does not widen the band.
    power = magnitude**2
    half = peak**2 / 2
    below = np.flatnonzero(power[:index] < half)
    above = np.flatnonzero(power[index:] < half)
    if not below.size:
        raise MeasureError(f"lower band edge below the sweep start {freq[0]:.6g} Hz")
    if not above.size:
        raise MeasureError(f"upper band edge above the sweep end {freq[-1]:.6g} Hz")
    first = below[-1] + 1
    last = index + above[0] - 1
    if last - first + 1 < 3:
        raise ResolutionError(f"too few points in the band ({max(last - first + 1, 0)} "
                           f"around {f0:.6g} Hz), refine the sweep")
    lower = _crossing(freq, power, first - 1, half)
    upper = _crossing(freq, power, last, half)
    bw = upper - lower

    # Phase slope in the band
    band = slice(first, last + 1)
    phase = np.unwrap(np.angle(h[band]))
    slope = float(np.polyfit(freq[band] - f0, phase, 1)[0])
    if slope == 0 or not np.isfinite(slope):
        raise MeasureError(f"phase slope {slope} through the peak at {f0:.6g} Hz, "
                           "stability undecided")

    return Resonance(f0=f0, q=f0 / bw, bw=bw, stable=slope < 0, phase_slope=slope,
                     index=index)


def _crossing(freq, power, j, level):
    """Frequency between samples j and j + 1 where the power passes `level`."""
    weight = (level - power[j]) / (power[j + 1] - power[j])
    return float(freq[j] + weight * (freq[j + 1] - freq[j]))


def _vertex(x, y):
    """Position and height of the parabola through three points."""
    left, right = x[0] - x[1], x[2] - x[1]
    fall_left, fall_right = y[1] - y[0], y[1] - y[2]

    # The centre is the first of the largest samples, so the curvature is negative
    curvature = (fall_left / left - fall_right / right) / (right - left)
    gradient = -fall_left / left - curvature * left
    shift = -gradient / (2 * curvature)
    return float(x[1] + shift), float(y[1] - curvature * shift**2)
