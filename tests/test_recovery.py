import numpy as np
import pytest
from scipy.optimize import brentq

from measure.recovery import (compressed, electrode_capacitance, incremental_resistance, range_edges,
                              recovery_time, release_distortion, release_edge, settling, spice_number, step_edge, time_to_difference)
from measure.waveform import MeasurementError

TIME = np.linspace(0, 1.0, 20001)


def test_exponential_settles_at_known_time():
    tau = 0.05
    wave = 0.6 - 0.5 * np.exp(-TIME / tau)
    result = settling(TIME, wave, 0.6, band=10e-3)
    assert result.settled
    assert result.time == pytest.approx(tau * np.log(0.5 / 10e-3), rel=1e-3)


def test_falling_exponential_settles_from_above():
    tau = 0.02
    wave = 0.6 + 0.3 * np.exp(-TIME / tau)
    assert settling(TIME, wave, 0.6).time == pytest.approx(tau * np.log(0.3 / 10e-3), rel=1e-3)


def test_ringing_counts_last_entry():
    wave = 0.6 + 0.1 * np.exp(-TIME / 0.1) * np.cos(2 * np.pi * 20 * TIME)
    result = settling(TIME, wave, 0.6)
    outside = np.flatnonzero(np.abs(wave - 0.6) > 10e-3)
    assert result.time == pytest.approx(TIME[outside[-1]], abs=2 * (TIME[1] - TIME[0]))


def test_step_that_never_settles_has_no_time():
    tau = 10.0
    wave = 0.6 - 0.5 * np.exp(-TIME / tau)
    result = settling(TIME, wave, 0.6)
    assert not result.settled
    assert result.time is None
    assert result.error == pytest.approx(-0.5 * np.exp(-1.0 / tau), rel=1e-6)
    assert not result.entered


def test_signal_that_never_came_close_is_not_zero():
    result = settling(TIME, np.zeros_like(TIME), 0.5)
    assert result.time is None
    assert not result.entered
    assert result.error == pytest.approx(-0.5)


def test_signal_that_leaves_the_band_is_not_settled():
    wave = np.where(TIME < 0.5, 0.6, 0.7)
    result = settling(TIME, wave, 0.6)
    assert result.time is None and result.entered
    assert result.error == pytest.approx(0.1)


def test_settling_after_a_start_time():
    wave = np.where(TIME < 0.2, 0.6, 0.6 + 0.4 * np.exp(-(TIME - 0.2) / 0.05))
    result = settling(TIME, wave, 0.6, start=0.2)
    assert result.time - 0.2 == pytest.approx(0.05 * np.log(0.4 / 10e-3), rel=1e-3)


@pytest.mark.parametrize("time, values, final", [
    (TIME, np.full(3, 0.6), 0.6),
    (TIME[:1], np.array([0.6]), 0.6),
    (TIME, np.where(TIME < 0.5, np.nan, 0.6), 0.6),
    (TIME[::-1], np.zeros_like(TIME), 0.0),
    (TIME, np.zeros_like(TIME), float("nan")),
])
def test_garbled_waveform_fails(time, values, final):
    with pytest.raises(MeasurementError):
        settling(time, values, final)


def test_step_edge_and_sign():
    drive = np.where(TIME < 0.001, 0.0, -0.05)
    edge, size = step_edge(TIME, drive)
    assert edge == pytest.approx(0.001, abs=TIME[1])
    assert size == pytest.approx(-0.05)
    with pytest.raises(MeasurementError):
        step_edge(TIME, np.zeros_like(TIME))


def test_compression_at_one_db():
    assert not compressed(0.95, 1.0)
    assert compressed(0.85, 1.0)
    assert compressed(-0.85, 1.0)
    assert not compressed(-0.95, -1.0)


def gain_curve(offset, edge_low, edge_high, gain_db=60.0):
    """Gain that falls as the fourth power of the offset, by exactly 1 dB at edge_low and edge_high."""
    edge = np.where(offset < 0, edge_low, edge_high)
    return gain_db - (offset / edge) ** 4


OFFSET = np.linspace(-0.1, 0.1, 101)


def test_range_edges_both_sides():
    low, high = range_edges(OFFSET, gain_curve(OFFSET, -0.018, 0.024))
    assert low == pytest.approx(-0.018, abs=2e-4)
    assert high == pytest.approx(0.024, abs=2e-4)


def test_range_edges_swapped_and_reversed():
    gain = gain_curve(OFFSET, -0.03, 0.012)
    low, high = range_edges(OFFSET[::-1], gain[::-1])
    assert low == pytest.approx(-0.03, abs=2e-4)
    assert high == pytest.approx(0.012, abs=2e-4)


def test_range_edges_against_offset_gain():
    # a gain of 55 dB at zero: the edges sit 1 dB below that, not below 60 dB
    low, high = range_edges(OFFSET, gain_curve(OFFSET, -0.02, 0.02, gain_db=55.0))
    assert low == pytest.approx(-0.02, abs=2e-4)
    assert high == pytest.approx(0.02, abs=2e-4)


def test_range_edge_beyond_sweep_is_none():
    low, high = range_edges(OFFSET, gain_curve(OFFSET, -0.02, 0.5))
    assert low == pytest.approx(-0.02, abs=2e-4)
    assert high is None


def test_range_sweep_must_span_zero():
    with pytest.raises(MeasurementError):
        range_edges(OFFSET[OFFSET > 0.001], np.full(np.count_nonzero(OFFSET > 0.001), 60.0))
    with pytest.raises(MeasurementError):
        range_edges(OFFSET, np.full(OFFSET.size - 1, 60.0))


VOLTAGE = np.linspace(-0.6, 0.6, 1201)


def diode(voltage, saturation=1e-15, slope=0.05):
    return saturation * (np.exp(voltage / slope) - 1)


def test_incremental_resistance_of_a_resistor_and_a_diode():
    assert incremental_resistance(VOLTAGE, VOLTAGE / 1e12, [0.0, 0.3])[0] == pytest.approx(1e12, rel=1e-9)
    resistance = incremental_resistance(VOLTAGE, diode(VOLTAGE), [-0.1, 0.0, 0.1])
    expected = 0.05 / (1e-15 * np.exp(np.array([-0.1, 0.0, 0.1]) / 0.05))
    assert resistance == pytest.approx(expected, rel=1e-3)


def test_incremental_resistance_outside_sweep_fails():
    with pytest.raises(MeasurementError):
        incremental_resistance(VOLTAGE, VOLTAGE / 1e12, [0.7])


def test_recovery_time_of_a_linear_element():
    # a linear R discharging C from V0 to the band is tau * ln(V0 / band), whichever the sign
    resistance, capacitance = 1e12, 100e-9
    current = VOLTAGE / resistance
    expected = resistance * capacitance * np.log(0.5 / 0.01)
    assert recovery_time(VOLTAGE, current, -0.5, -0.01, capacitance) == pytest.approx(expected, rel=1e-3)
    assert recovery_time(VOLTAGE, current, 0.5, 0.01, capacitance) == pytest.approx(expected, rel=1e-3)


def test_recovery_time_of_an_exponential_element():
    # I = Is exp(V/s) gives t = C s / Is (exp(-end/s) - exp(-start/s))
    saturation, slope, capacitance = 1e-15, 0.05, 100e-9
    current = saturation * np.exp(VOLTAGE / slope)
    expected = capacitance * slope / saturation * (np.exp(-0.01 / slope) - np.exp(-0.3 / slope))
    assert recovery_time(VOLTAGE, current, 0.3, 0.01, capacitance) == pytest.approx(expected, rel=1e-3)


def test_recovery_time_without_current_fails():
    with pytest.raises(MeasurementError):
        recovery_time(VOLTAGE, np.zeros_like(VOLTAGE), 0.5, 0.01, 1e-7)
    with pytest.raises(MeasurementError):
        recovery_time(VOLTAGE, VOLTAGE / 1e12, 0.5, -0.01, 1e-7)


def test_spice_numbers():
    assert spice_number("100n") == pytest.approx(100e-9)
    assert spice_number("1k") == pytest.approx(1e3)
    assert spice_number("2.2meg") == pytest.approx(2.2e6)
    assert spice_number("5pF") == pytest.approx(5e-12)
    with pytest.raises(MeasurementError):
        spice_number("{cap}")


def test_electrode_capacitance_from_fixture(tmp_path):
    fixture = tmp_path / "channel.sp"
    fixture.write_text("* fixture\nrsp sp ep 1k\ncsp ep inp 47n\n")
    assert electrode_capacitance(fixture) == pytest.approx(47e-9)
    fixture.write_text("* fixture\nrsp sp ep 1k\n")
    with pytest.raises(MeasurementError):
        electrode_capacitance(fixture)
    with pytest.raises(MeasurementError):
        electrode_capacitance(tmp_path / "absent.sp")


def test_leads_back_in_range_with_linear_elements():
    # both leads decay with tau, so their difference of 50 mV reaches 18 mV after tau ln(50 / 18)
    resistance, capacitance = 1e12, 100e-9
    result = time_to_difference(VOLTAGE, VOLTAGE / resistance, 0.025, -0.025, 0.018, capacitance)
    assert result == pytest.approx(resistance * capacitance * np.log(50 / 18), rel=2e-3)


def test_leads_back_in_range_waits_for_the_slower_lead():
    # the lead below rest sees ten times the resistance: 25 exp(-t/tau) + 25 exp(-t/(10 tau)) = 30 mV
    resistance, capacitance = 1e12, 100e-9
    tau = resistance * capacitance
    current = np.where(VOLTAGE > 0, VOLTAGE / resistance, VOLTAGE / (10 * resistance))
    expected = brentq(lambda t: 25 * np.exp(-t / tau) + 25 * np.exp(-t / (10 * tau)) - 30, 0, 100 * tau)
    result = time_to_difference(VOLTAGE, current, 0.025, -0.025, 0.030, capacitance)
    assert result == pytest.approx(expected, rel=2e-3)


def test_leads_already_in_range_fail():
    with pytest.raises(MeasurementError):
        time_to_difference(VOLTAGE, VOLTAGE / 1e12, 0.005, -0.005, 0.018, 1e-7)


def test_release_edge_is_the_last_fall():
    gate = np.where((TIME < 0.1) | ((TIME > 0.3) & (TIME < 0.6)), 1.8, 0.0)
    assert release_edge(TIME, gate, after=0.05) == pytest.approx(0.6, abs=TIME[1])
    assert release_edge(TIME, np.where(TIME < 0.25, 1.8, 0.0)) == pytest.approx(0.25, abs=TIME[1])


def test_release_edge_fails_on_a_gate_that_stays_high_or_never_falls():
    with pytest.raises(MeasurementError):
        release_edge(TIME, np.where(TIME < 0.5, 0.0, 1.8))
    with pytest.raises(MeasurementError):
        release_edge(TIME, np.full_like(TIME, 1.8))


def test_release_distortion_of_a_known_wave():
    time = np.linspace(0, 32e-3, 64001)
    gate = np.where(time < 15e-3, 1.8, 0.0)
    wave = 0.6 - 0.02 + 0.25 * np.sin(2 * np.pi * 1e3 * time) + 0.0025 * np.sin(2 * np.pi * 3e3 * time)
    # before the release out sits at rest, and a wrong window would take it in
    out = np.where(time < 15e-3, 0.6, wave)
    release, cycles, fit = release_distortion(time, out, gate)
    assert release == pytest.approx(15e-3, abs=1e-6)
    assert cycles == 12
    assert fit.offset == pytest.approx(0.58, abs=1e-5)
    assert fit.amplitude == pytest.approx(0.25, rel=1e-4)
    assert fit.harmonics[2] == pytest.approx(0.0025, rel=1e-3)


def test_release_distortion_needs_whole_cycles_after_the_delay():
    time = np.linspace(0, 23e-3, 46001)
    gate = np.where(time < 15e-3, 1.8, 0.0)
    with pytest.raises(MeasurementError):
        release_distortion(time, np.sin(2 * np.pi * 1e3 * time), gate)


@pytest.mark.parametrize("bench", ["power", "steps", "range", "pseudo", "thd_release"])
def test_post_without_raw_files_fails(bench, tmp_path, monkeypatch):
    from measure.recovery import main
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text('binary raw file "op.raw"\n')
    assert main([bench]) == 1


def test_post_with_a_truncated_raw_file_fails(bandpass_raw, tmp_path, monkeypatch):
    from measure.recovery import main
    blob = (bandpass_raw / "tran.raw").read_bytes()
    (tmp_path / "lead.raw").write_bytes(blob[: len(blob) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["pseudo"]) == 1


def test_fallback_points_are_found(tmp_path):
    from measure.recovery import fallback_writes
    (tmp_path / "run.log").write_text("\n".join([
        'binary raw file "range_op.raw"', 'binary raw file "range_ac.raw"',
        "Note: Transient op started", 'binary raw file "range_op.raw"', 'binary raw file "range_ac.raw"',
        'binary raw file "range_op.raw"', 'binary raw file "range_ac.raw"']))
    assert fallback_writes(tmp_path, "range_op.raw") == [False, True, False]
    assert fallback_writes(tmp_path, "range_ac.raw") == [False, False, False]
