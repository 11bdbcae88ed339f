# ==============================================================================
# distortion.py     Third-order intermodulation, relation (18)
# ==============================================================================
"""IM3 of the loop from weak cubic terms, by one step of a Volterra expansion.

Four cubic terms are held, each in V/A^3:

    series           a drop c_s i^3 in the loop, the input diode's
                     VT ln(1 + i/I_D) taken to third order, c_s = VT/(3 I_D^3)
    transresistance  c_m i^3 added to Rm i ahead of the amplifier's pole
    follower         c_f i_f^3 taken off v_o, i_f the follower's current into
                     C1, c_f = VT/(3 I_F^3)
    output           c_o i^3 added to v_o

Two tones drive loop currents I1 and I2 (complex, peak). Each cubic term
makes (3/4) X1^2 X2* at 2 f1 - f2, which enters the linear loop where the
term sits, and the output there is compared with the output tone at f1.
The carried forms keep the fifth-order products of each term with the tones
it carries, which the enhancement multiplies near -40 dBc.
"""

import cmath
import math
import numbers
from dataclasses import dataclass, fields
from typing import NamedTuple

import numpy as np

from .loop import BOLTZMANN, AnalysisError, UnstableError, is_number, closed_mode

ELECTRON = 1.602176634e-19
LANDING_STEPS = 8

# Fixed-point steps of the carried forms, and the change left after the last
CARRIED_STEPS = 60
CARRIED_SETTLED = 1e-9

# Each term: its field, the loop input it enters by, its sign there, the current it takes
TERMS = (("series",          "e_loop", -1.0, "loop"),
         ("transresistance", "e_gain",  1.0, "loop"),
         ("output",          "e_out",   1.0, "loop"),
         ("follower",        "e_out",  -1.0, "follower"))


@dataclass(frozen=True)
class Cubic:
    series: complex = 0.0
    transresistance: complex = 0.0
    follower: complex = 0.0
    output: complex = 0.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Complex) \
                    or not cmath.isfinite(value):
                raise AnalysisError(f"cubic {item.name} must be a finite number in V/A^3, "
                                    f"not {value!r}")


def junction_cubic(current, temperature):
    """c = VT/(3 I^3) of a junction carrying `current`, in V/A^3."""
    if not (is_number(current) and math.isfinite(current) and current > 0):
        raise AnalysisError(f"junction current must be a positive number in A, not {current!r}")
    if not (is_number(temperature) and math.isfinite(temperature) and temperature > 0):
        raise AnalysisError(f"temperature must be a positive number in K, not {temperature!r}")
    thermal = BOLTZMANN * temperature / ELECTRON
    return thermal / (3 * current ** 3)


# ------------------------------------------------------------------------------
# Volterra step
# ------------------------------------------------------------------------------

def follower_current(loop, frequency, source="v_in"):
    """Transfer from one input to i_f = j w C1 (v_o - v_X), the current into C1."""
    states = loop.states(frequency, source)
    output = loop.response(frequency, source)
    drive = 1.0 if source == "v_in" else 0.0
    node = (states[:, 1] + loop.c1 * output + loop.c2 * drive) / loop.capacitance
    return 2j * np.pi * np.atleast_1d(frequency) * loop.c1 * (output - node)


def intermodulation(loop, cubic, amplitude, lower, upper):
    """(IM3 of the lower sideband, of the upper) as amplitude ratios, two input tones of `amplitude` V peak."""
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise AnalysisError(f"tone amplitude must be positive, not {amplitude!r}")
    if not 0 < lower < upper:
        raise AnalysisError(f"tones {lower:g} and {upper:g} Hz must rise and be positive")
    tones = np.array([lower, upper])
    current = loop.loop_current(tones) * amplitude
    follower = follower_current(loop, tones) * amplitude
    output = loop.response(tones) * amplitude

    ratios = []
    for first, second in ((0, 1), (1, 0)):
        product = 2 * tones[first] - tones[second]
        if product <= 0:
            raise AnalysisError(f"2 f1 - f2 = {product:g} Hz is not a positive frequency")
        loop_term = 0.75 * current[first] ** 2 * np.conj(current[second])
        follower_term = 0.75 * follower[first] ** 2 * np.conj(follower[second])
        sideband = (loop.response(product, "e_loop")[0] * -cubic.series * loop_term
                    + loop.response(product, "e_gain")[0] * cubic.transresistance * loop_term
                    + loop.response(product, "e_out")[0] * (cubic.output * loop_term
                                                            - cubic.follower * follower_term))
        ratios.append(abs(sideband) / abs(output[first]))
    return tuple(ratios)


def im3_dbc(loop, cubic, amplitude, lower, upper):
    """IM3 in dBc, the larger sideband against its neighbouring tone, as the twotone bench takes it."""
    return 20 * math.log10(max(intermodulation(loop, cubic, amplitude, lower, upper)))


# ------------------------------------------------------------------------------
# Relation (18) in closed form
# ------------------------------------------------------------------------------

def centre(loop):
    """(w, Z, Rm A) at the realised centre of relation (11), Z the loop impedance there."""
    omega = closed_mode(loop).omega
    impedance = loop.loop_impedance(omega)
    if impedance.real <= 0:
        raise UnstableError(f"loop resistance {impedance.real:.4g} ohm at the centre, "
                            "the loop oscillates", roots=None)
    return omega, impedance, loop.amplifier(omega)


def centre_follower_share(loop):
    """i_f/i at the centre, j w C1 (Rm A - R - j w L); alpha (1 + j (Rm - R)/(w0 L)) when ideal."""
    omega, _, gain = centre(loop)
    return 1j * omega * loop.c1 * (gain - loop.resistance - 1j * omega * loop.inductance)


def enhancement(loop):
    """|Z + alpha Rm A|/|Z| at the centre, which is Q/Q0 = R/(R - alpha Rm) when ideal."""
    _, impedance, gain = centre(loop)
    return abs(impedance + loop.alpha * gain) / abs(impedance)


def loop_cubic(loop, cubic):
    """Every cubic term referred to a drop in the loop, complex, in V/A^3.

    A term at the output reaches v_o directly and through alpha and the loop,
    so it counts (Z + alpha Rm A)/(Rm A) times, R/Rm with an ideal amplifier.
    The filter's IM3 is then Q/Q0 times the amplifier's, relation (18).
    """
    _, impedance, gain = centre(loop)
    if gain == 0:
        raise AnalysisError("Rm is 0, so the amplifier has no IM3 of its own at the output")
    share = centre_follower_share(loop)
    ahead = 1.0 if loop.ideal else 1 / (1 + 1j * centre(loop)[0] / loop.pole)
    output = (cubic.transresistance * ahead - cubic.follower * abs(share) ** 2 * share
              + cubic.output)
    return cubic.series - output * (impedance + loop.alpha * gain) / gain


def amplifier_im3(loop, cubic, current):
    """IM3 of the amplifier alone at loop current `current` (A peak), over its own loop drop.

    The loop without its enhancement has the resistance |Z + alpha Rm A|, R
    with an ideal amplifier.
    """
    if not (math.isfinite(current) and current > 0):
        raise AnalysisError(f"loop current must be positive, not {current!r}")
    _, impedance, gain = centre(loop)
    return 0.75 * current ** 2 * abs(loop_cubic(loop, cubic)) / abs(impedance + loop.alpha * gain)


def filter_im3(loop, cubic, current):
    """Relation (18): the filter's IM3 at the centre is Q/Q0 times the amplifier's."""
    return enhancement(loop) * amplifier_im3(loop, cubic, current)


def landing_current(loop, cubic, target_dbc=-40.0):
    """Loop current (A peak) at which relation (18) gives `target_dbc`.

    `cubic` may be a function of the loop current, for terms measured at
    several levels; the landing is then found by fixed-point steps.
    """
    if callable(cubic):
        current = landing_current(loop, cubic(None), target_dbc)
        for _ in range(LANDING_STEPS):
            current = landing_current(loop, cubic(current), target_dbc)
        return current
    unit = filter_im3(loop, cubic, 1.0)
    if unit == 0:
        raise AnalysisError("no cubic term, so the IM3 never reaches its target")
    return math.sqrt(10 ** (target_dbc / 20) / unit)


# ------------------------------------------------------------------------------
# Harmonic-balance step at the carried tones
# ------------------------------------------------------------------------------

class Carried(NamedTuple):
    """Loop current tones, output tones and output sidebands (2 f1 - f2, then 2 f2 - f1), peak."""
    currents: tuple
    outputs: tuple
    sidebands: tuple


def _coefficients(cubic):
    return np.array([complex(getattr(cubic, name)) for name, *_ in TERMS])


def _transfers(loop, frequency):
    """(current each term takes, v_o) per volt of each term's cubic at one frequency."""
    count = len(TERMS)
    to_current = np.zeros((count, count), dtype=complex)
    to_output = np.zeros(count, dtype=complex)
    for column, (_, source, sign, _) in enumerate(TERMS):
        taken = {"loop": loop.loop_current(frequency, source)[0],
                 "follower": follower_current(loop, frequency, source)[0]}
        for row, (*_, current) in enumerate(TERMS):
            to_current[row, column] = sign * taken[current]
        to_output[column] = sign * loop.response(frequency, source)[0]
    return to_current, to_output


def settle(step, start, what):
    """CARRIED_STEPS fixed-point steps of `step` from `start`, which must settle by the last."""
    value = start
    for _ in range(CARRIED_STEPS):
        with np.errstate(over="ignore", invalid="ignore"):
            following = step(value)
        if not np.all(np.isfinite(following)):
            raise AnalysisError(f"{what} grow without bound, the level is past the weak cubic")
        change = np.max(np.abs(following - value)) / max(np.max(np.abs(following)), 1e-300)
        value = following
    if not change < CARRIED_SETTLED:
        raise AnalysisError(f"{what} still move by {change:.2g} after {CARRIED_STEPS} steps, "
                            "the level is past the weak cubic")
    return value


def harmonic_balance(loop, cubic, amplitude, lower, upper):
    """Tones and third-order sidebands of two input tones of `amplitude` V peak, to fifth order.

    Each term's fundamental, (3/4 |X1|^2 + 3/2 |X2|^2) X1, goes back into the
    loop until the tones settle. A sideband then sees the term's slope at the
    tones, 3/2 (|X1|^2 + |X2|^2), and the other sideband through 3/2 X1 X2.
    """
    if not (is_number(amplitude) and math.isfinite(amplitude) and amplitude > 0):
        raise AnalysisError(f"tone amplitude must be positive, not {amplitude!r}")
    if not (is_number(lower) and is_number(upper) and 0 < lower < upper < math.inf):
        raise AnalysisError(f"tones {lower!r} and {upper!r} Hz must rise and be positive")
    products = (2 * lower - upper, 2 * upper - lower)
    if products[0] <= 0:
        raise AnalysisError(f"2 f1 - f2 = {products[0]:g} Hz is not a positive frequency")
    coefficients = _coefficients(cubic)

    # Tones
    tones = (lower, upper)
    drive = []
    for frequency in tones:
        current = loop.loop_current(frequency)[0]
        follower = follower_current(loop, frequency)[0]
        drive.append(amplitude * np.array([follower if taken == "follower" else current
                                           for *_, taken in TERMS]))
    drive = np.array(drive)
    at_tones = [_transfers(loop, frequency) for frequency in tones]

    def fundamentals(currents):
        power = np.abs(currents) ** 2
        return coefficients * (0.75 * power + 1.5 * power[::-1]) * currents

    def tone_step(currents):
        terms = fundamentals(currents)
        return drive + np.array([at_tones[k][0] @ terms[k] for k in range(2)])

    currents = settle(tone_step, drive, "tones")
    terms = fundamentals(currents)
    outputs = [amplitude * loop.response(tones[k])[0] + at_tones[k][1] @ terms[k]
               for k in range(2)]

    # Sidebands
    at_products = [_transfers(loop, frequency) for frequency in products]
    source = np.array([0.75 * coefficients * currents[k] ** 2 * np.conj(currents[1 - k])
                       for k in range(2)])
    slope = 1.5 * coefficients * (np.abs(currents[0]) ** 2 + np.abs(currents[1]) ** 2)
    cross = 1.5 * coefficients * currents[0] * currents[1]

    def sideband_step(voltages):
        taken = np.array([at_products[k][0] @ voltages[k] for k in range(2)])
        return source + slope * taken + cross * np.conj(taken[::-1])

    voltages = settle(sideband_step, source, "sidebands")
    sidebands = [at_products[k][1] @ voltages[k] for k in range(2)]
    loop_index = [taken for *_, taken in TERMS].index("loop")
    return Carried(tuple(currents[:, loop_index]), tuple(outputs), tuple(sidebands))


def carried_im3_dbc(loop, cubic, amplitude, lower, upper):
    """IM3 in dBc of the harmonic-balance step, the larger sideband against its neighbour tone."""
    found = harmonic_balance(loop, cubic, amplitude, lower, upper)
    ratios = [abs(side) / abs(tone) for side, tone in zip(found.sidebands, found.outputs)]
    return 20 * math.log10(max(ratios))


# ------------------------------------------------------------------------------
# Relation (18) at the carried current
# ------------------------------------------------------------------------------

def carried_filter_im3(loop, cubic, current):
    """Relation (18) with the loop taken at the tones' own level, `current` A peak per tone.

    At the centre the terms give a cubic c_s in the loop and c_O at v_o, so the
    loop meets d = c_s - alpha c_O. The tones see Z + (9/4) d I^2 and the
    output Rm A + (9/4) c_O I^2. The sideband S sees Z + 3 d I^2 and its twin
    through (3/2) d I^2, so a S + b S* = -(3/4) d I^3.
    """
    if not (is_number(current) and math.isfinite(current) and current > 0):
        raise AnalysisError(f"loop current must be positive, not {current!r}")
    omega, impedance, gain = centre(loop)
    share = centre_follower_share(loop)
    ahead = 1.0 if loop.ideal else 1 / (1 + 1j * omega / loop.pole)
    output = (cubic.transresistance * ahead - cubic.follower * abs(share) ** 2 * share
              + cubic.output)
    drop = cubic.series - loop.alpha * output
    square = current ** 2

    direct = impedance + 3 * drop * square
    twin = 1.5 * drop * square
    source = -0.75 * drop * square * current
    determinant = abs(direct) ** 2 - abs(twin) ** 2
    if determinant <= 0:
        raise UnstableError(f"the sidebands have no stable loop at {current:.4g} A per tone",
                            roots=None)
    sideband = (source * np.conj(direct) - twin * np.conj(source)) / determinant
    output_sideband = (gain * sideband
                       + output * (0.75 * square * current + 3 * square * sideband
                                   + 1.5 * square * np.conj(sideband)))
    tone = current * (gain + 2.25 * output * square)
    if tone == 0:
        raise AnalysisError(f"the output tone vanishes at {current:.4g} A per tone")
    return abs(output_sideband) / abs(tone)


def carried_landing_current(loop, cubic, target_dbc=-40.0):
    """Loop current (A peak) at which the carried relation (18) gives `target_dbc`."""
    if not isinstance(cubic, Cubic):
        raise AnalysisError(f"the carried landing takes one Cubic, not {type(cubic).__name__}")
    target = 10 ** (target_dbc / 20)
    current = landing_current(loop, cubic, target_dbc)
    for _ in range(CARRIED_STEPS):
        following = current * math.sqrt(target / carried_filter_im3(loop, cubic, current))
        change = abs(following / current - 1)
        current = following
    if not change < CARRIED_SETTLED:
        raise AnalysisError(f"landing current still moves by {change:.2g} after "
                            f"{CARRIED_STEPS} steps")
    return current
