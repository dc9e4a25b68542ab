import json

import pytest

from measure import tails
from measure.records import tails_section

PARAMETERS = {"gain": 1000.0, "f_hp": 0.01, "f_lp": 15e3, "lp_order": 1, "vn_white": 3e-8, "f_corner": 900.0,
              "psrr_db": 94.0, "vdd_nominal": 1.8, "vout": 0.6, "v_high": 1.7, "v_low": 0.1, "v_lead": 0.5,
              "lead_is": 5e-16, "lead_slope": 0.033, "lead_g": 1e-15,
              "band": 0, "f_hp_high": 160.0}


def test_scaled_card_moves_both_corners_by_the_scale():
    card = tails.scaled_card(PARAMETERS, scale=1e5)
    assert "f_hp=1000 " in card and "f_lp=1.5e+09 " in card and "lead_is=5e-16" in card


def test_deck_values_scale_time_and_the_electrode_together():
    values = tails.deck_values(PARAMETERS, step=50e-3, scale=1e5)
    assert values["t_span"] == pytest.approx(tails.SPAN_S / 1e5)
    assert values["c_lead"] == pytest.approx(100e-9 / 1e5)
    assert values["step_p"] == pytest.approx(25e-3) and values["step_n"] == pytest.approx(-25e-3)


def test_missing_parameter_file_fails_and_is_written_down(tmp_path, capsys):
    assert tails.main([str(tmp_path / "model"), str(tmp_path / "dc"), str(tmp_path / "out"), "tt"]) == 1
    assert (tmp_path / "out" / "tt" / "figures.txt").read_text().startswith("error:")


def test_parameters_lacking_the_lead_element_fail(tmp_path):
    partial = {name: value for name, value in PARAMETERS.items() if not name.startswith("lead_")}
    with pytest.raises(tails.MeasurementError):
        tails.corner_tails(partial, tmp_path, 18e-3)


def test_tails_section_writes_not_settled_and_fails_a_missing_corner(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "figures.txt").write_text(
        "t_power_leads_s = not settled\npower_leads_error_end_mv = -12.5\n"
        "t_step_50mv_leads_s = 7.1e6\nt_step_50mv_in_range_s = 6.4e6\n")
    failures = []
    lines = tails_section(tmp_path, ["tt", "slow_cold"], failures)
    row = next(line for line in lines if line.startswith("| tt |"))
    assert "not settled in a century, -12.5 mV left" in row
    assert any("slow_cold" in failure for failure in failures)
