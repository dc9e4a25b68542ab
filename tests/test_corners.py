import json

import pytest

from tools.corners import (Record, RecordError, Row, limit_margin, load_config, netlist_kinds, parse_figures,
                           parse_sim_output, read_margins, thin_margins, worst_corner)

CASES = "tests/cases/corners"


@pytest.fixture
def printed(request):
    return (request.config.rootpath / CASES / "sim_one_corner.txt").read_text()


def test_figures_and_verdicts_of_one_corner(printed):
    output = parse_sim_output(printed, ["ac", "stab", "thd"], ["ss_85c_1v6"])
    ac = output.runs[("ac", "ss_85c_1v6")]
    assert ac.error is None
    assert ac.figures["gain_db"] == pytest.approx(59.658)
    assert ac.figures["f_lp_hz"] == pytest.approx(15698)
    assert output.verdicts[("gain_corners", "ss_85c_1v6")][0] == "met on the schematic"
    assert output.verdicts[("f_lp", "ss_85c_1v6")][0] == "missed on the schematic"
    assert output.verdicts[("pm_ina", "ss_85c_1v6")][0] == "not measured"
    assert output.unparsed == []


def test_failed_run_and_garbled_value(printed):
    output = parse_sim_output(printed, ["ac", "stab", "thd"], ["ss_85c_1v6"])
    assert "exited with 1" in output.runs[("stab", "ss_85c_1v6")].error
    assert output.runs[("stab", "ss_85c_1v6")].figures == {}
    thd = output.runs[("thd", "ss_85c_1v6")]
    assert thd.figures["vout_pp"] == pytest.approx(0.49997)
    assert thd.figures["thd_pct"] is None


def test_unknown_line_is_kept_as_unparsed(printed):
    output = parse_sim_output(printed + "ac tt: gain_db=60\nsomething else\n", ["ac"], ["ss_85c_1v6"])
    assert "ac tt: gain_db=60" in output.unparsed
    assert "something else" in output.unparsed
    assert ("ac", "tt") not in output.runs


def test_bench_printed_twice_fails(printed):
    with pytest.raises(RecordError, match="twice"):
        parse_sim_output(printed + printed.splitlines()[0] + "\n", ["ac", "stab", "thd"], ["ss_85c_1v6"])


@pytest.mark.parametrize("body", ["gain_db=nan", "gain_db=", "gain_db = 60", "gain_db=60, f_hp_hz"])
def test_garbled_figures(body):
    run = parse_figures(body)
    assert run.error is not None or run.figures["gain_db"] is None


def test_netlist_kinds(request):
    kinds = netlist_kinds(request.config.rootpath / CASES / "values.csv")
    assert kinds[("f_lp", "ss_85c_1v6")] == "schematic"


def test_values_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RecordError, match="does not exist"):
        netlist_kinds(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row;where;value\ngain;tt;60\n")
    with pytest.raises(RecordError, match="lacks the columns"):
        netlist_kinds(garbled)


def test_config_follows_includes(request):
    config = load_config(f"{CASES}/crossings.toml", request.config.rootpath)
    assert [corner["name"] for corner in config.corners] == ["tt", "slow_cold", "ss_85c_1v6"]
    assert config.project_corners == ["tt", "slow_cold"]
    rows = {row.name: row for row in config.rows}
    assert rows["gain_typ"].locked and rows["psrr"].locked and not rows["pm_ref"].locked
    assert rows["gain_typ"].corners == ["tt"]
    assert (rows["gain_typ"].minimum, rows["gain_typ"].maximum) == (59, 61)
    assert config.library["cells"] == ["ina_ota"]


def test_saturation_bench_reads_the_drawn_cells_schematic_too(request):
    config = load_config(f"{CASES}/crossings.toml", request.config.rootpath)
    netlists = Record(config).cell_netlists()
    assert [path.name for path in netlists] == ["ina_ota.spice", "ina_open.spice"]


def test_drawn_cell_without_schematic_fails(request):
    config = load_config(f"{CASES}/crossings.toml", request.config.rootpath)
    config.cells = [{"name": "ina_open", "layout": "build/layout/ina_open.gds"}]
    with pytest.raises(RecordError, match="without its schematic"):
        Record(config).cell_netlists()


def test_config_missing_include_fails(tmp_path):
    (tmp_path / "top.toml").write_text('include = "absent.toml"\n')
    with pytest.raises(RecordError, match="does not exist"):
        load_config("top.toml", tmp_path)


def test_config_garbled_fails(tmp_path):
    (tmp_path / "top.toml").write_text("[[corner]\nname = \n")
    with pytest.raises(RecordError, match="not valid TOML"):
        load_config("top.toml", tmp_path)


def test_limit_margin_known_answers():
    assert limit_margin(Row("psrr", "psrr.psrr_db", minimum=50), 60) == pytest.approx(10)
    assert limit_margin(Row("thd", "thd.thd_pct", maximum=1), 0.3) == pytest.approx(0.7)
    assert limit_margin(Row("gain", "ac.gain_db", 58, 62), 61.5) == pytest.approx(0.5)
    assert limit_margin(Row("gain", "ac.gain_db", 58, 62), 57) == pytest.approx(-1)
    assert limit_margin(Row("psrr", "psrr.psrr_db", minimum=50), None) is None


CORNERS = ["tt", "slow_cold", "fast_hot", "ss_85c_1v6"]


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_worst_of_a_min_row_in_both_orders(order):
    row = Row("psrr", "psrr.psrr_db", minimum=50)
    values = {"tt": 91.3, "slow_cold": 88.8, "fast_hot": 93.2, "ss_85c_1v6": 90.2}
    assert worst_corner(row, values, order) == "slow_cold"


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_worst_of_a_max_row_in_both_orders(order):
    row = Row("thd", "thd.thd_pct", maximum=1)
    values = {"tt": 0.012, "slow_cold": 0.013, "fast_hot": 0.034, "ss_85c_1v6": 0.039}
    assert worst_corner(row, values, order) == "ss_85c_1v6"


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_worst_of_a_two_sided_row_in_both_orders(order):
    row = Row("gain", "ac.gain_db", 58, 62)
    # 61.7 lies 0.3 under the top, 58.4 lies 0.4 over the bottom
    values = {"tt": 60.0, "slow_cold": 58.4, "fast_hot": 61.7, "ss_85c_1v6": 60.5}
    assert worst_corner(row, values, order) == "fast_hot"


def test_missing_value_is_the_worst():
    row = Row("psrr", "psrr.psrr_db", minimum=50)
    values = {"tt": 40.0, "slow_cold": None, "fast_hot": 93.2, "ss_85c_1v6": 90.2}
    assert worst_corner(row, values, CORNERS) == "slow_cold"
    del values["slow_cold"]
    assert worst_corner(row, values, CORNERS) == "slow_cold"


def test_worst_only_where_the_row_applies():
    row = Row("gain_typ", "ac.gain_db", 59, 61, corners=["tt"])
    values = {"tt": 59.6, "slow_cold": 70.0, "fast_hot": None, "ss_85c_1v6": 59.0}
    assert worst_corner(row, values, CORNERS) == "tt"
    with pytest.raises(RecordError):
        worst_corner(Row("x", "ac.x", 1, corners=["other"]), values, CORNERS)


def test_margins_report_and_thin_devices(request):
    report = read_margins(request.config.rootpath / CASES / "margins.json")
    thin = thin_margins(report)
    assert [next(iter(entries.values()))["path"] for entries in thin] == ["xdut.xch.xina.xota_n.xmcc"]
    assert thin[0]["minus"]["margin_mv"] == pytest.approx(48.7)
    assert thin[0]["plus"]["margin_mv"] == pytest.approx(148.0)
    # the bias core's device is no signal-path device, so it is not listed whatever its margin
    assert all("xbias" not in path for entries in thin for path in (d["path"] for d in entries.values()))


def test_thin_devices_least_first(request):
    report = read_margins(request.config.rootpath / CASES / "margins.json")
    report["cases"]["zero"]["devices"][1]["margin_mv"] = 20.0
    paths = [next(iter(entries.values()))["path"] for entries in thin_margins(report)]
    assert paths == ["xdut.xch.xina.xmir.xmm1", "xdut.xch.xina.xota_n.xmcc"]


def test_margins_missing_or_garbled_fails(request, tmp_path):
    with pytest.raises(RecordError, match="does not exist"):
        read_margins(tmp_path / "margins.json")
    text = (request.config.rootpath / CASES / "margins.json").read_text()
    cut = tmp_path / "cut.json"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(RecordError, match="garbled"):
        read_margins(cut)
    report = json.loads(text)
    del report["cases"]["plus"]["least"]["ina_path"]
    damaged = tmp_path / "damaged.json"
    damaged.write_text(json.dumps(report))
    with pytest.raises(RecordError, match="garbled"):
        read_margins(damaged)
