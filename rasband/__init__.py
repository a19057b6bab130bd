from rasband.measure import (
    MeasureError,
    compression_point,
    emf_amplitude,
    fundamental_amplitude,
    noise_figure_db,
    rollett_k,
    worst,
)
from rasband.raw import Plot, RawError, read, read_plot

__all__ = [
    "MeasureError",
    "Plot",
    "RawError",
    "compression_point",
    "emf_amplitude",
    "fundamental_amplitude",
    "noise_figure_db",
    "read",
    "read_plot",
    "rollett_k",
    "worst",
]
