# ==============================================================================
# __init__.py       Typed SG13G2 layout primitives
# ==============================================================================

from .cap_array import CapArray
from .guard_ring import GuardRing
from .hbt_pair import HbtPair
from .spiral import Spiral

__all__ = ["CapArray", "GuardRing", "HbtPair", "Spiral"]
