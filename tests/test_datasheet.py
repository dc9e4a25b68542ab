import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, Row, read_config, read_model, read_results, worst_case  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/config.toml"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def results_of(run):
    config = read_config(CONFIG, ROOT)
    results, _ = read_results(config, run / "spec" / "values.csv", run / "report.json", run)
    return config, {result.row.name: result for result in results}


def test_case_reads_with_worst_corner_and_margin(run):
    config, results = results_of(run)
    assert config.corner_names() == ["tt", "slow_cold", "ss_85c_1v6"]
    assert config.specified == ["tt", "slow_cold"]
    assert results["f_hp"].worst() == ("ss_85c_1v6", 2.4, pytest.approx(247.6))
    assert results["gain_corners"].worst()[0] == "ss_85c_1v6"
    assert results["cmrr"].values == {"tt": 79.4}
    assert results["f_hp"].source == datasheet.EXTRACTED


def test_rows_that_signoff_left_out(run):
    _, results = results_of(run)
    assert results["model_gain"].status == "not run"
    assert results["model_gain"].values == {}
    gmin = results["f_hp_gmin"]
    assert gmin.status == "unmet" and gmin.from_logs
    assert gmin.values == {"tt": 5.3, "ss_85c_1v6": 0.07}


def test_missing_input_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(DatasheetError, match="missing input .*report.json"):
        results_of(run)


def test_missing_input_stops_the_script(tmp_path, capsys):
    assert datasheet.main(["--root", str(tmp_path)]) == 1
    assert "missing input" in capsys.readouterr().err


def test_row_missing_from_values_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("f_hp,")))
    with pytest.raises(DatasheetError, match="no value of row f_hp at tt, slow_cold, ss_85c_1v6"):
        results_of(run)


def test_corner_missing_from_values_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain_corners,slow_cold,60.02,dB,schematic\n", ""))
    with pytest.raises(DatasheetError, match="no value of row gain_corners at slow_cold"):
        results_of(run)


def test_row_that_the_report_does_not_judge_fails(run):
    report = run / "report.json"
    report.write_text(report.read_text().replace('"name": "f_hp"', '"name": "f_hp_renamed"'))
    with pytest.raises(DatasheetError, match="does not judge row f_hp"):
        results_of(run)


def test_met_row_beyond_its_limit_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("f_hp,ss_85c_1v6,2.4", "f_hp,ss_85c_1v6,260"))
    with pytest.raises(DatasheetError, match="beyond its limit at ss_85c_1v6"):
        results_of(run)


def test_garbled_value_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("60.02", "n/a"))
    with pytest.raises(DatasheetError, match="gain_corners at slow_cold has no number"):
        results_of(run)


@pytest.mark.parametrize("first, second", [("0.0064", "3.0"), ("3.0", "0.0064")])
def test_parameter_points_keep_the_worst_at_a_corner(run, first, second):
    values = run / "spec" / "values.csv"
    text = values.read_text().replace("f_hp,tt,0.0064,Hz,schematic\n",
                                      f"f_hp,tt phase=0,{first},Hz,schematic\nf_hp,tt phase=90,{second},Hz,schematic\n")
    values.write_text(text)
    _, results = results_of(run)
    assert results["f_hp"].values["tt"] == 3.0


def test_worst_of_a_min_row_in_both_orders():
    row = Row("pm", "stab.pm_deg", minimum=55)
    assert worst_case(row, {"tt": 70.2, "fast_hot": 62.8, "slow_cold": 75.4}) == ("fast_hot", 62.8,
                                                                                   pytest.approx(7.8))
    assert worst_case(row, {"slow_cold": 75.4, "fast_hot": 62.8, "tt": 70.2}) == ("fast_hot", 62.8,
                                                                                   pytest.approx(7.8))


def test_worst_of_a_max_row_in_both_orders():
    row = Row("thd", "thd.thd_pct", maximum=1)
    forward = worst_case(row, {"tt": 0.012, "ss_85c_1v6": 0.008, "ff_85c_1v6_rc_high": 0.040})
    backward = worst_case(row, {"ff_85c_1v6_rc_high": 0.040, "ss_85c_1v6": 0.008, "tt": 0.012})
    assert forward == backward == ("ff_85c_1v6_rc_high", 0.040, pytest.approx(0.96))


def test_worst_of_a_window_in_both_orders_and_beyond():
    row = Row("gain", "ac.gain_db", minimum=58, maximum=62)
    assert worst_case(row, {"tt": 60.07, "slow_cold": 58.5, "fast_hot": 61.7})[0] == "fast_hot"
    assert worst_case(row, {"fast_hot": 61.7, "slow_cold": 58.5, "tt": 60.07})[0] == "fast_hot"
    assert worst_case(row, {"tt": 60.0, "slow_cold": 57.5})[2] == pytest.approx(-0.5)


def test_tie_goes_to_the_same_corner_in_both_orders():
    row = Row("f_lp", "ac.f_lp_hz", minimum=10e3)
    assert worst_case(row, {"b": 11e3, "a": 11e3}) == worst_case(row, {"a": 11e3, "b": 11e3}) == ("a", 11e3, 1e3)


def test_model_bench_read_when_present(run):
    config, results = results_of(run)
    assert read_model(config, list(results.values()), run) is None
    folder = run / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    lines = {"gain_db": 60.1, "f_hp_hz": 0.0065, "f_lp_hz": 15600, "vn_in_uvrms": 3.7, "psrr_db": 94,
             "gain_error_db": 0.03}
    (folder / "command.log").write_text("parameter_gain = 1015\n" +
                                        "".join(f"{name} = {value}\n" for name, value in lines.items()))
    figures = read_model(config, list(results.values()), run)
    assert figures == {"tt": {"parameter_gain": 1015} | lines}


def test_model_log_missing_a_figure_fails(run):
    config, results = results_of(run)
    folder = run / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gain_db = 60.1\n")
    with pytest.raises(DatasheetError, match="prints no f_hp_hz"):
        read_model(config, list(results.values()), run)


def test_document_names_become_titles():
    titles = datasheet.document_titles(ROOT)
    text = datasheet.cite_documents("recorded in doc/notes/gmin.md", titles)
    assert text == 'recorded in the design note "gmin and the high-pass corner"'
