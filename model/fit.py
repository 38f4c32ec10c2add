"""Parameters of the chain's Verilog-A model, fitted to the transistor chain's AC and noise runs."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, nnls

from femeas.measure import MeasureError

BOLTZMANN = 1.380649e-23
SENSOR_CAPACITANCE = 100e-12
SENSOR_RESISTANCE = 50.0


@dataclass(frozen=True)
class BlockFit:
    sign: int
    gain: float
    taus: tuple[float, ...]
    phase_error_deg: float
    gain_error_pct: float


def input_response(frequency, rin, lin):
    """Share of the sensor current that reaches the preamplifier.

    The 100 pF discharges through 50 Ohm into the preamplifier's input, rin in series with lin. The RGC's
    booster loses gain at high frequency, so its input looks inductive and the input pole is a pair.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = SENSOR_RESISTANCE + rin + s * lin
    return 1.0 / (1.0 + s * SENSOR_CAPACITANCE * impedance)


def amplifier(frequency, gain, tau, tau_amp):
    """An integrating stage whose amplifier adds its own time constant: gain / (1 + s tau + s^2 tau tau_amp).

    Where tau_amp is well below tau this is two real poles, nearly tau and tau_amp; as it nears tau / 4 the
    pair becomes complex, as the closed loop of an OTA with a heavy load does.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gain / (1.0 + s * tau + s * s * tau * tau_amp)


def lowpass(frequency, gain, tau):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gain / (1.0 + s * tau)


def stage(frequency, gain, tau, tau_unity, coupling=None):
    """An inverting stage around an OTA of unity-gain time constant tau_unity, without its sign.

    Its networks alone give T = gain / (1 + s tau), times s tau_cr / (1 + s tau_cr) when the C-R feeds it
    (coupling = tau_cr). The OTA's loop then gives T / (1 + (1 + T) s tau_unity).
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    networks = gain / (1.0 + s * tau)
    if coupling is not None:
        networks = networks * s * coupling / (1.0 + s * coupling)
    return networks / (1.0 + (1.0 + networks) * s * tau_unity)


def fit_coupling(frequency, resistor_drop, capacitor_drop) -> tuple[float, float]:
    """R_d C_c from the C-R's two voltages: the drop across R_d over that across C_c is s tau_cr.

    Returns tau_cr and the largest spread of the pointwise values over the band in %.
    """
    frequency, resistor_drop = _checked(frequency, resistor_drop)
    _, capacitor_drop = _checked(frequency, capacitor_drop)
    omega = 2 * np.pi * frequency
    pointwise = np.real(resistor_drop / capacitor_drop / (1j * omega))
    tau = float(np.median(pointwise))
    if not tau > 0:
        raise MeasureError(f"the C-R gives a time constant of {tau:g} s")
    return tau, float(100 * np.max(np.abs(pointwise / tau - 1)))


def _checked(frequency, measured):
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != measured.shape or frequency.size < 8:
        raise MeasureError("a fit needs one-dimensional frequency and response of one length, eight points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(measured))):
        raise MeasureError("NaN or infinite point in the response")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    if np.any(measured == 0):
        raise MeasureError("the response is zero at some frequency")
    return frequency, measured


def _log_error(model, measured):
    ratio = model / measured
    return np.concatenate((np.log(np.abs(ratio)), np.angle(ratio)))


def fit_block(frequency, measured, shape, start: list[float], lower: list[float], upper: list[float]) -> tuple[BlockFit, np.ndarray]:
    """Fit shape(frequency, gain, *taus) to a measured response in log magnitude and phase.

    Both signs are tried, so an inverting block fits as well as a plain one. Gain and time constants are fitted
    in their logarithms. Returns the fit and the model's response at the given frequencies.
    """
    frequency, measured = _checked(frequency, measured)
    best = None
    for sign in (1, -1):
        def residual(logs, sign=sign):
            values = np.exp(logs)
            return _log_error(sign * shape(frequency, *values), measured)

        result = least_squares(residual, np.log(start), bounds=(np.log(lower), np.log(upper)), x_scale=1.0)
        if best is None or result.cost < best[1].cost:
            best = (sign, result)
    sign, result = best
    values = np.exp(result.x)
    response = sign * shape(frequency, *values)
    error = _log_error(response, measured)
    half = frequency.size
    fit = BlockFit(
        sign=sign,
        gain=float(values[0]),
        taus=tuple(float(value) for value in values[1:]),
        phase_error_deg=float(np.degrees(np.max(np.abs(error[half:])))),
        gain_error_pct=float(100 * np.max(np.abs(np.expm1(error[:half])))),
    )
    return fit, response


def fit_input(frequency, measured) -> tuple[float, float, float]:
    """The preamplifier's input resistance and inductance from the share of sensor current that reaches it.

    Returns rin, lin and the largest magnitude error of the fit in %.
    """
    frequency, measured = _checked(frequency, measured)

    def residual(logs):
        return _log_error(input_response(frequency, *np.exp(logs)), measured)

    result = least_squares(residual, np.log([20.0, 100e-9]), bounds=(np.log([0.1, 1e-12]), np.log([1e4, 1e-5])))
    rin, lin = np.exp(result.x)
    error = residual(result.x)[: frequency.size]
    return float(rin), float(lin), float(100 * np.max(np.abs(np.expm1(error))))


@dataclass(frozen=True)
class NoiseFit:
    white: float
    flicker: float
    series: float
    error_pct: float


def fit_input_noise(frequency, input_density, output_density, temperature_c: float, rin: float,
                    lin: float) -> NoiseFit:
    """Input-referred noise as a white and a 1/f current into the preamplifier and a white voltage in series
    with its input.

    Referred to the sensor's current source, the currents are divided by the share of sensor current that
    reaches the preamplifier, and a series voltage e_n drives its current through the 100 pF, so the density
    is (i_w^2 + k_f/f) / |input_response|^2 + (e_n 2 pi f C)^2. The sensor's 50 Ohm is such a voltage too,
    and the model bench keeps its own, so its share is taken out of e_n. Each point is weighted by its share
    of the output noise power on the log grid, so that the fit holds where the shaper passes noise. Returns
    densities in A/rtHz and V/rtHz and the flicker term in A^2, with the largest error of the fitted density
    in % where the weight is above a hundredth of its peak.
    """
    frequency, input_density = _checked(frequency, input_density)
    output_density = np.asarray(output_density, dtype=float)
    if output_density.shape != frequency.shape or np.any(output_density < 0):
        raise MeasureError("the output noise density must match the frequencies and be non-negative")
    power = np.abs(input_density) ** 2
    weight = output_density**2 * frequency
    weight = weight / weight.max()
    reach = np.abs(input_response(frequency, rin, lin)) ** 2
    omega_c = 2 * np.pi * frequency * SENSOR_CAPACITANCE
    columns = np.column_stack((1.0 / reach, 1.0 / (frequency * reach), omega_c**2))
    scale = np.sqrt(weight) / power
    terms, _ = nnls(columns * scale[:, None], np.sqrt(weight))
    white_power, flicker, series_power = terms
    resistor_power = 4 * BOLTZMANN * (temperature_c + 273.15) * SENSOR_RESISTANCE
    fitted = columns @ terms
    used = weight > 0.01
    error = float(100 * np.max(np.abs(fitted[used] / power[used] - 1)))
    return NoiseFit(
        white=math.sqrt(white_power),
        flicker=float(flicker),
        series=math.sqrt(max(series_power - resistor_power, 0.0)),
        error_pct=error,
    )
