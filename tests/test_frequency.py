import numpy as np
import pytest

from measure.frequency import band_corners, gain_db, loop_gain, phase_margin
from measure.post import worst
from measure.rawfile import read_plot
from measure.waveform import MeasurementError

FREQUENCY = np.logspace(-2, 7, 901)


def bandpass(frequency, gain, low, high):
    s = 1j * frequency
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


def test_two_unequal_corners():
    low, high = band_corners(FREQUENCY, bandpass(FREQUENCY, -1000, 5.0, 15e3))
    assert low == pytest.approx(5.0, rel=0.01)
    assert high == pytest.approx(15e3, rel=0.01)


def test_corners_fed_in_reverse_order():
    response = bandpass(FREQUENCY, 1000, 7.0, 12e3)
    low, high = band_corners(FREQUENCY[::-1], response[::-1])
    assert low == pytest.approx(7.0, rel=0.01)
    assert high == pytest.approx(12e3, rel=0.01)


def exact_corners(response_of, midband=1e3):
    dense = np.logspace(-2, 7, 400001)
    level = 20 * np.log10(np.abs(response_of(dense)))
    reference = 20 * np.log10(np.abs(response_of(np.array([midband]))))[0] - 3
    below = dense[(dense < midband) & (level < reference)].max()
    above = dense[(dense > midband) & (level < reference)].min()
    return below, above


def test_corners_not_swapped():
    response_of = lambda frequency: bandpass(frequency, 1000, 200.0, 20e3)
    low, high = band_corners(FREQUENCY, response_of(FREQUENCY))
    expected_low, expected_high = exact_corners(response_of)
    assert low < 1e3 < high
    assert low == pytest.approx(expected_low, rel=0.005)
    assert high == pytest.approx(expected_high, rel=0.005)


def test_midband_gain():
    assert gain_db(FREQUENCY, bandpass(FREQUENCY, 1000, 5.0, 15e3), 1e3) == pytest.approx(60.0, abs=0.05)


def test_missing_corner_is_none():
    low, high = band_corners(FREQUENCY, bandpass(FREQUENCY, 1000, 5.0, 1e9))
    assert high is None


def test_simulated_corners(bandpass_raw):
    plot = read_plot(bandpass_raw / "ac.raw")
    response = plot["v(out)"] / plot["v(in)"]
    low, high = band_corners(plot["frequency"].real, response)
    # both corners are taken 3 dB under the gain at 1 kHz, which the other section lowers a little
    expected_low, expected_high = exact_corners(lambda frequency: bandpass(frequency, 1, 159.155, 15915.5))
    assert low == pytest.approx(expected_low, rel=0.01)
    assert high == pytest.approx(expected_high, rel=0.01)


def two_pole_loop(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    loop = two_pole_loop(FREQUENCY, 1e4, 100.0, 1e6)
    margin, crossing = phase_margin(FREQUENCY, loop)
    magnitude = np.abs(loop)
    index = np.argmin(abs(magnitude - 1))
    expected = 180 + np.degrees(np.angle(loop[index]))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 40 < margin < 60
    assert crossing == pytest.approx(FREQUENCY[index], rel=0.05)


def test_loop_below_unity_fails():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, two_pole_loop(FREQUENCY, 0.5, 100.0, 1e6))


def test_double_injection_of_known_loop():
    # a transconductor gm driving node a (conductance ga, capacitance ca) fed back to its input b (gb, cb)
    gm, ga, ca, gb, cb = 1e-3, 1e-5, 1e-12, 1e-6, 0.5e-12
    s = 2j * np.pi * FREQUENCY
    a, b = ga + s * ca, gb + s * cb
    # voltage run: v(b) = v(a) + 1, current a -> b equals b*v(b), node a: a*va + gm*vb + b*vb = 0
    vb = a / (a + gm + b)
    va = vb - 1
    # current run: unit current into the joined node splits into b*v and (a + gm)*v
    v = 1 / (a + gm + b)
    loop = loop_gain(va, vb, b * v)
    assert np.allclose(loop, gm / (a + b), rtol=1e-9)


def test_worst_margin_in_both_orders():
    assert worst([62.0, 48.0]) == 48.0
    assert worst([48.0, 62.0]) == 48.0


def test_noise_device_totals_leave_out_parts():
    from measure.post import device_totals
    names = ["frequency", "onoise_spectrum", "inoise_spectrum",
             "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8", "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf",
             "onoise_r.xdut.xrg.rbody", "onoise_r.xdut.xrg.rbody_thermal", "onoise_r.xdut.xrg.rbody_1overf",
             "onoise_r.xdut.xrg.rhead"]
    assert device_totals(names) == ["onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8",
                                    "onoise_r.xdut.xrg.rbody", "onoise_r.xdut.xrg.rhead"]
