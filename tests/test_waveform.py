import numpy as np
import pytest

from measure.rawfile import read_plot
from measure.waveform import MeasurementError, fit_sine, gain_phase, settle_time, thd_percent


def sine(time, amplitude, phase_deg, frequency=1e3, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase_deg))


TIME = np.linspace(0, 6e-3, 6001)


def test_known_gain_and_phase():
    reference = sine(TIME, 0.25e-3, 0)
    output = sine(TIME, 0.25, -30, offset=0.6)
    gain, phase = gain_phase(TIME, output, reference, 1e3)
    assert gain == pytest.approx(60.0, abs=0.01)
    assert phase == pytest.approx(-30.0, abs=0.1)


def test_factor_of_two_is_seen():
    reference = sine(TIME, 0.25e-3, 0)
    gain, _ = gain_phase(TIME, sine(TIME, 0.5, 0), reference, 1e3)
    assert gain == pytest.approx(60.0 + 20 * np.log10(2), abs=0.01)


def test_sign_is_seen():
    reference = sine(TIME, 1e-3, 0)
    _, phase = gain_phase(TIME, -sine(TIME, 1.0, 0), reference, 1e3)
    assert abs(abs(phase) - 180.0) < 0.1


def test_swapped_inputs_invert_gain_and_phase():
    first = sine(TIME, 1e-3, 0)
    second = sine(TIME, 1.0, 45)
    forward = gain_phase(TIME, second, first, 1e3)
    backward = gain_phase(TIME, first, second, 1e3)
    assert forward[0] == pytest.approx(-backward[0], abs=1e-6)
    assert forward[1] == pytest.approx(-backward[1], abs=1e-6)


def test_uneven_time_steps_and_drift():
    time = np.sort(np.concatenate([np.linspace(0, 6e-3, 900), np.random.default_rng(7).uniform(0, 6e-3, 900)]))
    wave = sine(time, 0.2, 10, offset=0.6) + 0.002 * time / 6e-3
    fit = fit_sine(time, wave, 1e3)
    assert fit.amplitude == pytest.approx(0.2, rel=2e-3)


def test_thd_of_known_harmonics():
    wave = sine(TIME, 1.0, 0) + 0.01 * np.sin(2 * 2 * np.pi * 1e3 * TIME) + 0.005 * np.sin(3 * 2 * np.pi * 1e3 * TIME)
    fit = fit_sine(TIME, wave, 1e3)
    assert thd_percent(fit) == pytest.approx(100 * np.hypot(0.01, 0.005), rel=1e-3)


def test_pure_sine_has_no_distortion():
    assert thd_percent(fit_sine(TIME, sine(TIME, 0.25, 0), 1e3)) < 1e-3


def test_short_waveform_fails():
    with pytest.raises(MeasurementError, match="too short"):
        fit_sine(TIME[:2000], sine(TIME[:2000], 1, 0), 1e3, cycles=4, settle=1e-3)


def test_simulated_bandpass_gain(bandpass_raw):
    plot = read_plot(bandpass_raw / "tran.raw")
    time = plot["time"].real
    gain, phase = gain_phase(time, plot["v(out)"].real, plot["v(in)"].real, 1e3, cycles=4, settle=2e-3)
    expected = (1j * 1e3 / 159.155) / (1 + 1j * 1e3 / 159.155) / (1 + 1j * 1e3 / 15915.5)
    assert gain == pytest.approx(20 * np.log10(abs(expected)), abs=0.02)
    assert phase == pytest.approx(np.degrees(np.angle(expected)), abs=0.5)


def rising(time, final, tau, delay=0.0):
    return np.where(time > delay, final * (1 - np.exp(-(time - delay) / tau)), 0.0)


STARTUP_TIME = np.linspace(0, 100e-6, 2001)


def test_startup_time_of_known_exponential():
    current = rising(STARTUP_TIME, 1e-6, 5e-6, delay=10e-6)
    expected = 10e-6 + 5e-6 * np.log(1 / 0.05)
    assert settle_time(STARTUP_TIME, current, 1e-6) == pytest.approx(expected, rel=0.01)


def test_startup_overshoot_counts_last_entry():
    current = 1e-6 * (1 + 0.3 * np.exp(-STARTUP_TIME / 10e-6) * np.cos(2 * np.pi * STARTUP_TIME / 20e-6))
    result = settle_time(STARTUP_TIME, current, 1e-6)
    outside = np.abs(current - 1e-6) > 0.05e-6
    assert result == pytest.approx(STARTUP_TIME[np.flatnonzero(outside)[-1]], abs=1e-6)


def test_startup_that_stays_at_zero_has_no_time():
    assert settle_time(STARTUP_TIME, np.zeros_like(STARTUP_TIME), 1e-6) is None


def test_startup_that_ends_low_has_no_time():
    assert settle_time(STARTUP_TIME, rising(STARTUP_TIME, 0.4e-6, 5e-6), 1e-6) is None


def test_startup_with_dead_reference_has_no_time():
    assert settle_time(STARTUP_TIME, np.zeros_like(STARTUP_TIME), 0.0) is None
