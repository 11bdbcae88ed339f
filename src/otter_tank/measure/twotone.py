# ==============================================================================
# twotone.py        Coherent tones, IM3, level search and band noise
# ==============================================================================

import math
from typing import NamedTuple

import numpy as np

from .data import MeasureError, paired

# A tone 1e-4 of a bin off its bin leaks 1 % of a -40 dBc sideband into the next
# bin. wrdata prints time to nine digits, so the step wanders by some 1e-5.
BIN_TOLERANCE = 1e-4
GRID_TOLERANCE = 1e-3

TARGET_DBC = -40.0
BRACKET_DB = 2.0
RUN_LIMIT = 6
SLOPE_LEAST = 2.0
SLOPE_MOST = 3.5
GAIN_LIMIT_DB = 1.0

# Climbing steps, in dB of input level
ASSUMED_SLOPE = 2.0
CLIMB_SLOPES = (1.0, 4.0)
CLIMB_MARGIN_DB = 0.5
STEP_LEAST_DB = 1.0
STEP_MOST_DB = 6.0
END_SPACING_DB = 0.25

REFERENCE_OHM = 100.0
BOLTZMANN = 1.380649e-23


class LevelError(MeasureError):
    """No bracket of the target IM3 was found. `runs` holds what was measured."""

    def __init__(self, message, runs):
        nearest = min(runs, key=lambda run: abs(run.im3_dbc - TARGET_DBC))
        super().__init__(f"{message}; nearest run {nearest.level_db:.3f} dBV per tone "
                         f"at {nearest.im3_dbc:.3f} dBc")
        self.runs = runs
        self.nearest = nearest


class Run(NamedTuple):
    level_db: float
    im3_dbc: float
    tones: tuple


class Landing(NamedTuple):
    """Input level and output tones interpolated to the target IM3 between two runs."""
    level_db: float
    tones: tuple
    below: Run
    above: Run
    runs: list


# ------------------------------------------------------------------------------
# Coherent record
# ------------------------------------------------------------------------------

def tone_amplitudes(time, signal, frequencies):
    """Complex amplitude of `signal` at each frequency, every one on a bin of the record.

    The record holds N samples at a fixed step, its length N times the step,
    so the closing sample of a periodic record is left out by the caller.
    """
    time, signal = paired(time, signal, 8, ("time", "signal"))
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise MeasureError(f"samples are not on a fixed step (from {steps.min():.6g} "
                           f"to {steps.max():.6g} s)")

    count = time.size
    length = count * step
    phase = 2 * np.pi * (time - time[0])
    found = []
    for frequency in frequencies:
        bins = frequency * length
        if not (math.isfinite(bins) and bins > 0):
            raise MeasureError(f"frequency {frequency} is not a positive number")
        if bins >= count / 2:
            raise MeasureError(f"{frequency:.6g} Hz lies above half the sample rate "
                               f"{0.5 / step:.6g} Hz")
        if abs(bins - round(bins)) > BIN_TOLERANCE:
            raise MeasureError(f"record is not coherent: {frequency:.6g} Hz is {bins:.6f} "
                               f"bins of a {length:.6g} s record")
        found.append(2 / count * np.sum(signal * np.exp(-1j * phase * frequency)))
    return found


def intermodulation(lower_tone, upper_tone, lower_side, upper_side):
    """IM3 in dBc, the larger sideband relative to its neighbouring tone, and which one."""
    for name, value in (("lower tone", lower_tone), ("upper tone", upper_tone),
                        ("lower sideband", lower_side), ("upper sideband", upper_side)):
        if not math.isfinite(abs(value)):
            raise MeasureError(f"{name} is not finite")
    for name, value in (("lower tone", lower_tone), ("upper tone", upper_tone)):
        if not abs(value) > 0:
            raise MeasureError(f"{name} has no amplitude")
    ratios = {"lower": abs(lower_side) / abs(lower_tone),
              "upper": abs(upper_side) / abs(upper_tone)}
    side = max(ratios, key=ratios.get)
    if ratios[side] == 0:
        raise MeasureError("neither sideband has any amplitude")
    return 20 * math.log10(ratios[side]), side


# ------------------------------------------------------------------------------
# Input level for IM3 = -40 dBc
# ------------------------------------------------------------------------------

def lowest_bracket(runs, target=TARGET_DBC):
    """(below, above): the runs on either side of the lowest crossing of `target`.

    In order of level, `above` is the first run at or over the target and
    `below` the run before it. Either is None where no run lies on its side.
    """
    ordered = sorted(runs, key=lambda run: run.level_db)
    for index, run in enumerate(ordered):
        if run.im3_dbc >= target:
            return (ordered[index - 1] if index else None), run
    return (ordered[-1] if ordered else None), None


def _climb_slope(runs, target):
    """IM3 slope of the two highest runs under the target, held within CLIMB_SLOPES."""
    under = sorted((run for run in runs if run.im3_dbc < target), key=lambda run: run.level_db)
    if len(under) < 2:
        return ASSUMED_SLOPE
    first, second = under[-2:]
    rise = (second.im3_dbc - first.im3_dbc) / (second.level_db - first.level_db)
    return min(CLIMB_SLOPES[1], max(CLIMB_SLOPES[0], rise))


def next_level(runs, target=TARGET_DBC, bracket_db=BRACKET_DB):
    """Input level of the next run, from the runs so far.

    With no run over the target the search climbs from its highest run, and
    with no run under it the search steps down from its lowest. A bracket
    wider than `bracket_db` is split at the straight-line estimate of the
    crossing. Within twice `bracket_db` that estimate is held where either
    outcome leaves a bracket of `bracket_db`, so regula falsi cannot creep up
    on one end of a curved IM3.
    """
    if not runs:
        raise MeasureError("no run to step from")
    below, above = lowest_bracket(runs, target)
    slope = _climb_slope(runs, target)

    if above is None:
        step = (target - below.im3_dbc) / slope + CLIMB_MARGIN_DB
        return below.level_db + min(STEP_MOST_DB, max(STEP_LEAST_DB, step))
    if below is None:
        step = (above.im3_dbc - target) / slope + CLIMB_MARGIN_DB
        return above.level_db - min(STEP_MOST_DB, max(STEP_LEAST_DB, step))

    width = above.level_db - below.level_db
    rise = above.im3_dbc - below.im3_dbc
    estimate = below.level_db + (target - below.im3_dbc) / rise * width if rise > 0 else \
        below.level_db + width / 2
    if width <= 2 * bracket_db:
        least, most = above.level_db - bracket_db, below.level_db + bracket_db
    else:
        least, most = below.level_db + bracket_db / 2, above.level_db - bracket_db / 2
    least = max(least, below.level_db + END_SPACING_DB)
    most = min(most, above.level_db - END_SPACING_DB)
    return min(most, max(least, estimate))


def landing(below, above, runs=(), target=TARGET_DBC):
    """Level and tones at the target IM3, straight lines in dB between `below` and `above`."""
    if not below.im3_dbc < target <= above.im3_dbc:
        raise MeasureError(f"runs at {below.im3_dbc:.3f} and {above.im3_dbc:.3f} dBc do not "
                           f"bracket {target:g} dBc")
    if not above.level_db > below.level_db:
        raise MeasureError(f"bracket from {below.level_db:.3f} to {above.level_db:.3f} dBV "
                           "does not rise")
    if len(below.tones) != len(above.tones) or not below.tones:
        raise MeasureError("the bracket's runs hold different tones")
    share = (target - below.im3_dbc) / (above.im3_dbc - below.im3_dbc)
    level = below.level_db + share * (above.level_db - below.level_db)
    tones = []
    for low, high in zip(below.tones, above.tones):
        if not (low > 0 and high > 0):
            raise MeasureError(f"output tones {low} and {high} are not positive")
        tones.append(low * (high / low) ** share)
    return Landing(level, tuple(tones), below, above, list(runs))


def level_search(measure, start_db, target=TARGET_DBC, bracket_db=BRACKET_DB, limit=RUN_LIMIT):
    """Runs of `measure(level_db) -> Run` up to a bracket of the lowest crossing of the target.

    The search climbs from `start_db`, which should lie under the crossing,
    and ends once two runs no more than `bracket_db` apart bracket it. IM3
    need not rise steadily, so the first crossing met in order of level is
    the one kept. Raises LevelError after `limit` runs.
    """
    if limit < 2:
        raise MeasureError(f"run limit {limit} leaves no room for a bracket")
    runs = []
    level = start_db
    for _ in range(limit):
        runs.append(measure(level))
        below, above = lowest_bracket(runs, target)
        if below is not None and above is not None \
                and above.level_db - below.level_db <= bracket_db:
            return landing(below, above, runs, target)
        level = next_level(runs, target, bracket_db)
    raise LevelError(f"no bracket of {target:g} dBc within {bracket_db:g} dB in {limit} runs",
                     runs)


def slope(landed):
    """IM3 slope in dB per dB across the landing bracket."""
    below, above = landed.below, landed.above
    return (above.im3_dbc - below.im3_dbc) / (above.level_db - below.level_db)


def check_slope(value):
    if not SLOPE_LEAST <= value <= SLOPE_MOST:
        raise MeasureError(f"IM3 rises {value:.3f} dB per dB, outside {SLOPE_LEAST:g} to "
                           f"{SLOPE_MOST:g}")


def check_gain(tone_db, small_signal_db, name="tone"):
    error = tone_db - small_signal_db
    if not abs(error) <= GAIN_LIMIT_DB:
        raise MeasureError(f"{name} gain {tone_db:.3f} dB differs from the small-signal "
                           f"{small_signal_db:.3f} dB by {error:+.3f} dB, more than "
                           f"{GAIN_LIMIT_DB:g} dB")
    return error


# ------------------------------------------------------------------------------
# Noise and dynamic range
# ------------------------------------------------------------------------------

def band_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from `low` to `high`."""
    frequency, density = paired(frequency, density, 1, ("frequency", "density"))
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not rise strictly")
    if not 0 < low < high:
        raise MeasureError(f"band {low:.6g} to {high:.6g} Hz is empty")
    slack = 1e-6 * high
    if frequency.size < 3 or frequency[0] > low + slack or frequency[-1] < high - slack:
        raise MeasureError(f"data from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does "
                           f"not cover the band {low:.6g} to {high:.6g} Hz")

    closed = (frequency >= low - slack) & (frequency <= high + slack)
    inside = (frequency > low + slack) & (frequency < high - slack)
    if np.count_nonzero(closed) < 3:
        raise MeasureError(f"fewer than 3 points inside the band {low:.6g} to {high:.6g} Hz")

    # Band edges between sweep points take the power interpolated there
    power = density ** 2
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([np.interp(low, frequency, power)], power[inside],
                             [np.interp(high, frequency, power)]))
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))))


def dynamic_range(tone_amplitude, noise_rms):
    """Per-tone output power over the band noise, in dB."""
    if not tone_amplitude > 0:
        raise MeasureError(f"tone amplitude {tone_amplitude} is not positive")
    if not noise_rms > 0:
        raise MeasureError(f"band noise {noise_rms} is not positive")
    return 10 * math.log10(tone_amplitude ** 2 / 2 / noise_rms ** 2)


def power_dbm(amplitude, resistance=REFERENCE_OHM):
    """Power of a sine of peak `amplitude` across `resistance`, in dBm."""
    if not amplitude > 0:
        raise MeasureError(f"amplitude {amplitude} is not positive")
    return 10 * math.log10(amplitude ** 2 / 2 / resistance / 1e-3)


def device_noise(columns, low, high, output="onoise_spectrum"):
    """Band noise of each device from the noise densities of a noise analysis, by instance.

    A device's total density is the vector whose name heads its parts
    (name_ib, name_thermal and so on). Instances of the filter are named by
    their own name under xdut, fixture parts by theirs. The device totals must
    add up to the output's band noise in power within 2 %.
    """
    if "frequency" not in columns or output not in columns:
        raise MeasureError(f"no frequency or {output} among the noise vectors")
    frequency = columns["frequency"]
    names = sorted(name for name in columns
                   if name.startswith("onoise_") and name != output)
    totals = [name for name in names
              if any(other.startswith(name + "_") for other in names)]
    if not totals:
        raise MeasureError("no device totals among the noise vectors")

    found = {}
    for name in totals:
        device = name[len("onoise_"):]
        parts = device.split(".")
        instance = parts[parts.index("xdut") + 1] if "xdut" in parts[:-1] else device
        power = band_noise(frequency, columns[name], low, high) ** 2
        found[instance] = found.get(instance, 0.0) + power

    total = band_noise(frequency, columns[output], low, high) ** 2
    if abs(sum(found.values()) - total) > 0.02 * total:
        raise MeasureError(f"device noise adds up to {math.sqrt(sum(found.values())):.6g} V, "
                           f"the output's is {math.sqrt(total):.6g} V")
    return {instance: math.sqrt(power) for instance, power in found.items()}


def group_shares(noise, groups, rest):
    """Share in percent of the band noise power of each group of instances.

    `groups` maps a group to instance names, `rest` names the group of
    whatever is not listed.
    """
    total = sum(value ** 2 for value in noise.values())
    if not total > 0:
        raise MeasureError("no noise to share")
    owner = {instance: group for group, members in groups.items() for instance in members}
    shares = dict.fromkeys(list(groups) + [rest], 0.0)
    for instance, value in noise.items():
        shares[owner.get(instance, rest)] += 100 * value ** 2 / total
    return shares
