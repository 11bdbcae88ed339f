# ==============================================================================
# behavioural.py    ngspice benches of Fig. 1 and Fig. 2
# ==============================================================================
"""Behavioural ngspice benches of the paper's Fig. 1 and Fig. 2, checked against the analysis.

    python3 -m otter_tank.analysis.behavioural OUT

The benches hold ideal L, R and C, controlled sources and B sources, so they
are checks of the relations and never a signed-off block. A noise input is a
resistor left open, whose voltage a unity controlled source places in the
loop, so it adds its noise and nothing else. The amplifier's input
resistance is a resistor with noisy=0, because its noise belongs to the
amplifier's own inputs.
"""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ..measure.bench import BenchError, ngspice
from ..measure.data import MeasureError, read_ac, read_spectrum, read_tran
from ..measure.resonance import resonance
from ..measure.twotone import band_noise, intermodulation, tone_amplitudes
from .distortion import (Cubic, carried_filter_im3, carried_im3_dbc, carried_landing_current,
                         filter_im3, im3_dbc, landing_current)
from .loop import (AnalysisError, Loop, UnstableError, closed_mode, exact_mode, ideal_mode,
                   parallel_q, series_q)
from .noise import band_power, closed_band_power, closed_dynamic_range, dynamic_range, three_db_band

# Agreement asked of each relation
OMEGA_TOLERANCE = 0.005
Q_TOLERANCE = 0.02
POLE_TOLERANCE = 0.02
NOISE_TOLERANCE_DB = 0.3
IM3_TOLERANCE_DB = 0.5
DR_TOLERANCE_DB = 0.8

# Sweeps and records
AC_POINTS = 4001
NOISE_POINTS = 2001
RECORD_BIN_HZ = 2e6
RECORD_POINTS = 8192
SETTLE_TIME_CONSTANTS = 30

# At 8 steps a sample the truncation error follows the two-tone envelope and
# lands on the IM3 bins, some 1 dB at -51 dBc. At 16 the record agrees with
# 32 steps within 0.02 dB from -80 to -39 dBc.
STEPS_PER_SAMPLE = 16


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

# The filter's half circuit at tt near Q = 20: the 23.5 nH spiral, Rtot 121 ohm
# with r_d 37 ohm, alpha 0.32, and the amplifier's pole and noise of the
# amplifier study (designs/qfilter/studies/amplifier_tt.txt).
FILTER = Loop(inductance=23.5e-9, resistance=121.0, c1=55e-15, c2=80e-15, cx=35e-15,
              transresistance=361.0, pole=2 * math.pi * 6.2e9, input_resistance=37.0,
              noise_resistance=10.0, noise_conductance=0.07, node_noise_conductance=1e-4,
              output_noise_resistance=14450.0, source_resistance=50.0)
IDEAL = replace(FILTER, transresistance=316.0, pole=math.inf)
UNSTABLE = replace(FILTER, transresistance=500.0)

DIODE = Cubic(series=3.0e6)
TRANSRESISTANCE = Cubic(transresistance=-2.0e7)
COMPRESSING = Cubic(output=-1.5e7)
EXPANDING = Cubic(output=1.5e7)

# Checks known to miss their limit, each with its reason (doc/analysis.rst, section 8)
LISTED_MISSES = {}


@dataclass(frozen=True)
class Check:
    relation: str
    figure: str
    predicted: float
    measured: float
    error: float
    tolerance: float
    unit: str

    @property
    def passed(self):
        return abs(self.error) <= self.tolerance

    def line(self):
        verdict = "pass" if self.passed else "MISS"
        return (f"{self.relation:8s} {self.figure:46s} {self.predicted:14.6g} "
                f"{self.measured:14.6g} {self.error:+10.4g} {self.tolerance:8.4g} {self.unit:3s} "
                f"{verdict}")


def relative(relation, figure, predicted, measured, tolerance):
    """A check of `predicted` against `measured` as a ratio less one."""
    for name, value in (("predicted", predicted), ("measured", measured)):
        if not (math.isfinite(value) and value != 0):
            raise AnalysisError(f"{relation} {figure}: {name} value {value} cannot be compared")
    return Check(relation, figure, predicted, measured, predicted / measured - 1, tolerance, "")


def decibels(relation, figure, predicted, measured, tolerance):
    """A check of two figures already in dB, as their difference."""
    for name, value in (("predicted", predicted), ("measured", measured)):
        if not math.isfinite(value):
            raise AnalysisError(f"{relation} {figure}: {name} value {value} cannot be compared")
    return Check(relation, figure, predicted, measured, predicted - measured, tolerance, "dB")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# One thread, named vectors on one scale, and every digit of a figure
CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
"""


def _value(number):
    return f"{number:.12g}"


def series_deck(inductance, resistance, capacitance, transresistance, start, stop):
    """Fig. 1(a): a voltage source, L, R, C and a CCVS Rm i in one loop."""
    return f"""fig1a series loop with a CCVS
vin  in  0  dc 0 ac 1
l1   in  m  {_value(inductance)}
r1   m   c  {_value(resistance)}
c1   c   f  {_value(capacitance)}
h1   f   s  vs {_value(-transresistance)}
vs   s   0  0
{CONTROL}ac lin {AC_POINTS} {_value(start)} {_value(stop)}
let loop = i(vs)
wrdata response.txt loop
.endc
.end
"""


def parallel_deck(inductance, resistance, capacitance, transconductance, start, stop):
    """Fig. 1(b): a current source into L, C and Rp, with a VCCS Gm v back into the node."""
    return f"""fig1b parallel tank with a VCCS
iin  0   v  dc 0 ac 1
l1   v   0  {_value(inductance)}
c1   v   0  {_value(capacitance)}
r1   v   0  {_value(resistance)}
g1   0   v  v 0 {_value(transconductance)}
{CONTROL}ac lin {AC_POINTS} {_value(start)} {_value(stop)}
let node = v(v)
wrdata response.txt node
.endc
.end
"""


def loop_netlist(loop, cubic=None, source=None):
    """Element lines of Fig. 2, with a noise source for each nonzero noise input.

    `source` is the line that drives node `drive`; an AC source of 1 V if None.
    A B source takes real cubic terms only.
    """
    cubic = cubic or Cubic()
    for name in ("series", "transresistance", "follower", "output"):
        if complex(getattr(cubic, name)).imag != 0:
            raise AnalysisError(f"cubic {name} is complex, which a B source cannot hold")
    cubic = Cubic(**{name: complex(getattr(cubic, name)).real
                     for name in ("series", "transresistance", "follower", "output")})
    lines = [source or "vin drive 0 dc 0 ac 1"]

    # Input and its source noise
    if loop.source_resistance > 0:
        lines += ["es in drive ns 0 1", f"rns ns 0 {_value(loop.source_resistance)}"]
    else:
        lines += ["vsrc in drive 0"]
    lines += [f"c2 in x {_value(loop.c2)}",
              "vf vo vfc 0",
              f"c1 vfc x {_value(loop.c1)}"]
    if loop.cx > 0:
        lines += [f"cx x 0 {_value(loop.cx)}"]
    if loop.node_noise_conductance > 0:
        lines += [f"gx 0 x nx 0 {_value(loop.node_noise_conductance)}",
                  f"rnx nx 0 {_value(1 / loop.node_noise_conductance)}"]

    # Loop: L, its current sense, the series cubic, the passive resistance
    lines += [f"l1 x m {_value(loop.inductance)}", "vl m m2 0"]
    if cubic.series:
        lines += [f"bs m2 m3 v = {_value(cubic.series)}*i(vl)*i(vl)*i(vl)"]
    else:
        lines += ["vs3 m2 m3 0"]
    lines += [f"rl m3 mq {_value(loop.resistance - loop.input_resistance - loop.quiet_resistance)}"]
    if loop.quiet_resistance > 0:
        lines += [f"rq mq e {_value(loop.quiet_resistance)} noisy=0"]
    else:
        lines += ["vq mq e 0"]
    if loop.noise_resistance > 0:
        lines += ["ea e p na 0 1", f"rna na 0 {_value(loop.noise_resistance)}"]
    else:
        lines += ["va e p 0"]
    if loop.noise_conductance > 0:
        lines += [f"gp 0 p np 0 {_value(loop.noise_conductance)}",
                  f"rnp np 0 {_value(1 / loop.noise_conductance)}"]
    if loop.input_resistance > 0:
        lines += [f"rd p s {_value(loop.input_resistance)} noisy=0"]
    else:
        lines += ["vd p s 0"]
    lines += ["vs s 0 0"]

    # Amplifier: transresistance with its cubic, one pole, noise and follower at the output
    if cubic.transresistance:
        lines += [f"bh nh 0 v = {_value(loop.transresistance)}*i(vs)"
                  f" + {_value(cubic.transresistance)}*i(vs)*i(vs)*i(vs)"]
    else:
        lines += [f"h1 nh 0 vs {_value(loop.transresistance)}"]
    if loop.ideal:
        lines += ["ep a 0 nh 0 1"]
    else:
        lines += ["gpole 0 pa nh 0 1m", "gload pa 0 pa 0 1m",
                  f"cpole pa 0 {_value(1e-3 / loop.pole)}", "ep a 0 pa 0 1"]
    if loop.output_noise_resistance > 0:
        lines += ["eo vo1 a no 0 1", f"rno no 0 {_value(loop.output_noise_resistance)}"]
    else:
        lines += ["vo1a vo1 a 0"]
    if cubic.output:
        lines += [f"bo vo2 vo1 v = {_value(cubic.output)}*i(vs)*i(vs)*i(vs)"]
    else:
        lines += ["vo2s vo2 vo1 0"]
    if cubic.follower:
        lines += [f"bf vo vo2 v = {_value(-cubic.follower)}*i(vf)*i(vf)*i(vf)"]
    else:
        lines += ["vo1s vo vo2 0"]
    return "\n".join(lines) + "\n"


def ac_deck(loop, start, stop, points=AC_POINTS):
    return f"""fig2 loop AC
{loop_netlist(loop)}.temp {_value(loop.temperature - 273.15)}
{CONTROL}ac lin {points} {_value(start)} {_value(stop)}
let loop = i(vl)
let out = v(vo)
wrdata loop.txt loop
wrdata out.txt out
.endc
.end
"""


def noise_deck(loop, start, stop, points=NOISE_POINTS):
    return f"""fig2 loop noise
{loop_netlist(loop)}.temp {_value(loop.temperature - 273.15)}
{CONTROL}noise v(vo) vin lin {points} {_value(start)} {_value(stop)}
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def tones_deck(loop, cubic, amplitude, lower, upper, settle):
    step = 1 / RECORD_BIN_HZ / RECORD_POINTS
    source = (f"bin drive 0 v = {_value(amplitude)}*(sin({_value(2 * math.pi * lower)}*time)"
              f" + sin({_value(2 * math.pi * upper)}*time))")
    return f"""fig2 loop two tones
{loop_netlist(loop, cubic, source)}.options reltol=1e-6 abstol=1e-15 vntol=1e-12
.tran {_value(step)} {_value(settle + 1 / RECORD_BIN_HZ)} {_value(settle)} {_value(step / STEPS_PER_SAMPLE)}
{CONTROL}run
linearize v(vo) vl#branch
let out = v(vo)
let loop = vl#branch
wrdata tones.txt out loop
.endc
.end
"""


def simulate(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    ngspice(folder)
    return folder


# ------------------------------------------------------------------------------
# Poles from AC data
# ------------------------------------------------------------------------------

def fit_modes(frequency, response, zeros, poles, scale):
    """Roots in rad/s of a rational fit N(s)/D(s) to an AC response, D of degree `poles`.

    Linear least squares on H D = N (Levy's form), in s/scale so the columns
    stay of one size, then three Sanathanan-Koerner steps that weight each row
    by 1/|D| of the step before.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape:
        raise MeasureError(f"frequency and response differ in shape: {frequency.shape}, "
                           f"{response.shape}")
    if frequency.size < zeros + poles + 2:
        raise MeasureError(f"{frequency.size} samples are too few to fit {zeros} zeros and "
                           f"{poles} poles")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("response to fit is not finite")
    s = 2j * np.pi * frequency / scale
    weight = np.ones(frequency.size)
    for _ in range(4):
        numerator = np.stack([s ** k for k in range(zeros + 1)], axis=1)
        denominator = np.stack([-response * s ** k for k in range(1, poles + 1)], axis=1)
        system = np.concatenate([numerator, denominator], axis=1) * weight[:, None]
        target = response * weight
        stacked = np.concatenate([system.real, system.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]),
                                       rcond=None)
        coefficients = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(np.polyval(coefficients[::-1], s))
    return np.roots(coefficients[::-1]) * scale


def modes_from_roots(roots):
    """(omega, Q, real pole) of a stable set of roots holding one complex pair."""
    pair = [root for root in roots if root.imag > 0]
    if len(pair) != 1:
        raise MeasureError(f"no single complex pair among {roots}")
    if np.any(np.real(roots) >= 0):
        raise MeasureError(f"fitted roots in the right half plane: {roots}")
    real = [root for root in roots if abs(root.imag) < 1e-9 * abs(root)]
    return abs(pair[0]), abs(pair[0]) / (-2 * pair[0].real), (-real[0].real if real else math.inf)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def check_series(folder, q_inductor=4.0, loop_gain=0.8, inductance=23.5e-9, frequency=2.45e9):
    """Relation (1a) on Fig. 1(a)."""
    omega = 2 * math.pi * frequency
    resistance = omega * inductance / q_inductor
    capacitance = 1 / (omega ** 2 * inductance)
    text = series_deck(inductance, resistance, capacitance, loop_gain * resistance,
                       0.8 * frequency, 1.2 * frequency)
    found = resonance(*read_ac(simulate(folder, text) / "response.txt", "loop"))
    if not found.stable:
        raise MeasureError(f"Fig. 1(a) with loop gain {loop_gain} is unstable")
    return [relative("(1a)", "w0", frequency, found.f0, OMEGA_TOLERANCE),
            relative("(1a)", "Q", series_q(q_inductor, loop_gain), found.q, Q_TOLERANCE)]


def check_parallel(folder, q_inductor=4.0, loop_gain=0.8, inductance=23.5e-9, frequency=2.45e9):
    """Relation (1b) on Fig. 1(b)."""
    omega = 2 * math.pi * frequency
    resistance = q_inductor * omega * inductance
    capacitance = 1 / (omega ** 2 * inductance)
    text = parallel_deck(inductance, resistance, capacitance, loop_gain / resistance,
                         0.8 * frequency, 1.2 * frequency)
    found = resonance(*read_ac(simulate(folder, text) / "response.txt", "node"))
    return [relative("(1b)", "w0", frequency, found.f0, OMEGA_TOLERANCE),
            relative("(1b)", "Q", parallel_q(q_inductor, loop_gain), found.q, Q_TOLERANCE)]


def loop_ac(folder, loop, span=0.5):
    """Resonance of the loop current and the output response of Fig. 2 over f0 -+ span f0."""
    centre = loop.omega0 / (2 * math.pi)
    folder = simulate(folder, ac_deck(loop, (1 - span) * centre, (1 + span) * centre))
    return resonance(*read_ac(folder / "loop.txt", "loop")), read_ac(folder / "out.txt", "out")


def check_ideal(folder, loop=IDEAL):
    """Relations (8) and (9): an ideal amplifier, the loop current's peak and 3 dB band."""
    found, _ = loop_ac(folder, loop)
    mode = ideal_mode(loop)
    return [relative("(8)", "w0", mode.frequency, found.f0, OMEGA_TOLERANCE),
            relative("(8)", "bandwidth", mode.frequency / mode.q, found.bw, Q_TOLERANCE),
            relative("(9)", "Q", mode.q, found.q, Q_TOLERANCE)]


def check_pole(folder, loop=FILTER):
    """Relations (10) to (13): the modes fitted to v_o/v_in against the roots and the closed forms."""
    _, (frequency, response) = loop_ac(folder, loop, span=0.9)
    omega, q, pole = modes_from_roots(fit_modes(frequency, response, 1, 3, loop.omega0))
    exact, closed = exact_mode(loop), closed_mode(loop)
    return [relative("(10)", "w0, roots", exact.omega, omega, OMEGA_TOLERANCE),
            relative("(10)", "Q, roots", exact.q, q, Q_TOLERANCE),
            relative("(10)", "parasitic pole, roots", exact.pole, pole, POLE_TOLERANCE),
            relative("(11)", "w0, closed form", closed.omega, omega, OMEGA_TOLERANCE),
            relative("(12)", "Q, closed form", closed.q, q, Q_TOLERANCE),
            relative("(13)", "parasitic pole, closed form", closed.pole, pole, POLE_TOLERANCE)]


def check_unstable(folder, loop=UNSTABLE):
    """A loop gain past 1: the relations must refuse it and the bench must find it unstable."""
    try:
        exact_mode(loop)
    except UnstableError:
        refused = True
    else:
        refused = False
    found, _ = loop_ac(folder, loop)
    return refused, found.stable


def band_noise_of(folder, loop, low, high):
    folder = simulate(folder, noise_deck(loop, low, high))
    return band_noise(*read_spectrum(folder / "noise.txt", "onoise_spectrum"), low, high)


def check_noise(folder, loop=FILTER):
    """Relation (16): output noise over the 3 dB band, from the transfers and in closed form."""
    low, high = three_db_band(loop)
    measured = 10 * math.log10(band_noise_of(folder, loop, low, high) ** 2)
    exact = 10 * math.log10(sum(band_power(loop, low, high).values()))
    closed = 10 * math.log10(sum(closed_band_power(loop).values()))
    return [decibels("(16)", "3 dB band noise, transfers", exact, measured, NOISE_TOLERANCE_DB),
            decibels("(16)", "3 dB band noise, closed form", closed, measured,
                     NOISE_TOLERANCE_DB)]


def tone_pair(loop):
    """The realised mode and two tones on adjacent record bins about its centre."""
    mode = exact_mode(loop)
    lower = round(mode.frequency / RECORD_BIN_HZ - 0.5) * RECORD_BIN_HZ
    return mode, lower, lower + RECORD_BIN_HZ


class Record(NamedTuple):
    """IM3 in dBc, output tones in V peak and loop current tones in A peak, lower tone first."""
    im3_dbc: float
    outputs: tuple
    currents: tuple


def two_tone_run(folder, loop, cubic, amplitude):
    """One coherent two-tone record of Fig. 2, two tones of `amplitude` V peak at the input."""
    mode, lower, upper = tone_pair(loop)
    settle = SETTLE_TIME_CONSTANTS * 2 * mode.q / mode.omega
    folder = simulate(folder, tones_deck(loop, cubic, amplitude, lower, upper, settle))
    path = folder / "tones.txt"
    time, out = read_tran(path, "out")
    _, current = read_tran(path, "loop")
    if time.size != RECORD_POINTS + 1:
        raise MeasureError(f"{path}: {time.size} samples, {RECORD_POINTS + 1} expected")
    frequencies = (lower, upper, 2 * lower - upper, 2 * upper - lower)
    tones = tone_amplitudes(time[:-1], out[:-1], frequencies)
    currents = tone_amplitudes(time[:-1], current[:-1], frequencies[:2])
    im3, _ = intermodulation(*tones)
    return Record(im3, tuple(abs(tone) for tone in tones[:2]),
                  tuple(abs(tone) for tone in currents))


def check_distortion(folder, loop=IDEAL, cubic=TRANSRESISTANCE, name="cubic Rm"):
    """Relation (18) near -40 dBc, third order and carried, and the Volterra step there.

    Near -40 dBc the tones have compressed (or expanded) by some 0.2 dB, which
    moves IM3 by 0.4 dB at a fixed input. Relation (18) holds at the loop
    current the filter carries, so the closed forms and the Volterra step
    are taken at the smaller loop current tone of the record. The
    harmonic-balance step is taken at the input level, because it finds the
    carried tones itself.
    """
    mode, lower, upper = tone_pair(loop)
    current = landing_current(loop, cubic)
    amplitude = current / abs(loop.loop_current(mode.frequency)[0])
    record = two_tone_run(folder, loop, cubic, amplitude)
    measured = record.im3_dbc
    linear = np.abs(loop.loop_current([lower, upper])) * amplitude
    carried = min(record.currents)
    closed = 20 * math.log10(filter_im3(loop, cubic, carried))
    volterra = (im3_dbc(loop, cubic, amplitude, lower, upper)
                + 40 * math.log10(carried / float(np.min(linear))))
    corrected = 20 * math.log10(carried_filter_im3(loop, cubic, carried))
    balance = carried_im3_dbc(loop, cubic, amplitude, lower, upper)
    return [decibels("(18)", f"IM3, {name}, closed form", closed, measured, IM3_TOLERANCE_DB),
            decibels("(18)", f"IM3, {name}, Volterra step", volterra, measured,
                     IM3_TOLERANCE_DB),
            decibels("(18c)", f"IM3, {name}, carried form", corrected, measured,
                     IM3_TOLERANCE_DB),
            decibels("(18c)", f"IM3, {name}, harmonic balance", balance, measured,
                     IM3_TOLERANCE_DB)]


def check_range(folder, loop=FILTER, cubic=DIODE):
    """Relation (17): DR from the landing current of (18) and the noise of (16).

    The record's tone is moved to -40.0 dBc by the IM3's 2 dB per dB of level,
    which holds for a single cubic term far below compression.
    """
    folder = Path(folder)
    mode, lower, upper = tone_pair(loop)
    current = landing_current(loop, cubic)
    amplitude = current / abs(loop.loop_current(mode.frequency)[0])
    record = two_tone_run(folder / "tones", loop, cubic, amplitude)
    landed = min(record.outputs) * 10 ** ((-40.0 - record.im3_dbc) / 40)
    low, high = three_db_band(loop)
    noise = band_noise_of(folder / "noise", loop, low, high)
    measured = 10 * math.log10(landed ** 2 / 2 / noise ** 2)
    carried = carried_landing_current(loop, cubic)
    return [decibels("(17)", "DR, transfers", dynamic_range(loop, current), measured,
                     DR_TOLERANCE_DB),
            decibels("(17)", "DR, closed form", closed_dynamic_range(loop, current), measured,
                     DR_TOLERANCE_DB),
            decibels("(17)", "DR, transfers, carried landing", dynamic_range(loop, carried),
                     measured, DR_TOLERANCE_DB)]


def run_all(out):
    out = Path(out)
    checks = []
    checks += check_series(out / "fig1a")
    checks += check_parallel(out / "fig1b")
    checks += check_ideal(out / "ideal")
    checks += check_pole(out / "pole")
    checks += check_noise(out / "noise")
    checks += check_distortion(out / "im3_rm", IDEAL, TRANSRESISTANCE, "cubic Rm")
    checks += check_distortion(out / "im3_diode", FILTER, DIODE, "diode")
    checks += check_distortion(out / "im3_compressing", FILTER, COMPRESSING, "compressing output")
    checks += check_distortion(out / "im3_expanding", FILTER, EXPANDING, "expanding output")
    checks += check_range(out / "range")
    refused, stable = check_unstable(out / "unstable")
    return checks, refused, stable


def print_checks(checks, listed_misses, program):
    """Print the table of checks, and return those that pass where a miss is listed or miss where none is."""
    print(f"{'relation':8s} {'figure':46s} {'analysis':>14s} {'ngspice':>14s} {'error':>10s} "
          f"{'limit':>8s}")
    for check in checks:
        listed = (check.relation, check.figure) in listed_misses
        print(check.line() + (" (listed miss)" if listed else ""))
    unlisted = [check for check in checks
                if check.passed == ((check.relation, check.figure) in listed_misses)]
    for check in unlisted:
        print(f"{program}: {check.relation} {check.figure} "
              f"{'passes but is listed as a miss' if check.passed else 'misses its limit'}",
              file=sys.stderr)
    return unlisted


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", help="run folder")
    arguments = parser.parse_args(argv)
    try:
        checks, refused, stable = run_all(arguments.out)
    except (AnalysisError, MeasureError, BenchError) as error:
        print(f"behavioural: {error}", file=sys.stderr)
        return 1
    unlisted = print_checks(checks, LISTED_MISSES, "behavioural")
    print(f"unstable set: analysis {'refuses it' if refused else 'GIVES A MODE'}, "
          f"ngspice {'UNSTABLE' if not stable else 'stable'}")
    return 0 if not unlisted and refused and not stable else 1


if __name__ == "__main__":
    sys.exit(main())
