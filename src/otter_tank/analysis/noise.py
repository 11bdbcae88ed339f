# ==============================================================================
# noise.py          Output noise and dynamic range, relations (16), (17)
# ==============================================================================
"""Output noise of the loop as a sum over its noise inputs, and its dynamic range.

Each noise input k has a one-sided density S_k (per Hz) and a transfer T_k to
the amplifier output, so the output noise power over a band is the sum of the
integrals of S_k |T_k|^2. Over every frequency that integral is S_k ||T_k||^2/2,
with ||T||^2 the squared H2 norm of relation (15), the integral of |T(j2 pi f)|^2
over positive and negative f. A bandpass T holds exactly half of it in its
3 dB band.
"""

import math

import numpy as np

from .loop import BOLTZMANN, INPUTS, AnalysisError, closed_mode, exact_mode

BAND_POINTS = 4001


def densities(loop):
    """One-sided density of each noise input, V^2/Hz or A^2/Hz."""
    thermal = 4 * BOLTZMANN * loop.temperature
    return {
        "v_in":   thermal * loop.source_resistance,
        "e_loop": thermal * (loop.resistance - loop.input_resistance - loop.quiet_resistance),
        "e_amp":  thermal * loop.noise_resistance,
        "i_p":    thermal * loop.noise_conductance,
        "i_x":    thermal * loop.node_noise_conductance,
        "e_out":  thermal * loop.output_noise_resistance,
    }


def three_db_band(loop):
    """(low, high) in Hz, the realised f0 -+ half the bandwidth."""
    mode = exact_mode(loop)
    return mode.frequency - mode.frequency / mode.q / 2, mode.frequency + mode.frequency / mode.q / 2


def band_power(loop, low, high, points=BAND_POINTS):
    """Output noise power in V^2 of each noise input over low..high Hz.

    The band is integrated by Simpson's rule on an even grid; 4001 points
    hold a Q of 1000 over its 3 dB band to better than 1e-6.
    """
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise AnalysisError(f"band {low:.6g} to {high:.6g} Hz is empty")
    if points < 3 or points % 2 == 0:
        raise AnalysisError(f"Simpson's rule needs an odd count of at least 3, not {points}")
    frequency = np.linspace(low, high, points)
    weights = np.ones(points)
    weights[1:-1:2] = 4
    weights[2:-1:2] = 2
    weights *= (high - low) / (points - 1) / 3
    powers = {}
    for source, density in densities(loop).items():
        if density == 0:
            powers[source] = 0.0
            continue
        gain = np.abs(loop.response(frequency, source)) ** 2
        powers[source] = float(density * np.sum(weights * gain))
    return powers


def h2_norm(loop, source):
    """H2 norm of the transfer from `source` to v_o, from the controllability Gramian.

    A transfer with a direct path (a feedthrough D) has no finite norm.
    """
    A, B, C, D = loop.matrices()
    column = INPUTS.index(source)
    if D[0, column] != 0:
        raise AnalysisError(f"the transfer from {source} has a direct path to the output, "
                            "so its H2 norm is infinite")
    if np.any(np.linalg.eigvals(A).real >= 0):
        raise AnalysisError("the loop is unstable, so no H2 norm exists")
    size = A.shape[0]
    identity = np.eye(size)
    b = B[:, [column]]
    # A P + P A^T + B B^T = 0, solved in Kronecker form
    gramian = np.linalg.solve(np.kron(identity, A) + np.kron(A, identity),
                              -(b @ b.T).reshape(-1, order="F")).reshape(size, size, order="F")
    return math.sqrt(float((C @ gramian @ C.T).item()))


def h2_power(loop):
    """Relation (16): output noise power in V^2 over every frequency, S_k ||T_k||^2/2."""
    return {source: density * h2_norm(loop, source) ** 2 / 2 if density else 0.0
            for source, density in densities(loop).items()}


# ------------------------------------------------------------------------------
# Closed forms at the centre
# ------------------------------------------------------------------------------

def centre_gains(loop):
    """(|T_k| at the realised centre, a_k) of each noise input, from the loop's phasors.

    At the centre w the loop impedance Z = jwL + R + 1/(jwC) - alpha Rm A is
    real, so a series source drives i = e/Z. Current into P also drops r_d i_p,
    and what reaches v_o is Rm A (i + i_p), so its transfer is Rm A (Z + alpha
    Rm A - r_d)/Z. Noise at the output returns through alpha as well, (Z +
    alpha Rm A)/Z. Current into X reaches the loop through 1/(jwC). a_k is the
    part of the numerator that stays when the band is left, zero for a source
    that reaches v_o only through the loop.
    """
    omega = closed_mode(loop).omega
    impedance = loop.loop_impedance(omega)
    if impedance.real <= 0:
        raise AnalysisError(f"loop resistance {impedance.real:.4g} ohm at the centre, "
                            "the loop oscillates")
    gain = loop.amplifier(omega)
    feedback = loop.alpha * gain
    return {
        "v_in":   (abs(gain * loop.c2 / loop.capacitance / impedance), 0.0),
        "e_loop": (abs(gain / impedance), 0.0),
        "e_amp":  (abs(gain / impedance), 0.0),
        "i_p":    (abs(gain * (impedance + feedback - loop.input_resistance) / impedance),
                   abs(impedance + feedback - loop.input_resistance)),
        "i_x":    (abs(gain / (1j * omega * loop.capacitance * impedance)), 0.0),
        "e_out":  (abs((impedance + feedback) / impedance), abs(impedance + feedback)),
    }


def closed_band_power(loop, half_width=1.0):
    """Relation (16) in closed form, over f0 -+ half_width bandwidths/2 (1 is the 3 dB band).

    Near the centre, with u = 2 Q (f - f0)/f0, the loop impedance is
    Z (1 + j u), so a series source sees the Lorentzian |T|^2/(1 + u^2).
    Current into P and noise at the output also reach v_o directly, which
    adds a term in u^2: |T|^2 (a^2 + Z^2 u^2)/(a^2 (1 + u^2)). Over u from -U
    to U the two terms give 2 atan(U) and 2 U - 2 atan(U), and df = f0/(2 Q) du.
    The realised f0 and Q of relations (11) and (12) set the band.
    """
    if not (math.isfinite(half_width) and half_width > 0):
        raise AnalysisError(f"half_width must be a positive number of bandwidths, not {half_width}")
    mode = closed_mode(loop)
    step = mode.frequency / (2 * mode.q)
    lorentz = 2 * math.atan(half_width) * step
    rest = (2 * half_width - 2 * math.atan(half_width)) * step
    effective = loop.loop_impedance(mode.omega).real
    powers = {}
    for source, density in densities(loop).items():
        gain, direct = centre_gains(loop)[source]
        share = lorentz
        if direct:
            share += rest * (effective / direct) ** 2
        powers[source] = density * gain ** 2 * share
    return powers


def noise_resistance_total(loop):
    """Every noise input referred to a series voltage in the loop, as a resistance in ohm."""
    gains = centre_gains(loop)
    thermal = 4 * BOLTZMANN * loop.temperature
    series = gains["e_loop"][0]
    return sum(density * (gains[source][0] / series) ** 2
               for source, density in densities(loop).items()) / thermal


# ------------------------------------------------------------------------------
# Dynamic range, relation (17)
# ------------------------------------------------------------------------------

def dynamic_range(loop, current, frequency=None, points=BAND_POINTS):
    """DR in dB: one tone of loop current `current` (A peak) at the output, over the 3 dB band noise.

    The tone sits at `frequency`, or at the realised f0.
    """
    if not (math.isfinite(current) and current > 0):
        raise AnalysisError(f"loop current must be a positive amplitude, not {current!r}")
    mode = exact_mode(loop)
    frequency = mode.frequency if frequency is None else frequency
    tone = abs(loop.amplifier(2 * math.pi * frequency)) * current
    noise = sum(band_power(loop, *three_db_band(loop), points).values())
    if not noise > 0:
        raise AnalysisError("the loop has no noise input")
    return 10 * math.log10(tone ** 2 / 2 / noise)


def closed_dynamic_range(loop, current, fraction=0.5):
    """Relation (17) in closed form: I_rms^2 over the loop current noise, in dB.

    A series noise voltage of density 4 k T R_n drives a loop current of
    4 k T R_n (pi/2)(f0/Q)/Z^2 over every frequency, `fraction` of it in the
    3 dB band, with Z the loop resistance at the centre. With an ideal
    amplifier Z = w0 L/Q, which gives k T R_n Q/(2 w0 L^2) in the 3 dB band.
    """
    if not (math.isfinite(current) and current > 0):
        raise AnalysisError(f"loop current must be a positive amplitude, not {current!r}")
    resistance = noise_resistance_total(loop)
    if not resistance > 0:
        raise AnalysisError("the loop has no noise input")
    mode = closed_mode(loop)
    effective = loop.loop_impedance(mode.omega).real
    noise = (4 * BOLTZMANN * loop.temperature * resistance * math.pi / 2 * mode.frequency / mode.q
             * fraction / effective ** 2)
    return 10 * math.log10(current ** 2 / 2 / noise)
