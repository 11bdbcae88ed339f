# ==============================================================================
# search.py         Q sweep and bisection over the control setting
# ==============================================================================

import math
from typing import NamedTuple

from .data import MeasureError
from .resonance import Resonance

TARGET_WINDOW = 0.02


class SearchError(MeasureError):
    """Target Q not reached. `nearest` is the stable step whose Q came nearest the target."""

    def __init__(self, message, nearest):
        super().__init__(f"{message}, nearest stable Q {nearest.resonance.q:.4g}")
        self.nearest = nearest
        self.q = nearest.resonance.q


class Step(NamedTuple):
    setting: float
    resonance: Resonance


def sweep(evaluate, settings):
    """Evaluate the settings in order up to and including the first unstable one."""
    steps = []
    for setting in settings:
        steps.append(Step(setting, evaluate(setting)))
        if not steps[-1].resonance.stable:
            break
    if not steps:
        raise MeasureError("no settings to sweep")
    return steps


def q_range(steps):
    """Least Q of the stable steps, greatest Q of the stable steps set below every unstable one.

    Settings, not list order, decide what lies below the stability edge, so
    steps of a refine_edge() run may follow the sweep's.
    """
    stable = [step for step in steps if step.resonance.stable]
    edge = min((step.setting for step in steps if not step.resonance.stable), default=math.inf)
    below = [step.resonance.q for step in stable if step.setting < edge]
    if not below:
        raise MeasureError(f"no stable step below the first unstable one among {len(steps)}")
    return min(step.resonance.q for step in stable), max(below)


def refine_edge(evaluate, stable, unstable, count, enough):
    """Steps found by halving the way from a stable step to an unstable one.

    The Q of a loop rises without bound towards its stability edge, so the
    greatest Q on a coarse grid says more about the grid than the loop. The
    halving stops after `count` runs or at the first stable Q of `enough`, and
    runs nothing where the stable end already has it. Unstable midpoints are
    returned too, since they move the edge.
    """
    if not stable.resonance.stable or unstable.resonance.stable:
        raise MeasureError(f"settings {stable.setting:.6g} and {unstable.setting:.6g} do "
                           "not bracket a stability edge")
    found = []
    for _ in range(count):
        if stable.resonance.q >= enough:
            break
        middle = (stable.setting + unstable.setting) / 2
        step = Step(middle, evaluate(middle))
        found.append(step)
        if step.resonance.stable:
            stable = step
        else:
            unstable = step
    return found


def find_q(evaluate, target, settings, count):
    """Setting whose Q comes nearest `target`, and its resonance.

    The settings are swept in order until two adjacent stable steps bracket the
    target, Q(lo) < target <= Q(hi), then the bracket is halved `count` times.
    """
    if not (math.isfinite(target) and target > 0):
        raise MeasureError(f"target Q {target} is not a positive number")
    if count < 0:
        raise MeasureError(f"bisection count {count} is negative")

    # Bracket
    evaluated = []
    bracket = None
    for setting in settings:
        step = Step(setting, evaluate(setting))
        if not step.resonance.stable:
            break
        if evaluated:
            pair = sorted((evaluated[-1], step), key=lambda item: item.resonance.q)
            if pair[0].resonance.q < target <= pair[1].resonance.q:
                bracket = pair
        evaluated.append(step)
        if bracket:
            break
    if not evaluated:
        raise MeasureError("no stable step in the sweep")
    if bracket is None:
        raise SearchError(f"no stable bracket of Q {target:.4g} in {len(evaluated)} steps",
                          _nearest(evaluated, target))

    # Bisection
    low, high = bracket
    for _ in range(count):
        middle = (low.setting + high.setting) / 2
        try:
            step = Step(middle, evaluate(middle))
        except MeasureError as error:
            raise SearchError(f"setting {middle:.6g} not measured ({error})",
                              _nearest(evaluated, target)) from None
        if not step.resonance.stable:
            raise SearchError(f"unstable at setting {middle:.6g} between stable settings "
                              f"{low.setting:.6g} and {high.setting:.6g}, Q is not "
                              "monotonic there", _nearest(evaluated, target))
        evaluated.append(step)
        if step.resonance.q < target:
            low = step
        else:
            high = step

    best = _nearest(evaluated, target)
    if abs(best.resonance.q - target) > TARGET_WINDOW * target:
        raise SearchError(f"Q {target:.4g} not reached within {TARGET_WINDOW:.0%} after "
                          f"{count} bisections", best)
    return best.setting, best.resonance


def _nearest(steps, target):
    return min(steps, key=lambda step: abs(step.resonance.q - target))
