"""Band corners, midband gain and loop gain from AC sweeps."""

import numpy as np

from measure.waveform import MeasurementError


def _sorted(frequency, response):
    frequency = np.asarray(frequency).real.astype(float)
    response = np.asarray(response)
    if frequency.shape != response.shape or frequency.size < 3:
        raise MeasurementError("sweep is empty or its frequency and response differ in length")
    order = np.argsort(frequency)
    return frequency[order], response[order]


def value_at(frequency, response, at):
    """Response interpolated on a log frequency axis (magnitude and phase separately for complex data)."""
    frequency, response = _sorted(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at} Hz lies outside the sweep")
    logf = np.log10(frequency)
    if np.iscomplexobj(response):
        magnitude = np.interp(np.log10(at), logf, np.abs(response))
        phase = np.interp(np.log10(at), logf, np.unwrap(np.angle(response)))
        return magnitude * np.exp(1j * phase)
    return np.interp(np.log10(at), logf, response)


def gain_db(frequency, response, at):
    return float(20 * np.log10(np.abs(value_at(frequency, response, at))))


def band_corners(frequency, response, midband=1e3, drop_db=3.0):
    """Frequencies below and above midband where the gain has fallen by drop_db (None if it never does)."""
    frequency, response = _sorted(frequency, response)
    level = 20 * np.log10(np.abs(response))
    reference = gain_db(frequency, response, midband)
    threshold = reference - drop_db
    centre = np.searchsorted(frequency, midband)

    low = None
    for index in range(centre - 1, 0, -1):
        if level[index - 1] < threshold <= level[index]:
            low = _crossing(frequency, level, index - 1, threshold)
            break
    high = None
    for index in range(centre, frequency.size - 1):
        if level[index] >= threshold > level[index + 1]:
            high = _crossing(frequency, level, index, threshold)
            break
    return low, high


def _crossing(frequency, level, index, threshold):
    f0, f1 = np.log10(frequency[index]), np.log10(frequency[index + 1])
    l0, l1 = level[index], level[index + 1]
    return float(10 ** (f0 + (threshold - l0) * (f1 - f0) / (l1 - l0)))


def loop_gain(v_driven, v_input, i_input):
    """Loop gain by double injection at one break.

    v_driven and v_input are the voltages on the driven side (a) and the input side (b)
    of the series source in the voltage run; i_input is the current from a to b through
    that source in the current run, for a unit current pushed into a.
    """
    v_driven = np.asarray(v_driven, dtype=complex)
    v_input = np.asarray(v_input, dtype=complex)
    i_input = np.asarray(i_input, dtype=complex)
    voltage_ratio = -v_driven / v_input
    current_ratio = (1 - i_input) / i_input
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop):
    """Phase margin in degrees at the first unity-gain crossing, and that frequency."""
    frequency, loop = _sorted(frequency, loop)
    magnitude = 20 * np.log10(np.abs(loop))
    if magnitude[0] <= 0:
        raise MeasurementError("loop gain is below unity at the lowest frequency")
    crossings = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if crossings.size == 0:
        raise MeasurementError("loop gain never falls to unity within the sweep")
    index = crossings[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # the loop gain of a negative-feedback loop starts near 0 degrees
    phase -= 360.0 * np.round(phase[0] / 360.0)
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    logf = np.log10(frequency[index]) + fraction * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    return float(180.0 + crossing_phase), float(10 ** logf)
