# ==============================================================================
# __init__.py       Measurements on the filter bench data
# ==============================================================================

from .data import MeasureError, read_ac, read_columns, read_raw, read_spectrum, read_tran
from .resonance import ResolutionError, Resonance, resonance
from .ring import ring_ratio
from .search import SearchError, Step, find_q, q_range, refine_edge, sweep
from .twotone import (LevelError, Run, band_noise, dynamic_range, intermodulation, level_search,
                      power_dbm, tone_amplitudes)

__all__ = ["LevelError", "MeasureError", "ResolutionError", "Resonance", "Run", "SearchError",
           "Step", "band_noise", "dynamic_range", "find_q", "intermodulation", "level_search",
           "power_dbm", "q_range", "read_ac", "read_columns", "read_raw", "read_spectrum",
           "read_tran", "refine_edge", "resonance", "ring_ratio", "sweep", "tone_amplitudes"]
