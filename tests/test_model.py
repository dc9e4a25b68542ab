import json

import numpy as np
import pytest

from measure import model
from measure.waveform import MeasurementError

GRID = np.logspace(-5, 7, 241)


def first_order_band(frequency, f_hp, f_lp, gain=1000.0, order=1):
    s = 1j * frequency
    pole = f_lp / np.sqrt(2 ** (1 / order) - 1)
    return gain * (s / f_hp) / (1 + s / f_hp) / (1 + s / pole) ** order


def flat(frequency, value=1.0):
    return np.full(frequency.shape, value, dtype=complex)


def blocks(ina, gain_stage, buffer, supply=None):
    supply = supply or {}
    return {name: {"signal": response, "supply": supply.get(name, flat(GRID, 1e-6))}
            for name, response in (("ina", ina), ("gain", gain_stage), ("buffer", buffer))}


def test_known_first_order_response_gives_back_its_corners():
    found = model.channel_parameters(blocks(first_order_band(GRID, 2.0, 15e3), flat(GRID), flat(GRID)), GRID)
    assert found["f_hp"] == pytest.approx(2.0, rel=0.01)
    assert found["f_lp"] == pytest.approx(15e3, rel=0.01)
    assert found["gain"] == pytest.approx(1000.0 / np.hypot(1, 1e3 / 15e3), rel=1e-3)
    assert found["lp_order"] == 1


def test_corners_come_from_the_cascade_of_the_blocks():
    ina = first_order_band(GRID, 1e-9, 40e3, gain=-20.0)
    gain_stage = first_order_band(GRID, 3.0, 1e9, gain=-50.0)
    found = model.channel_parameters(blocks(ina, gain_stage, flat(GRID)), GRID)
    assert found["f_hp"] == pytest.approx(3.0, rel=0.01)
    assert found["f_lp"] == pytest.approx(40e3, rel=0.01)


@pytest.mark.parametrize("order", [1, 2, 3])
def test_lowpass_order_is_read_back(order):
    response = first_order_band(GRID, 1e-3, 15e3, order=order)
    assert model.lowpass_order(GRID, response, 15e3) == order


def test_supply_rejection_sums_every_path():
    ripple = {"ina": flat(GRID, 0.01), "gain": flat(GRID, 0.5), "buffer": flat(GRID, 0.25)}
    found = model.channel_parameters(blocks(first_order_band(GRID, 1e-3, 1e6), flat(GRID), flat(GRID), ripple), GRID)
    assert found["psrr_db"] == pytest.approx(20 * np.log10(1000 / 0.76), abs=0.05)


def test_known_white_density_gives_back_its_rms():
    frequency = np.logspace(2, 4, 41)
    density = np.full(frequency.shape, (37e-9) ** 2)
    white, corner = model.noise_fit(frequency, density)
    assert white == pytest.approx(37e-9, rel=1e-6)
    assert corner == pytest.approx(0.0, abs=1e-6)
    assert model.integrated_rms(frequency, density) == pytest.approx(37e-9 * np.sqrt(9900), rel=1e-3)


def test_flicker_corner_is_read_back():
    frequency = np.logspace(2, 4, 41)
    white, corner = model.noise_fit(frequency, (30e-9) ** 2 * (1 + 500 / frequency))
    assert white == pytest.approx(30e-9, rel=1e-6)
    assert corner == pytest.approx(500, rel=1e-6)


def test_swing_takes_the_tighter_follower_in_both_orders():
    drive = np.linspace(0, 2, 401)
    wide = (drive, np.clip(drive, 0.1, 1.7))
    narrow = (drive, np.clip(drive, 0.3, 1.5))
    assert model.swing_limits([wide, narrow]) == pytest.approx((1.5, 0.3), abs=0.01)
    assert model.swing_limits([narrow, wide]) == pytest.approx((1.5, 0.3), abs=0.01)


def test_a_dead_follower_fails():
    drive = np.linspace(0, 2, 401)
    with pytest.raises(MeasurementError):
        model.swing_limits([(drive, np.zeros_like(drive))])


def test_input_noise_refers_each_block_through_the_stages_before_it():
    frequency = np.logspace(2, 4, 5)
    parts = {"ina": {"signal_noise": flat(frequency, 20.0), "noise": np.full(5, 400e-16)},
             "gain": {"signal_noise": flat(frequency, 50.0), "noise": np.full(5, 2500e-16)},
             "buffer": {"signal_noise": flat(frequency, 1.0), "noise": np.zeros(5)}}
    expected = 1e-16 + 2500e-16 / (20 * 50) ** 2
    assert model.input_noise(frequency, parts) == pytest.approx(np.full(5, expected))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.plot(tmp_path, "signal.raw")


def test_truncated_raw_file_fails(bandpass_raw, tmp_path):
    blob = (bandpass_raw / "ac.raw").read_bytes()
    (tmp_path / "ac.raw").write_bytes(blob[: len(blob) // 2])
    with pytest.raises(MeasurementError):
        model.sweep(tmp_path, "ac.raw", "v(out)", "v(in)")


def test_band_corners_of_a_simulated_band_pass(bandpass_raw):
    frequency, response = model.sweep(bandpass_raw, "ac.raw", "v(out)", "v(in)")
    low, high = model.band_corners(frequency, response)
    assert low == pytest.approx(159.15, rel=0.05)
    assert high == pytest.approx(15915, rel=0.05)


def test_levels_drop_the_cells_that_signoff_gives():
    text = ".subckt ina_open a b\nr1 a b 1k\n.ends\n.subckt ina a b\nxopen a b ina_open\n.ends\n"
    kept = model.without_subcircuits(text, {"ina_open"})
    assert ".subckt ina_open" not in kept and ".subckt ina a b" in kept and "xopen a b ina_open" in kept


def test_parameter_file_lacking_a_key_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"gain": 1000.0}))
    with pytest.raises(MeasurementError):
        model.print_card(path)


def test_lead_is_read_back():
    voltage = np.linspace(-0.6, 0.6, 241)
    current = 2.5e-13 * (1 - np.exp(-voltage / 0.028)) + 2e-14 * voltage
    saturation, slope, linear = model.lead_fit(voltage, current)
    assert saturation == pytest.approx(2.5e-13, rel=0.02)
    assert slope == pytest.approx(0.028, rel=0.01)
    assert linear == pytest.approx(2e-14, rel=0.1)


def test_lead_twice_as_steep_reads_half_the_slope():
    voltage = np.linspace(-0.6, 0.6, 241)
    current = 2.5e-13 * (1 - np.exp(-voltage / 0.014))
    _, slope, linear = model.lead_fit(voltage, current)
    assert slope == pytest.approx(0.014, rel=0.01)
    assert linear == pytest.approx(0.0, abs=1e-16)


def test_lead_element_that_never_conducts_fails():
    voltage = np.linspace(-0.6, 0.6, 241)
    with pytest.raises(MeasurementError):
        model.lead_fit(voltage, -1e-16 * np.ones_like(voltage))
