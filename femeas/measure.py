"""Pulse, linearity and noise measurements on ngspice vectors."""

from __future__ import annotations

import math
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """A measurement that has no valid answer on the given waveform."""


@dataclass(frozen=True)
class Peak:
    value: float
    time: float
    index: int


@dataclass(frozen=True)
class LinearityFit:
    slope: float
    intercept: float
    full_scale: float
    inl_percent: float
    worst_current: float
    residuals: np.ndarray


class Worst(NamedTuple):
    label: str
    value: float


def _waveform(time, values) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise MeasureError("a pulse measurement needs a real waveform")
    values = values.astype(float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if time.size < 3:
        raise MeasureError("a waveform needs at least three points")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise MeasureError("the waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    return time, values


def _window_indices(time, window) -> np.ndarray:
    if window is None:
        return np.arange(time.size)
    start, stop = window
    if stop <= start:
        raise MeasureError(f"empty window {window}")
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 3:
        raise MeasureError(f"window {window} holds {inside.size} points, three are needed")
    return inside


def peak(time, values, polarity: int = 1, window=None, baseline: float = 0.0, interpolate: bool = True) -> Peak:
    """Largest excursion from baseline in the direction of polarity (+1 or -1).

    The peak must lie inside the window, not on its edge, and must be on the named side of the baseline, so a
    pulse of the wrong sign or a pulse outside the window raises MeasureError. With interpolate, the value and
    time come from a parabola through the sample and its two neighbours (steps may be uneven).
    """
    if polarity not in (1, -1):
        raise MeasureError(f"polarity must be +1 or -1, not {polarity}")
    time, values = _waveform(time, values)
    inside = _window_indices(time, window)
    excursion = polarity * (values[inside] - baseline)
    best = int(np.argmax(excursion))
    if excursion[best] <= 0:
        sign = "positive" if polarity > 0 else "negative"
        raise MeasureError(f"no {sign} excursion from the baseline {baseline:g}; is the pulse inverted?")
    if best == 0 or best == inside.size - 1:
        raise MeasureError(f"the largest excursion sits on the edge of the window, at {time[inside[best]]:g}")

    index = int(inside[best])
    if not interpolate:
        return Peak(float(values[index]), float(time[index]), index)
    peak_time, peak_value = _parabola_vertex(time[index - 1 : index + 2], values[index - 1 : index + 2])
    return Peak(peak_value, peak_time, index)


def _parabola_vertex(times, values) -> tuple[float, float]:
    origin = times[1]
    shifted = times - origin
    if shifted[0] == 0 or shifted[2] == 0:
        return float(times[1]), float(values[1])
    curvature, slope, offset = np.polyfit(shifted, values, 2)
    if curvature == 0:
        return float(times[1]), float(values[1])
    vertex = -slope / (2 * curvature)
    # A vertex outside the three samples means a flat top; the sample itself is then the better answer
    if not shifted[0] <= vertex <= shifted[2]:
        return float(times[1]), float(values[1])
    return float(origin + vertex), float(offset - slope * slope / (4 * curvature))


def peaking_time(time, values, reference_time: float, polarity: int = 1, window=None, baseline: float = 0.0) -> float:
    """Time from reference_time (for example the middle of the charge pulse) to the interpolated peak."""
    if window is None:
        window = (reference_time, float(np.asarray(time)[-1]))
    found = peak(time, values, polarity=polarity, window=window, baseline=baseline)
    return found.time - reference_time


def baseline(time, values, start: float, stop: float) -> float:
    """Time-weighted mean over [start, stop], so that uneven transient steps carry their own weight."""
    time, values = _waveform(time, values)
    if stop <= start:
        raise MeasureError(f"empty baseline window ({start:g}, {stop:g})")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"baseline window ({start:g}, {stop:g}) leaves the record ({time[0]:g}, {time[-1]:g})")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.trapezoid(level, grid) / (stop - start))


def linearity_fit(currents, peaks, require_zero: bool = True) -> LinearityFit:
    """Least-squares line through (current, peak) and the INL in % of full scale.

    Full scale is the fitted output at the largest current. The zero-input point must be in the set unless
    require_zero is False, because the nonlinearity near zero is part of the row.
    """
    currents = np.asarray(currents, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if currents.ndim != 1 or currents.shape != peaks.shape:
        raise MeasureError(f"currents and peaks differ in shape: {currents.shape} and {peaks.shape}")
    if currents.size < 3:
        raise MeasureError("a linearity fit needs at least three points")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(peaks))):
        raise MeasureError("NaN or infinite point in the linearity set")
    if require_zero and not np.any(currents == 0):
        raise MeasureError("the linearity set has no zero-input point")

    design = np.column_stack((currents, np.ones_like(currents)))
    (slope, intercept), *_ = np.linalg.lstsq(design, peaks, rcond=None)
    largest = currents[np.argmax(np.abs(currents))]
    full_scale = slope * largest + intercept
    if full_scale == 0:
        raise MeasureError("the fitted full scale is zero")
    residuals = peaks - (slope * currents + intercept)
    worst = int(np.argmax(np.abs(residuals)))
    inl = 100.0 * abs(residuals[worst]) / abs(full_scale)
    return LinearityFit(float(slope), float(intercept), float(full_scale), float(inl), float(currents[worst]),
                        residuals)


def integrate_noise(frequency, density, unit: str = "V/rtHz", method: str = "powerlaw") -> float:
    """RMS value of a noise density over the frequency span given.

    unit is "V/rtHz" (ngspice's onoise_spectrum) or "V^2/Hz". method "trapezoid" integrates the power density in
    linear frequency. method "powerlaw" takes each interval as a straight line in log-log, which is exact for
    slopes of a filter and suits the log grid of .noise ... dec. Intervals where the density is zero fall back to
    the trapezoid.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density)
    if np.iscomplexobj(density):
        raise MeasureError("a noise density is real")
    density = density.astype(float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be one-dimensional, of one length, with two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("NaN or infinite point in the noise density")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    if np.any(density < 0):
        raise MeasureError("a noise density is never negative")

    if unit == "V/rtHz":
        power = density**2
    elif unit == "V^2/Hz":
        power = density
    else:
        raise MeasureError(f"unit must be 'V/rtHz' or 'V^2/Hz', not {unit!r}")

    low, high = frequency[:-1], frequency[1:]
    power_low, power_high = power[:-1], power[1:]
    trapezoid = 0.5 * (power_low + power_high) * (high - low)
    if method == "trapezoid":
        return float(math.sqrt(trapezoid.sum()))
    if method != "powerlaw":
        raise MeasureError(f"method must be 'powerlaw' or 'trapezoid', not {method!r}")
    if frequency[0] <= 0:
        raise MeasureError("the power-law integration needs frequencies above zero")

    usable = (power_low > 0) & (power_high > 0)
    areas = trapezoid.copy()
    ratio = high[usable] / low[usable]
    exponent = np.log(power_high[usable] / power_low[usable]) / np.log(ratio)
    rising = exponent + 1
    near_minus_one = np.abs(rising) < 1e-9
    safe = np.where(near_minus_one, 1.0, rising)
    general = power_low[usable] * low[usable] * (ratio**safe - 1) / safe
    logarithmic = power_low[usable] * low[usable] * np.log(ratio)
    areas[usable] = np.where(near_minus_one, logarithmic, general)
    return float(math.sqrt(areas.sum()))


def equivalent_noise_current(output_rms: float, output_peak: float, triangle_peak_current: float) -> float:
    """Output rms noise divided by the output peak per ampere of triangle peak current (A rms)."""
    if triangle_peak_current == 0 or output_peak == 0:
        raise MeasureError("the ENI needs a nonzero pulse and current")
    gain = abs(output_peak / triangle_peak_current)
    return float(output_rms / gain)


def small_signal_gain(peak: float, half_peak: float, current: float, tolerance_pct: float = 0.5) -> tuple[float, float]:
    """Output peak per ampere of a triangle, and how far (%) it moves when the triangle is halved.

    A signal at the noise level sees the small-signal gain, so a gain that moves by more than
    tolerance_pct between the two triangles is not that gain and raises MeasureError.
    """
    if not current > 0 or peak == 0 or half_peak == 0:
        raise MeasureError("the gain needs two nonzero pulses and a positive current")
    gain = abs(peak / current)
    half_gain = abs(half_peak / (current / 2))
    moved = abs(gain / half_gain - 1) * 100
    if moved > tolerance_pct:
        raise MeasureError(f"the gain moves by {moved:.3g}% when the triangle is halved, more than {tolerance_pct:g}%")
    return float(gain), float(moved)


def worst(figures: Mapping[str, float] | Iterable[tuple[str, float]], mode: str) -> Worst:
    """The worst of several labelled figures: mode "max" when high is bad, "min" when low is bad.

    A NaN is never passed over, because it usually means a run that failed.
    """
    if mode not in ("max", "min"):
        raise MeasureError(f"mode must be 'max' or 'min', not {mode!r}")
    items = list(figures.items() if isinstance(figures, Mapping) else figures)
    if not items:
        raise MeasureError("no figures to pick the worst from")
    for label, value in items:
        if value is None or not math.isfinite(float(value)):
            raise MeasureError(f"figure {label} is {value}")
    pick = max if mode == "max" else min
    label, value = pick(items, key=lambda item: float(item[1]))
    return Worst(str(label), float(value))
