# ==============================================================================
# distortion.py     Third-order intermodulation, relation (18)
# ==============================================================================
"""IM3 of the loop from weak cubic terms, by one step of a Volterra expansion.

Three cubic terms are held, each in V/A^3:

    series           a drop c_s i^3 in the loop, the input diode's
                     VT ln(1 + i/I_D) taken to third order, c_s = VT/(3 I_D^3)
    transresistance  c_m i^3 added to Rm i ahead of the amplifier's pole
    follower         c_f i_f^3 taken off v_o, i_f the follower's current into
                     C1, c_f = VT/(3 I_F^3)

Two tones drive loop currents I1 and I2 (complex, peak). Each cubic term
makes (3/4) X1^2 X2* at 2 f1 - f2, which enters the linear loop where the
term sits, and the output there is compared with the output tone at f1.
"""

import cmath
import math
import numbers
from dataclasses import dataclass, fields

import numpy as np

from .loop import BOLTZMANN, AnalysisError, UnstableError, is_number, closed_mode

ELECTRON = 1.602176634e-19
LANDING_STEPS = 8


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
