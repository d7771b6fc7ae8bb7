from .waveform import MeasurementError, crossings, read_table
from .delays import TAPS, edge_delay, error_pct, nominal_ns, step_pct, worst
from .search import is_late, mean_search, sar_search, span_covers

__all__ = [
    "MeasurementError",
    "TAPS",
    "crossings",
    "edge_delay",
    "error_pct",
    "is_late",
    "mean_search",
    "nominal_ns",
    "read_table",
    "sar_search",
    "span_covers",
    "step_pct",
    "worst",
]
