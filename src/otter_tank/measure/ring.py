# ==============================================================================
# ring.py           Envelope growth of a ringing transient
# ==============================================================================

import numpy as np

from .data import MeasureError, paired

EARLY = (5, 15)
LATE = (45, 55)
SAMPLES_PER_CYCLE = 8


def ring_ratio(time, signal, f0, start):
    """Envelope over cycles 45 to 55 after `start` over that of cycles 5 to 15.

    The envelope is the largest |signal| sample in the window. A ratio below 1
    is a decaying ring, exp(-pi * 40 / Q) for a pole pair of quality Q.
    """
    time, signal = paired(time, signal, 2, ("time", "signal"))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise strictly")
    if not (np.isfinite(f0) and f0 > 0):
        raise MeasureError(f"resonance frequency {f0} is not a positive number")

    period = 1 / f0
    if time[0] > start + EARLY[0] * period or time[-1] < start + LATE[1] * period:
        raise MeasureError(f"data from {time[0]:.6g} to {time[-1]:.6g} s does not cover "
                           f"cycles {EARLY[0]} to {LATE[1]} after {start:.6g} s")
    early = _envelope(time, signal, start, period, EARLY)
    late = _envelope(time, signal, start, period, LATE)
    if early == 0:
        raise MeasureError(f"no ring in cycles {EARLY[0]} to {EARLY[1]}, early envelope is 0")
    return late / early


def _envelope(time, signal, start, period, cycles):
    edges = start + period * np.arange(cycles[0], cycles[1] + 1)
    counts = np.diff(np.searchsorted(time, edges))
    if counts.min() < SAMPLES_PER_CYCLE:
        raise MeasureError(f"{counts.min()} samples in a cycle of {cycles[0]} to {cycles[1]}, "
                           f"at least {SAMPLES_PER_CYCLE} needed")
    inside = (time >= edges[0]) & (time <= edges[-1])
    return float(np.abs(signal[inside]).max())
