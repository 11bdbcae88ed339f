# ==============================================================================
# __init__.py       Measurements on the filter bench data
# ==============================================================================

from .data import MeasureError, read_ac, read_columns, read_tran
from .resonance import ResolutionError, Resonance, resonance
from .ring import ring_ratio
from .search import SearchError, Step, find_q, q_range, refine_edge, sweep

__all__ = ["MeasureError", "ResolutionError", "Resonance", "SearchError", "Step", "find_q",
           "q_range", "read_ac", "read_columns", "read_tran", "refine_edge", "resonance", "ring_ratio", "sweep"]
