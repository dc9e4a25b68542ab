import shutil
from pathlib import Path

import pytest

from measure.records import (MismatchRun, Row, locked_rows, main, parse_figures, worst_sample,
                             write_mismatch)
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mismatch"
CONFIG = "tests/cases/mismatch/config.toml"


@pytest.fixture
def run_copy(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def test_figure_lines():
    assert parse_figures("a_db = 81.5\n\nb_v = -2e-3\n") == {"a_db": 81.5, "b_v": -0.002}
    assert parse_figures("t_out_s = not settled (outside)\n", allow_not_settled=True) == {"t_out_s": "not settled"}


@pytest.mark.parametrize("text", ["cmrr_db = \n", "cmrr_db = abc\n", "error: no raw file\n", "cmrr_db = nan\n",
                                  "t_out_s = not settled\n"])
def test_garbled_figure_lines_fail(text):
    with pytest.raises(MeasurementError):
        parse_figures(text)


def test_worst_of_a_min_row_in_both_orders():
    rows = [Row("cmrr", "cmrr.cmrr_db", 58.0, None, None, False)]
    assert worst_sample({1: 81.0, 2: 74.0}, rows) == (2, 74.0)
    assert worst_sample({2: 74.0, 1: 81.0}, rows) == (2, 74.0)
    assert worst_sample({1: 74.0, 2: 81.0}, rows) == (1, 74.0)


def test_worst_of_a_max_row_and_of_a_window():
    assert worst_sample({1: 0.01, 2: 0.03}, [Row("thd", "thd.thd_pct", None, 1.0, None, False)]) == (2, 0.03)
    window = [Row("gain", "tran.gain_db", 58.0, 62.0, None, False)]
    assert worst_sample({1: 59.9, 2: 58.6, 3: 61.7}, window) == (3, 61.7)
    assert worst_sample({3: 61.7, 2: 58.6, 1: 59.9}, window) == (3, 61.7)
    assert worst_sample({1: 59.9, 2: 58.2, 3: 61.7}, window) == (2, 58.2)


def test_rows_come_through_the_include(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = locked_rows(CONFIG)
    assert {row.name for row in rows} == {"cmrr", "cmrr_stretch", "gain_typ", "gain_corners", "supply_current"}


def test_mismatch_record_of_three_samples(run_copy, tmp_path):
    out = tmp_path / "mismatch.md"
    failures = write_mismatch(out, CONFIG, [MismatchRun(run_copy, ["cmrr"], "tt", 3)])
    assert failures == []
    text = out.read_text()
    assert "| cmrr | cmrr_db | at least 58 | 3 | 74.25 | 81.5 | 7.88 | 74.25 | 2 |" in text
    assert "| cmrr | ina_out (V) | 3 | 0.5800 | 0.6000 | 20.00 mV | 0.6200 |" in text


def test_missing_sample_fails(run_copy, tmp_path):
    shutil.rmtree(run_copy / "spec" / "cmrr" / "tt_sample_3")
    failures = write_mismatch(tmp_path / "mismatch.md", CONFIG, [MismatchRun(run_copy, ["cmrr"], "tt", 3)])
    assert any("sample 3" in failure for failure in failures)


def test_sample_without_value_fails(run_copy, tmp_path):
    log = run_copy / "spec" / "cmrr" / "tt_sample_2" / "post.log"
    log.write_text(log.read_text().replace("cmrr_db = 74.25\n", ""))
    failures = write_mismatch(tmp_path / "mismatch.md", CONFIG, [MismatchRun(run_copy, ["cmrr"], "tt", 3)])
    assert any("sample 2" in failure and "cmrr_db" in failure for failure in failures)


def test_garbled_sample_fails(run_copy, tmp_path):
    log = run_copy / "spec" / "cmrr" / "tt_sample_1" / "post.log"
    log.write_text("error: run.log does not record the writing of tran.raw\n")
    failures = write_mismatch(tmp_path / "mismatch.md", CONFIG, [MismatchRun(run_copy, ["cmrr"], "tt", 3)])
    assert any("sample 1" in failure for failure in failures)


def test_values_disagreeing_with_post_fails(run_copy, tmp_path):
    values = run_copy / "spec" / "values.csv"
    values.write_text(values.read_text().replace("tt sample 3,90.0", "tt sample 3,70.0"))
    failures = write_mismatch(tmp_path / "mismatch.md", CONFIG, [MismatchRun(run_copy, ["cmrr"], "tt", 3)])
    assert any("sample 3" in failure and "values.csv" in failure for failure in failures)


def test_missing_values_file_fails_and_exits_non_zero(run_copy, tmp_path):
    (run_copy / "spec" / "values.csv").unlink()
    out = tmp_path / "mismatch.md"
    status = main(["mismatch", str(out), "--config", CONFIG, "--run", str(run_copy), "cmrr", "tt", "3"])
    assert status == 1
    assert "values.csv does not exist" in out.read_text()


def test_complete_run_exits_zero(run_copy, tmp_path):
    status = main(["mismatch", str(tmp_path / "mismatch.md"), "--config", CONFIG, "--run", str(run_copy), "cmrr", "tt", "3"])
    assert status == 0


def test_recovery_record_without_runs_fails(tmp_path):
    out = tmp_path / "recovery.md"
    status = main(["recovery", str(out), "--transient", str(tmp_path / "transient"), "--transient-corners", "tt",
                   "--dc", str(tmp_path / "dc"), "--ac", str(tmp_path / "ac")])
    assert status == 1
    text = out.read_text()
    assert "## Failed" in text
    assert "power at tt" in text and "pseudo at slow_cold" in text


def test_not_settled_line_is_kept(tmp_path):
    from measure.records import NOT_SETTLED, settle_cell
    failures = []
    figures = parse_figures("t_out_s = not settled (outside the band at the end of 200 s)\nout_error_end_mv = -390.2\n",
                            allow_not_settled=True)
    assert figures["t_out_s"] == NOT_SETTLED
    assert settle_cell(figures, "out", failures, "power") == "not settled, -390 mV left"
    assert settle_cell({"t_out_s": 92.6, "out_error_end_mv": 2.0}, "out", failures, "power") == "92.6 s"
    assert failures == []
    assert settle_cell({"out_error_end_mv": 2.0}, "out", failures, "power") == "failed"
    assert failures


def test_spice_options_through_includes(tmp_path, monkeypatch):
    from measure.records import spice_options
    monkeypatch.chdir(tmp_path)
    Path("project.toml").write_text('include = "limits.toml"\n[spice]\noptions = "gmin=1e-15"\n')
    Path("bench.toml").write_text('include = "project.toml"\nname = "bench"\n')
    Path("bare.toml").write_text('name = "bare"\n')
    failures = []
    assert spice_options("bench.toml", failures) == "gmin=1e-15"
    assert failures == []
    assert spice_options("bare.toml", failures) is None
    assert spice_options("absent.toml", failures) is None
    assert len(failures) == 2


def test_record_names_a_schematic_source(run_copy, tmp_path):
    out = tmp_path / "mismatch.md"
    assert write_mismatch(out, CONFIG, [MismatchRun(run_copy, ["cmrr"], "tt", 3)]) == []
    assert "Every figure comes from the schematic with wire loads." in out.read_text()


def test_drawn_cell_missing_from_the_runs_fails(run_copy, tmp_path):
    failures = write_mismatch(tmp_path / "mismatch.md", "tests/cases/mismatch/drawn.toml",
                              [MismatchRun(run_copy, ["cmrr"], "tt", 3)])
    assert any("extraction of ina_open" in failure for failure in failures)


def test_drawn_cell_in_every_run_is_named(run_copy, tmp_path):
    for deck in run_copy.glob("**/cells.spice"):
        deck.write_text("* ina_open, extracted\n" + deck.read_text())
    out = tmp_path / "mismatch.md"
    assert write_mismatch(out, "tests/cases/mismatch/drawn.toml", [MismatchRun(run_copy, ["cmrr"], "tt", 3)]) == []
    assert "extracted layout of ina_open" in out.read_text()


def test_runs_without_cell_netlists_fail(run_copy, tmp_path):
    for deck in run_copy.glob("**/cells.spice"):
        deck.unlink()
    failures = write_mismatch(tmp_path / "mismatch.md", CONFIG, [MismatchRun(run_copy, ["cmrr"], "tt", 3)])
    assert any("no cells.spice" in failure for failure in failures)


def test_record_names_the_parallel_runs(run_copy, tmp_path):
    out = tmp_path / "mismatch.md"
    assert main(["mismatch", str(out), "--config", CONFIG, "--jobs", "4", "--run", str(run_copy), "cmrr", "tt", "3"]) == 0
    assert "--samples 3 -j 4 --out" in out.read_text()


def test_sample_listing_reads_back(run_copy, tmp_path):
    from measure.records import read_sample_listing
    out = tmp_path / "mismatch.md"
    assert write_mismatch(out, CONFIG, [MismatchRun(run_copy, ["cmrr"], "tt", 3)]) == []
    values = read_sample_listing(out.read_text(), "cmrr", "cmrr_db")
    assert sorted(values) == [1, 2, 3]


def test_missing_or_garbled_listing_fails():
    from measure.records import read_sample_listing
    with pytest.raises(MeasurementError):
        read_sample_listing("# Mismatch samples\n", "cmrr", "cmrr_db")
    garbled = "Samples of cmrr.cmrr_db (seed: value):\n\n```\n1: 81.5  2: abc\n```\n"
    with pytest.raises(MeasurementError):
        read_sample_listing(garbled, "cmrr", "cmrr_db")
