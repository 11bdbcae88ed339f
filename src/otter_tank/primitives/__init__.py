# ==============================================================================
# __init__.py       Typed SG13G2 layout primitives
# ==============================================================================

from .cap_array import CapArray
from .guard_ring import GuardRing
from .hbt_pair import HbtPair
from .mirror_array import MirrorArray
from .resistor_pair import ResistorPair
from .spiral import Spiral

__all__ = ["CapArray", "GuardRing", "HbtPair", "MirrorArray", "ResistorPair", "Spiral"]
