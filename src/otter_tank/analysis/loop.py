# ==============================================================================
# loop.py           State-space loop of the paper's Fig. 2
# ==============================================================================
"""The half circuit of Fig. 2 of Duncan, Martin and Sedra as a state-space system.

The loop runs from node X through L and the loop resistance into the input of
the transresistance amplifier (node P), whose input resistance r_d is part of
the loop resistance. C1 ties X to the amplifier output, C2 to the input and Cx
to ground. The states are the loop current i, the charge q = C v_X - C1 v_o -
C2 v_in of node X, and the amplifier's own state where it has a pole.

Inputs, in the order of INPUTS:

    v_in     signal or source voltage at the input
    e_loop   thermal voltage of the passive loop resistance, R - r_d - R_q
    e_amp    amplifier voltage noise in series with its input
    i_p      current into node P, which flows into r_d
    i_x      current into node X
    e_out    amplifier noise at its output
    e_gain   voltage added to Rm i ahead of the amplifier's pole

The one output is the amplifier output v_o.
"""

import math
import numbers
import re
from dataclasses import MISSING, dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
ROOM_KELVIN = 300.15

INPUTS = ("v_in", "e_loop", "e_amp", "i_p", "i_x", "e_out", "e_gain")


NUMBER = re.compile(r"[+-]?((\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|inf)", re.IGNORECASE)


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


class AnalysisError(ValueError):
    """Parameters outside the analysis, or a loop that cannot be analysed."""


class UnstableError(AnalysisError):
    """The natural modes include one in the right half plane."""

    def __init__(self, message, roots):
        super().__init__(message)
        self.roots = roots


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# (least, strict, unit): a value must be above `least`, or at least `least`
# where strict is False
LIMITS = {
    "inductance":               (0.0, True, "H"),
    "resistance":               (0.0, True, "ohm"),
    "c1":                       (0.0, True, "F"),
    "c2":                       (0.0, True, "F"),
    "cx":                       (0.0, False, "F"),
    "transresistance":          (None, False, "ohm"),
    "pole":                     (0.0, True, "rad/s"),
    "input_resistance":         (0.0, False, "ohm"),
    "quiet_resistance":         (0.0, False, "ohm"),
    "noise_resistance":         (0.0, False, "ohm"),
    "noise_conductance":        (0.0, False, "S"),
    "node_noise_conductance":   (0.0, False, "S"),
    "output_noise_resistance":  (0.0, False, "ohm"),
    "source_resistance":        (0.0, False, "ohm"),
    "temperature":              (0.0, True, "K"),
}


@dataclass(frozen=True)
class Loop:
    """One half of the filter, SI units. A pole of math.inf is an ideal amplifier.

    The loop resistance holds r_d (input_resistance) and the shares of the
    source and the follower seen through C2 and C1 (quiet_resistance). Their
    noise is that of the source and amplifier inputs, so the loop's own
    thermal noise comes from what is left.
    """

    inductance: float
    resistance: float
    c1: float
    c2: float
    cx: float = 0.0
    transresistance: float = 0.0
    pole: float = math.inf
    input_resistance: float = 0.0
    quiet_resistance: float = 0.0
    noise_resistance: float = 0.0
    noise_conductance: float = 0.0
    node_noise_conductance: float = 0.0
    output_noise_resistance: float = 0.0
    source_resistance: float = 0.0
    temperature: float = ROOM_KELVIN

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            least, strict, unit = LIMITS[item.name]
            if not is_number(value):
                raise AnalysisError(f"{item.name} must be a number in {unit}, not {value!r}")
            if math.isnan(value) or (math.isinf(value) and item.name != "pole"):
                raise AnalysisError(f"{item.name} must be finite, not {value}")
            if least is not None and (value <= least if strict else value < least):
                relation = "above" if strict else "at least"
                raise AnalysisError(f"{item.name} must be {relation} {least:g} {unit}, "
                                    f"not {value:g}")
        if self.input_resistance + self.quiet_resistance >= self.resistance:
            raise AnalysisError(f"input_resistance {self.input_resistance:g} ohm and "
                                f"quiet_resistance {self.quiet_resistance:g} ohm must together "
                                f"stay below the loop resistance {self.resistance:g} ohm, "
                                "which holds them")

    @classmethod
    def from_mapping(cls, values):
        """A Loop from a mapping of field names to numbers or numeric strings."""
        known = {item.name: item for item in fields(cls)}
        unknown = sorted(set(values) - set(known))
        if unknown:
            raise AnalysisError(f"unknown parameter {', '.join(unknown)}")
        missing = [name for name, item in known.items()
                   if name not in values and item.default is MISSING]
        if missing:
            raise AnalysisError(f"missing parameter {', '.join(missing)}")
        parsed = {}
        for name, value in values.items():
            if isinstance(value, str):
                if not NUMBER.fullmatch(value.strip()):
                    raise AnalysisError(f"{name} is not a number: {value!r}")
                value = float(value)
            parsed[name] = value
        return cls(**parsed)

    # --------------------------------------------------------------------------
    # Derived values
    # --------------------------------------------------------------------------

    @property
    def capacitance(self):
        return self.c1 + self.c2 + self.cx

    @property
    def alpha(self):
        return self.c1 / self.capacitance

    @property
    def ideal(self):
        return math.isinf(self.pole)

    @property
    def omega0(self):
        """Natural frequency of the loop with an ideal amplifier, relation (8)."""
        return 1 / math.sqrt(self.inductance * self.capacitance)

    @property
    def q_inductor(self):
        """Q of the loop's own L and R at omega0, the Q_L of relations (1) and (9)."""
        return self.omega0 * self.inductance / self.resistance

    @property
    def loop_gain(self):
        """alpha Rm / R, the loop gain at resonance with an ideal amplifier."""
        return self.alpha * self.transresistance / self.resistance

    @property
    def effective_resistance(self):
        return self.resistance - self.alpha * self.transresistance

    # --------------------------------------------------------------------------
    # State space
    # --------------------------------------------------------------------------

    def matrices(self):
        """(A, B, C, D) of the loop, inputs in the order of INPUTS."""
        L, R, C = self.inductance, self.resistance, self.capacitance
        c1, c2, rm, rd = self.c1, self.c2, self.transresistance, self.input_resistance
        alpha, share = c1 / C, c2 / C

        # v_o in terms of the states and inputs, then v_X = (q + C1 v_o + C2 v_in)/C
        if self.ideal:
            states = 2
            out_state = np.array([rm, 0.0])
            out_input = np.array([0.0, 0.0, 0.0, rm, 0.0, 1.0, 1.0])
        else:
            states = 3
            out_state = np.array([0.0, 0.0, 1.0])
            out_input = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0])

        x_state = np.zeros(states)
        x_state[1] = 1 / C
        x_state += alpha * out_state
        x_input = alpha * out_input
        x_input[0] += share

        A = np.zeros((states, states))
        B = np.zeros((states, len(INPUTS)))

        # Loop: L di/dt = v_X - R i - r_d i_p + e_loop + e_amp
        A[0] = x_state / L
        A[0, 0] -= R / L
        B[0] = x_input / L
        B[0, 1] += 1 / L
        B[0, 2] += 1 / L
        B[0, 3] -= rd / L

        # Node X: dq/dt = -i + i_x
        A[1, 0] = -1.0
        B[1, 4] = 1.0

        # Amplifier pole: dv_a/dt = pole (Rm (i + i_p) - v_a)
        if not self.ideal:
            A[2, 0] = self.pole * rm
            A[2, 2] = -self.pole
            B[2, 3] = self.pole * rm
            B[2, 6] = self.pole

        return A, B, out_state.reshape(1, -1), out_input.reshape(1, -1)

    def states(self, frequency, source="v_in"):
        """Complex transfer from one input to each state, one row per frequency in Hz."""
        A, B, _, _ = self.matrices()
        column = INPUTS.index(source)
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        systems = 2j * np.pi * frequency[:, None, None] * np.eye(A.shape[0]) - A
        drive = np.broadcast_to(B[:, column], (frequency.size, A.shape[0]))[..., None]
        return np.linalg.solve(systems, drive)[..., 0]

    def response(self, frequency, source="v_in"):
        """Complex transfer from one input to v_o at each frequency in Hz."""
        _, _, C, D = self.matrices()
        return self.states(frequency, source) @ C[0] + D[0, INPUTS.index(source)]

    def loop_current(self, frequency, source="v_in"):
        """Complex transfer from one input to the loop current i."""
        return self.states(frequency, source)[:, 0]

    def loop_impedance(self, omega):
        """Z(jw) of the loop as its current sees it, alpha Rm A(jw) included."""
        s = 1j * omega
        gain = 1.0 if self.ideal else 1 / (1 + s / self.pole)
        return (s * self.inductance + self.resistance + 1 / (s * self.capacitance)
                - self.alpha * self.transresistance * gain)

    def amplifier(self, omega):
        """Rm A(jw), the transresistance with its pole."""
        return self.transresistance * (1.0 if self.ideal else 1 / (1 + 1j * omega / self.pole))


# ------------------------------------------------------------------------------
# Relations (1), (8) and (9)
# ------------------------------------------------------------------------------

def series_q(q_inductor, loop_gain):
    """Relation (1a): Q of Fig. 1(a), a CCVS Rm i in series with L and R, loop gain Rm/R."""
    return _enhanced(q_inductor, loop_gain)


def parallel_q(q_inductor, loop_gain):
    """Relation (1b): Q of Fig. 1(b), a VCCS Gm v across L, C and Rp, loop gain Gm Rp."""
    return _enhanced(q_inductor, loop_gain)


def _enhanced(q_inductor, loop_gain):
    for name, value in (("q_inductor", q_inductor), ("loop_gain", loop_gain)):
        if not (is_number(value) and math.isfinite(value)):
            raise AnalysisError(f"{name} must be a finite number, not {value!r}")
    if q_inductor <= 0:
        raise AnalysisError(f"q_inductor must be positive, not {q_inductor:g}")
    if loop_gain >= 1:
        raise UnstableError(f"loop gain {loop_gain:g} is at least 1, so the loop oscillates",
                            roots=None)
    return q_inductor / (1 - loop_gain)


@dataclass(frozen=True)
class Mode:
    """A resonance: frequency in rad/s, Q, and the real closed-loop pole in rad/s."""

    omega: float
    q: float
    pole: float = math.inf

    @property
    def frequency(self):
        return self.omega / (2 * math.pi)

    @property
    def bandwidth(self):
        return self.omega / self.q


def ideal_mode(loop):
    """Relations (8) and (9): w0 = 1/sqrt(LC), bandwidth (R - alpha Rm)/L, Q = Q_L/(1 - alpha Rm/R)."""
    q = _enhanced(loop.q_inductor, loop.loop_gain)
    return Mode(loop.omega0, q)


# ------------------------------------------------------------------------------
# Relations (10) to (13)
# ------------------------------------------------------------------------------

def polynomial(loop):
    """Natural-mode polynomial, highest power first, monic.

    With the pole p_a, (s + p_a)(s^2 L C + s R C + 1) - s alpha Rm p_a C = 0,
    or with an ideal amplifier s^2 + s (R - alpha Rm)/L + 1/(L C).
    """
    L, R, C = loop.inductance, loop.resistance, loop.capacitance
    gain = loop.alpha * loop.transresistance
    if loop.ideal:
        return np.array([1.0, (R - gain) / L, 1 / (L * C)])
    pole = loop.pole
    return np.array([1.0, R / L + pole, 1 / (L * C) + pole * (R - gain) / L, pole / (L * C)])


def exact_mode(loop):
    """Realised w0, Q and closed-loop pole from the roots of the natural-mode polynomial."""
    roots = np.roots(polynomial(loop))
    if np.any(roots.real >= 0):
        raise UnstableError(f"natural mode in the right half plane: "
                            f"{', '.join(f'{root:.4g}' for root in roots)} rad/s", roots)
    pair = [root for root in roots if root.imag > 0]
    if len(pair) != 1:
        raise AnalysisError(f"no complex pole pair among the natural modes: "
                            f"{', '.join(f'{root:.4g}' for root in roots)} rad/s")
    omega = abs(pair[0])
    q = omega / (-2 * pair[0].real)
    real = [root for root in roots if abs(root.imag) == 0]
    pole = -real[0].real if real else math.inf
    return Mode(omega, q, pole)


CLOSED_STEPS = 3


def closed_mode(loop, steps=CLOSED_STEPS):
    """Relations (11) to (13) in closed form, for a pole well above w0.

    The amplifier's A(jw) = 1/(1 + j w/p_a) is taken at the realised w, where
    its lag adds alpha Rm/(p_a (1 + x^2)) to L and its fall takes
    alpha Rm x^2/(1 + x^2) off the negative resistance, x = w/p_a. The first
    step takes x at w0, and each further step at the w found before. The
    closed-loop pole then follows from the sum of the roots, R/L + p_a.
    """
    if loop.ideal:
        return ideal_mode(loop)
    if not (isinstance(steps, int) and steps >= 1):
        raise AnalysisError(f"closed form needs at least one step, not {steps!r}")
    if loop.pole <= loop.omega0:
        raise AnalysisError(f"closed form needs the pole above w0, not at "
                            f"{loop.pole / loop.omega0:.3g} w0")
    L, R, C = loop.inductance, loop.resistance, loop.capacitance
    gain = loop.alpha * loop.transresistance
    omega = loop.omega0
    for _ in range(steps):
        x = omega / loop.pole
        inductance = L + gain / (loop.pole * (1 + x * x))
        resistance = R - gain / (1 + x * x)
        omega = 1 / math.sqrt(inductance * C)
    if resistance <= 0:
        raise UnstableError(f"negative resistance {gain / (1 + x * x):.4g} ohm at w exceeds "
                            f"the loop's {R:.4g} ohm", roots=None)
    q = omega * inductance / resistance
    return Mode(omega, q, R / L + loop.pole - omega / q)
