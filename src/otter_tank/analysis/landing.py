# ==============================================================================
# landing.py        Relation (18) at the landing level
# ==============================================================================
"""Relation (18) against the Fig. 2 bench at the level where IM3 is -40 dBc.

    python3 -m otter_tank.analysis.landing OUT

The bench finds its landing by the twotone bench's own level search and
interpolation, on the behavioural deck of behavioural.py. Each form of
relation (18) is then taken at that input level, or at the loop current the
bench carries there, and a sweep about the landing gives the level up to
which each form holds its limit.
"""

import argparse
import itertools
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from ..measure.bench import BenchError
from ..measure.data import MeasureError
from ..measure.twotone import TARGET_DBC, Run, level_search
from .behavioural import (FILTER, IM3_TOLERANCE_DB, decibels, print_checks, tone_pair,
                          two_tone_run)
from .distortion import (Cubic, carried_filter_im3, carried_im3_dbc, carried_landing_current,
                         filter_im3, im3_dbc, landing_current)
from .loop import AnalysisError

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# The filter's half circuit at Q 20.1, and at Q 35.3 with Rm raised
Q20 = FILTER
Q35 = replace(FILTER, transresistance=390.0)

# Rm (i + a3 i^3) with |a3| = 2e7/361 per A^2, ahead of the pole
COMPRESSING_RM = Cubic(transresistance=-2.0e7)
EXPANDING_RM = Cubic(transresistance=2.0e7)

CASES = {
    "compressing Rm, Q 20": (Q20, COMPRESSING_RM),
    "expanding Rm, Q 20":   (Q20, EXPANDING_RM),
    "compressing Rm, Q 35": (Q35, COMPRESSING_RM),
    "expanding Rm, Q 35":   (Q35, EXPANDING_RM),
}

# Each form and the relation it is checked as
FORMS = {"Volterra step":    "(18)",
         "closed form":      "(18)",
         "harmonic balance": "(18c)",
         "carried form":     "(18c)"}

# Search start under the third-order landing, and sweep offsets from the bench's landing
START_DB = -1.0
SWEEP_DB = (-10.0, -8.0, -6.0, -4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0)

# Checks known to miss their limit, each with its reason (Analysis of the Q-enhanced
# loop, section 8.1)
LISTED_MISSES = {
    ("(18)", "compressing Rm, Q 20, Volterra step"):
        "the Volterra step leaves out the change of Rm at the tones' level: +0.82 dB at -40 dBc, "
        "within 0.5 dB up to -44.3 dBc",
    ("(18)", "expanding Rm, Q 20, Volterra step"):
        "the Volterra step leaves out the change of Rm at the tones' level: -0.79 dB at -40 dBc, "
        "within 0.5 dB up to -43.9 dBc",
    ("(18)", "compressing Rm, Q 35, Volterra step"):
        "the Volterra step leaves out the change of Rm at the tones' level: +0.90 dB at -40 dBc, "
        "within 0.5 dB up to -44.8 dBc",
    ("(18)", "expanding Rm, Q 35, Volterra step"):
        "the Volterra step leaves out the change of Rm at the tones' level: -0.89 dB at -40 dBc, "
        "within 0.5 dB up to -45.2 dBc",
}


# ------------------------------------------------------------------------------
# Bench landing
# ------------------------------------------------------------------------------

def recorder(folder, loop, cubic):
    """measure(level_db) -> Run of one two-tone record, each in a folder of its own.

    The tones of a Run are the output tones and then the loop current tones,
    lower first, so the landing interpolates both.
    """
    count = itertools.count()

    def measure(level_db):
        record = two_tone_run(Path(folder) / f"run{next(count)}", loop, cubic,
                              10 ** (level_db / 20))
        return Run(level_db, record.im3_dbc, record.outputs + record.currents)

    return measure


def start_level(loop, cubic):
    """Input level in dBV per tone START_DB under the landing of relation (18)."""
    mode, _, _ = tone_pair(loop)
    drive = landing_current(loop, cubic) / abs(loop.loop_current(mode.frequency)[0])
    return 20 * math.log10(drive) + START_DB


def carried_current(run):
    """The smaller loop current tone of a Run or Landing, A peak."""
    if len(run.tones) != 4:
        raise MeasureError(f"{len(run.tones)} tones, 4 expected (two outputs, two currents)")
    return min(run.tones[2:])


# ------------------------------------------------------------------------------
# Forms of relation (18)
# ------------------------------------------------------------------------------

def forms(loop, cubic, level_db, current):
    """IM3 in dBc of each form, the steps at input `level_db` and the closed forms at `current`.

    A form that refuses the level gives math.inf, which misses every limit.
    """
    _, lower, upper = tone_pair(loop)
    amplitude = 10 ** (level_db / 20)
    makers = {
        "Volterra step":    lambda: im3_dbc(loop, cubic, amplitude, lower, upper),
        "closed form":      lambda: 20 * math.log10(filter_im3(loop, cubic, current)),
        "harmonic balance": lambda: carried_im3_dbc(loop, cubic, amplitude, lower, upper),
        "carried form":     lambda: 20 * math.log10(carried_filter_im3(loop, cubic, current)),
    }
    figures = {}
    for form, make in makers.items():
        try:
            figures[form] = make()
        except AnalysisError:
            figures[form] = math.inf
    return figures


def check_landing(folder, loop, cubic, name):
    """(checks, landing): every form at the bench's landing, and the landing current of each (18).

    A landing current off by x dB moves DR of relation (17) by x dB, so it is
    held to the IM3 share of the DR limit.
    """
    landed = level_search(recorder(folder, loop, cubic), start_level(loop, cubic))
    current = carried_current(landed)
    checks = [decibels(FORMS[form], f"{name}, {form}", value, TARGET_DBC, IM3_TOLERANCE_DB)
              for form, value in forms(loop, cubic, landed.level_db, current).items()]
    for form, predicted in (("closed form", landing_current(loop, cubic)),
                            ("carried form", carried_landing_current(loop, cubic))):
        checks.append(decibels("(17)", f"{name}, landing current, {form}",
                               20 * math.log10(predicted), 20 * math.log10(current),
                               IM3_TOLERANCE_DB))
    return checks, landed


# ------------------------------------------------------------------------------
# Sweep about the landing
# ------------------------------------------------------------------------------

def sweep(folder, loop, cubic, landing_db, offsets=SWEEP_DB):
    """Rows (offset dB, bench IM3 dBc, {form: error dB}) at each offset from the landing."""
    measure = recorder(folder, loop, cubic)
    rows = []
    for offset in offsets:
        run = measure(landing_db + offset)
        figures = forms(loop, cubic, run.level_db, carried_current(run))
        rows.append((offset, run.im3_dbc,
                     {form: value - run.im3_dbc for form, value in figures.items()}))
    return rows


def holds_up_to(levels, errors, tolerance):
    """Bench IM3 (dBc) at which |error| first passes `tolerance`, climbing in level.

    Linear between the two levels about the crossing, and math.inf where the
    error stays within at every level. A form that misses at the lowest level
    holds nowhere in the sweep, which raises.
    """
    levels = np.asarray(levels, dtype=float)
    errors = np.abs(np.asarray(errors, dtype=float))
    if levels.ndim != 1 or levels.shape != errors.shape or levels.size < 2:
        raise MeasureError(f"levels and errors must be two equal lists of 2 or more, not "
                           f"{levels.shape} and {errors.shape}")
    if not (np.all(np.isfinite(levels)) and not np.any(np.isnan(errors))):
        raise MeasureError("a level is not finite or an error is not a number")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must rise strictly")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"tolerance must be positive, not {tolerance!r}")
    if errors[0] > tolerance:
        raise MeasureError(f"error {errors[0]:.3f} dB at {levels[0]:.2f} dBc, the lowest level, "
                           f"is past {tolerance:g} dB")
    for index in range(1, levels.size):
        if errors[index] > tolerance:
            low, high = errors[index - 1], errors[index]
            if not math.isfinite(high):
                return float(levels[index - 1])
            share = (tolerance - low) / (high - low)
            return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    return math.inf


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def run_all(out, cases=CASES, offsets=SWEEP_DB):
    """(landing checks, {case: sweep rows}) of every case."""
    out = Path(out)
    checks, sweeps = [], {}
    for index, (name, (loop, cubic)) in enumerate(cases.items()):
        found, landed = check_landing(out / f"case{index}" / "landing", loop, cubic, name)
        checks += found
        sweeps[name] = sweep(out / f"case{index}" / "sweep", loop, cubic, landed.level_db,
                             offsets)
    return checks, sweeps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", help="run folder")
    arguments = parser.parse_args(argv)
    try:
        checks, sweeps = run_all(arguments.out)
        reaches = {name: {form: holds_up_to([row[1] for row in rows],
                                            [row[2][form] for row in rows], IM3_TOLERANCE_DB)
                          for form in FORMS}
                   for name, rows in sweeps.items()}
    except (AnalysisError, MeasureError, BenchError) as error:
        print(f"landing: {error}", file=sys.stderr)
        return 1

    # Landing
    unlisted = print_checks(checks, LISTED_MISSES, "landing")

    # Sweep
    for name, rows in sweeps.items():
        print(f"\n{name}: error of each form (dB) against the bench")
        print(f"{'offset':>7s} {'IM3 dBc':>9s} " + " ".join(f"{form:>16s}" for form in FORMS))
        for offset, im3, errors in rows:
            print(f"{offset:+7.1f} {im3:9.3f} "
                  + " ".join(f"{errors[form]:+16.3f}" for form in FORMS))
        print(f"{'holds':>7s} {'to dBc':>9s} "
              + " ".join(f"{reaches[name][form]:16.2f}" for form in FORMS))
    return 0 if not unlisted else 1


if __name__ == "__main__":
    sys.exit(main())
