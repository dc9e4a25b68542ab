"""Sine fits, gain, phase and distortion of transient waveforms."""

from dataclasses import dataclass

import numpy as np
from scipy.linalg import lstsq


class MeasurementError(Exception):
    pass


@dataclass
class SineFit:
    amplitude: float
    phase_deg: float
    offset: float
    harmonics: np.ndarray
    residual_rms: float


def _window(time, values, frequency, cycles, settle):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 16:
        raise MeasurementError("waveform is empty or its time and value arrays differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    period = 1.0 / frequency
    end = time[-1]
    start = end - cycles * period
    if start < settle - 1e-12 or start < time[0] - 1e-12:
        raise MeasurementError(f"waveform of {end * 1e3:.3g} ms is too short for {cycles} cycles "
                               f"after {settle * 1e3:.3g} ms")
    # resample on a uniform grid of whole cycles so that every harmonic is orthogonal
    samples = max(64 * cycles, 32 * cycles * 10)
    grid = start + (np.arange(samples) + 0.5) * (end - start) / samples
    return grid, np.interp(grid, time, values)


def fit_sine(time, values, frequency, cycles=4, settle=0.0, harmonics=9):
    """Least-squares fit of offset, slow drift and harmonics 1..harmonics over whole cycles."""
    grid, wave = _window(time, values, frequency, cycles, settle)
    centred = (grid - grid.mean()) / (grid[-1] - grid[0])
    columns = [np.ones_like(grid), centred, centred ** 2]
    omega = 2 * np.pi * frequency
    for order in range(1, harmonics + 1):
        columns.append(np.sin(order * omega * grid))
        columns.append(np.cos(order * omega * grid))
    basis = np.column_stack(columns)
    coefficients, *_ = lstsq(basis, wave)
    residual = wave - basis @ coefficients
    sines = coefficients[3::2]
    cosines = coefficients[4::2]
    amplitudes = np.hypot(sines, cosines)
    # phase of a*sin(wt) + b*cos(wt) = A*sin(wt + phi)
    phase = np.degrees(np.arctan2(cosines[0], sines[0]))
    return SineFit(float(amplitudes[0]), float(phase), float(coefficients[0]),
                   amplitudes, float(np.sqrt(np.mean(residual ** 2))))


def gain_phase(time, output, reference, frequency, cycles=4, settle=0.0):
    """Gain in dB and phase in degrees of output against reference at one frequency."""
    out = fit_sine(time, output, frequency, cycles, settle)
    ref = fit_sine(time, reference, frequency, cycles, settle)
    if ref.amplitude <= 0:
        raise MeasurementError("reference waveform has no component at the test frequency")
    if out.amplitude <= 0:
        raise MeasurementError("output waveform has no component at the test frequency")
    phase = (out.phase_deg - ref.phase_deg + 180.0) % 360.0 - 180.0
    return 20 * np.log10(out.amplitude / ref.amplitude), phase


def thd_percent(fit):
    """Total harmonic distortion of a fit, harmonics 2 and up against the fundamental."""
    if fit.amplitude <= 0:
        raise MeasurementError("no fundamental to refer the distortion to")
    return float(100 * np.sqrt(np.sum(fit.harmonics[1:] ** 2)) / fit.amplitude)


def settle_time(time, values, target, tolerance=0.05, dead_fraction=0.5):
    """Time of the last entry into target +/- tolerance; None when the end is under dead_fraction of target."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise MeasurementError("start-up waveform is empty or malformed")
    if not np.isfinite(target) or target <= 0:
        return None
    if values[-1] < dead_fraction * target:
        return None
    inside = np.abs(values - target) <= tolerance * abs(target)
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    # interpolate the crossing into the band between the last sample outside and the next one
    bound = target * (1 + tolerance if values[last] > target else 1 - tolerance)
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last], values[last + 1]
    if v1 == v0:
        return float(t1)
    return float(t0 + (bound - v0) * (t1 - t0) / (v1 - v0))
