"""Measurements on analytic CR-(RC)^2 cases with known answers."""

import math

import numpy as np
import pytest
from scipy import integrate, stats

from cases.analytic import cr_rc2_gain, cr_rc2_white_rms, semi_gaussian, uneven_time, write_pulse
from femeas import (
    MeasureError,
    baseline,
    equivalent_noise_current,
    integrate_noise,
    linearity_fit,
    peak,
    peaking_time,
    read_vectors,
    small_signal_gain,
    worst,
)

TAU = 21e-9
START = 10e-9  # middle of the charge pulse
OUTPUT = "v(outp,outn)"


def pulse_from_file(folder, tau, amplitude=0.6, binary=True, time=None):
    path = write_pulse(folder, f"pulse_{tau:.3g}_{amplitude:+.3g}.raw", tau=tau, amplitude=amplitude, start=START,
                       binary=binary, time=time)
    vectors = read_vectors(path, "transient")
    return vectors["time"], vectors[OUTPUT]


# Peaking time

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_peaking_time_is_two_tau(tmp_path, binary):
    time, output = pulse_from_file(tmp_path, TAU, binary=binary)
    measured = peaking_time(time, output, START)
    assert measured == pytest.approx(2 * TAU, rel=0.01)


def test_peaking_time_on_uneven_coarse_steps(tmp_path):
    grid = uneven_time(400e-9, 0.7e-9, 3.3e-9, 20e-9)
    time, output = pulse_from_file(tmp_path, TAU, time=grid)
    assert peaking_time(time, output, START) == pytest.approx(2 * TAU, rel=0.01)
    found = peak(time, output)
    assert found.value == pytest.approx(0.6, rel=1e-3)


def test_interpolation_beats_the_sample(tmp_path):
    time, output = pulse_from_file(tmp_path, TAU, time=np.arange(0, 300e-9, 5e-9))
    exact = START + 2 * TAU
    interpolated = peak(time, output).time
    sampled = peak(time, output, interpolate=False).time
    assert abs(interpolated - exact) < abs(sampled - exact)
    assert abs(interpolated - exact) < 0.2e-9


def test_halved_tau_is_caught(tmp_path):
    time, output = pulse_from_file(tmp_path, TAU / 2)
    measured = peaking_time(time, output, START)
    assert not math.isclose(measured, 2 * TAU, rel_tol=0.01)
    assert measured == pytest.approx(TAU, rel=0.01)


def test_inverted_polarity_is_caught(tmp_path):
    time, output = pulse_from_file(tmp_path, TAU, amplitude=-0.6)
    negative = peak(time, output, polarity=-1)
    assert negative.value == pytest.approx(-0.6, rel=1e-3)
    assert negative.time - START == pytest.approx(2 * TAU, rel=0.01)
    with pytest.raises(MeasureError, match="inverted"):
        peak(time, output, polarity=1)
    with pytest.raises(MeasureError):
        peaking_time(time, output, START, polarity=1)


def test_window_and_edges():
    time = np.arange(0, 1000e-9, 1e-9)
    output = semi_gaussian(time, TAU, 0.3, START) + semi_gaussian(time, TAU, 0.6, 500e-9)
    first = peak(time, output, window=(0, 300e-9))
    assert first.value == pytest.approx(0.3, rel=1e-3)
    assert peaking_time(time, output, START, window=(START, 300e-9)) == pytest.approx(2 * TAU, rel=0.01)
    assert peak(time, output).value == pytest.approx(0.6, rel=1e-3)
    with pytest.raises(MeasureError, match="edge"):
        peak(time, output, window=(0, 40e-9))
    with pytest.raises(MeasureError):
        peak(time, output, window=(100e-9, 100.5e-9))


def test_baseline_weights_uneven_steps():
    time = np.concatenate((np.linspace(0, 0.1, 101), np.linspace(0.2, 1.0, 5)))
    ramp = 2.0 * time + 0.25
    assert baseline(time, ramp, 0.0, 1.0) == pytest.approx(1.25, rel=1e-12)
    assert baseline(time, ramp, 0.05, 0.6) == pytest.approx(2.0 * 0.325 + 0.25, rel=1e-12)
    with pytest.raises(MeasureError):
        baseline(time, ramp, 0.5, 1.5)


# Linearity

def bowed_sweep(bow, points=11, gain=2.4e3, full_current=250e-6):
    currents = np.linspace(0, full_current, points)
    return currents, gain * currents * (1 + bow * currents / full_current)


def test_linearity_of_a_quadratic_bow():
    """y = g x (1 + b x) on N + 1 even points over [0, 1]: the best line leaves (1/6 - 1/(6N)) b g at both ends,
    and the fitted full scale is g (1 + b) - that residual, so N = 10 gives INL = 15 b / (1 + 0.85 b) %."""
    bow = 0.005
    currents, peaks = bowed_sweep(bow)
    fit = linearity_fit(currents, peaks)
    assert fit.inl_percent == pytest.approx(100 * 0.15 * bow / (1 + 0.85 * bow), rel=1e-9)
    assert fit.full_scale == pytest.approx(2.4e3 * 250e-6 * (1 + 0.85 * bow), rel=1e-12)
    assert fit.worst_current in (0.0, 250e-6)

    doubled = linearity_fit(*bowed_sweep(2 * bow))
    assert doubled.inl_percent == pytest.approx(2 * fit.inl_percent, rel=0.01)
    straight = linearity_fit(*bowed_sweep(0.0))
    assert straight.inl_percent < 1e-9


def test_linearity_on_the_bench_sweep():
    currents = np.array([0, 2.5, 25, 50, 100, 150, 200, 250]) * 1e-6
    peaks = 2.4e3 * currents - 40.0 * currents**2 * 1e3 + 1e-3
    order = np.array([3, 0, 7, 5, 1, 6, 2, 4])
    fit = linearity_fit(currents[order], peaks[order])
    reference = stats.linregress(currents, peaks)
    line = reference.slope * currents + reference.intercept
    full_scale = reference.slope * 250e-6 + reference.intercept
    assert fit.slope == pytest.approx(reference.slope, rel=1e-9)
    assert fit.inl_percent == pytest.approx(100 * np.max(np.abs(peaks - line)) / full_scale, rel=1e-6)


def test_linearity_needs_the_zero_point():
    currents, peaks = bowed_sweep(0.005)
    with pytest.raises(MeasureError, match="zero"):
        linearity_fit(currents[1:], peaks[1:])
    with pytest.raises(MeasureError):
        linearity_fit(currents, peaks[:-1])
    with pytest.raises(MeasureError):
        linearity_fit(currents, np.where(currents > 1e-4, np.nan, peaks))


# Noise

def test_white_noise_through_cr_rc2():
    density = 20e-9
    expected = cr_rc2_white_rms(density, TAU)
    check, _ = integrate.quad(lambda x: x**2 / (1 + x**2) ** 3, 0, np.inf)
    assert check == pytest.approx(math.pi / 16, rel=1e-9)

    frequency = np.logspace(3, 10, 7 * 20 + 1)
    output = density * cr_rc2_gain(frequency, TAU)
    assert integrate_noise(frequency, output) == pytest.approx(expected, rel=2e-3)
    assert integrate_noise(frequency, output**2, unit="V^2/Hz") == pytest.approx(expected, rel=2e-3)

    linear = np.linspace(0, 5e9, 500001)
    assert integrate_noise(linear, density * cr_rc2_gain(linear, TAU), method="trapezoid") == pytest.approx(
        expected, rel=2e-3)


def test_white_noise_through_one_pole():
    """A band f1..f2 of S0 / (1 + (f/fc)^2) holds S0 fc (atan(f2/fc) - atan(f1/fc))."""
    corner, level = 1e6, 1e-16
    frequency = np.logspace(2, 9, 141)
    power = level / (1 + (frequency / corner) ** 2)
    expected = math.sqrt(level * corner * (math.atan(1e9 / corner) - math.atan(1e2 / corner)))
    assert integrate_noise(frequency, power, unit="V^2/Hz") == pytest.approx(expected, rel=1e-3)
    assert integrate_noise(frequency, np.sqrt(power)) == pytest.approx(expected, rel=1e-3)
    assert integrate_noise(frequency, 2 * np.sqrt(power)) == pytest.approx(2 * expected, rel=1e-3)


def test_noise_rejects_bad_input():
    frequency = np.logspace(3, 6, 4)
    with pytest.raises(MeasureError):
        integrate_noise(frequency[::-1], np.ones(4))
    with pytest.raises(MeasureError):
        integrate_noise(frequency, np.ones(4), unit="A/rtHz")
    with pytest.raises(MeasureError):
        integrate_noise(frequency, np.array([1, np.nan, 1, 1]))


def test_equivalent_noise_current():
    # 25 uV rms at an output of 0.6 V for a 250 uA triangle
    assert equivalent_noise_current(25e-6, 0.6, 250e-6) == pytest.approx(10.4167e-9, rel=1e-4)
    assert equivalent_noise_current(25e-6, 0.3, 250e-6) == pytest.approx(2 * 10.4167e-9, rel=1e-4)
    with pytest.raises(MeasureError):
        equivalent_noise_current(25e-6, 0.0, 250e-6)


def test_small_signal_gain():
    # 2 mV for 1 uA, and 1.004 mV for half of it: the gain moves by 0.398%
    gain, moved = small_signal_gain(2.0e-3, 1.004e-3, 1e-6)
    assert gain == pytest.approx(2000.0)
    assert moved == pytest.approx(0.3984, rel=1e-3)


@pytest.mark.parametrize("half_peak", [0.99e-3, 1.01e-3], ids=["gain-grows", "gain-falls"])
def test_gain_that_moves_with_the_pulse_fails(half_peak):
    # about 1% either way between the triangle and its half
    with pytest.raises(MeasureError):
        small_signal_gain(2.0e-3, half_peak, 1e-6)


def test_small_signal_gain_needs_pulses():
    with pytest.raises(MeasureError):
        small_signal_gain(0.0, 1e-3, 1e-6)
    with pytest.raises(MeasureError):
        small_signal_gain(2e-3, 1e-3, 0.0)


# Worst case

@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_worst_in_both_orders(reverse):
    figures = [("tt", 39.2e-9), ("ss", 44.1e-9), ("ff", 35.6e-9)]
    if reverse:
        figures = figures[::-1]
    assert worst(figures, "max") == ("ss", 44.1e-9)
    assert worst(figures, "min") == ("ff", 35.6e-9)
    assert worst(dict(figures), "max").label == "ss"
    two = [("a", 1.0), ("b", 2.0)]
    two = two[::-1] if reverse else two
    assert worst(two, "max").label == "b"
    assert worst(two, "min").label == "a"


def test_worst_refuses_nan_and_nothing():
    with pytest.raises(MeasureError, match="ss"):
        worst({"tt": 1.0, "ss": float("nan"), "ff": 0.5}, "max")
    with pytest.raises(MeasureError):
        worst({}, "min")
    with pytest.raises(MeasureError):
        worst({"tt": 1.0}, "largest")
