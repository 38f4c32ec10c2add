import numpy as np
import pytest

from femeas.measure import MeasureError
from model import fit

FREQUENCY = np.geomspace(30e3, 30e6, 60)


def test_input_recovers_resistance_and_inductance():
    rin, lin, error = fit.fit_input(FREQUENCY, fit.input_response(FREQUENCY, 20.0, 130e-9))
    assert rin == pytest.approx(20.0, rel=1e-3)
    assert lin == pytest.approx(130e-9, rel=1e-3)
    assert error < 0.1


def test_stage_recovers_gain_time_constant_and_sign():
    measured = -fit.stage(FREQUENCY, 1.1, 14e-9, 0.8e-9)
    result, _ = fit.fit_block(FREQUENCY, measured, fit.stage, [1.2, 15e-9, 0.3e-9], [0.1, 1e-9, 1e-13],
                              [10, 1e-6, 1e-7])
    assert result.sign == -1
    assert result.gain == pytest.approx(1.1, rel=1e-3)
    assert result.taus[0] == pytest.approx(14e-9, rel=1e-3)


def test_halved_time_constant_is_seen():
    measured = fit.stage(FREQUENCY, 6.0, 7.5e-9, 4e-9, coupling=13e-9)

    def coupled(frequency, gain, tau, tau_unity):
        return fit.stage(frequency, gain, tau, tau_unity, coupling=13e-9)

    result, _ = fit.fit_block(FREQUENCY, measured, coupled, [6, 15e-9, 1e-9], [0.5, 1e-9, 1e-13], [50, 1e-6, 1e-7])
    assert result.taus[0] == pytest.approx(7.5e-9, rel=1e-3)
    assert result.sign == 1


def test_coupling_time_constant_from_both_drops():
    s = 2j * np.pi * FREQUENCY
    tau, spread = fit.fit_coupling(FREQUENCY, s * 13e-9 * np.ones_like(s), np.ones_like(s))
    assert tau == pytest.approx(13e-9, rel=1e-6)
    assert spread < 1e-6
    with pytest.raises(MeasureError):
        fit.fit_coupling(FREQUENCY, -s * 13e-9, np.ones_like(s))


def test_input_noise_terms_come_back():
    frequency = np.geomspace(1e3, 1e9, 150)
    reach = np.abs(fit.input_response(frequency, 20.0, 130e-9)) ** 2
    resistor = 4 * fit.BOLTZMANN * 300.15 * fit.SENSOR_RESISTANCE
    omega_c = 2 * np.pi * frequency * fit.SENSOR_CAPACITANCE
    power = ((3e-12) ** 2 + 1e-19 / frequency) / reach + ((2e-9) ** 2 + resistor) * omega_c**2
    output = np.sqrt(power) / (1 + (frequency / 10e6) ** 2)
    result = fit.fit_input_noise(frequency, np.sqrt(power), output, 27.0, 20.0, 130e-9)
    assert result.white == pytest.approx(3e-12, rel=1e-2)
    assert result.series == pytest.approx(2e-9, rel=1e-2)


def test_garbled_response_fails():
    with pytest.raises(MeasureError):
        fit.fit_input(FREQUENCY[:5], np.ones(5))
    broken = fit.input_response(FREQUENCY, 20.0, 130e-9)
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        fit.fit_input(FREQUENCY, broken)


def test_reference_follows_as_one_pole():
    measured = fit.lowpass(FREQUENCY, 0.2, 100e-9)
    result, _ = fit.fit_block(FREQUENCY, measured, fit.lowpass, [0.5, 70e-9], [1e-3, 1e-9], [10, 1e-5])
    assert result.gain == pytest.approx(0.2, rel=1e-3)
    assert result.taus[0] == pytest.approx(100e-9, rel=1e-3)
