"""Measurements for the myshaperfrontend benches, read from ngspice raw files."""

from .measure import (
    LinearityFit,
    MeasureError,
    Peak,
    Worst,
    baseline,
    equivalent_noise_current,
    integrate_noise,
    linearity_fit,
    peak,
    peaking_time,
    small_signal_gain,
    worst,
)
from .raw import Plot, RawFileError, read_raw, read_vectors, select_plot

__all__ = [
    "LinearityFit",
    "MeasureError",
    "Peak",
    "Plot",
    "RawFileError",
    "Worst",
    "baseline",
    "equivalent_noise_current",
    "integrate_noise",
    "linearity_fit",
    "peak",
    "peaking_time",
    "read_raw",
    "read_vectors",
    "select_plot",
    "small_signal_gain",
    "worst",
]
