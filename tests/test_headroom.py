import math

import pytest

from measure.headroom import least, margins, saturation_margin, summary, values_of
from measure.netlist import Device, NetlistError, devices, read_cells, read_deck
from measure.rawfile import Plot, RawFileError
from measure.waveform import MeasurementError

CASES = "tests/cases/headroom"


@pytest.fixture
def pair(request):
    root = request.config.rootpath
    subcircuits, top = read_deck(f"{CASES}/deck.sp", root=root)
    subcircuits.update(read_cells([root / CASES / "cells.spice"]))
    return devices(subcircuits, top)


def test_device_list_of_a_two_level_deck(pair):
    assert [device.path for device in pair] == ["xdut.xleft.xmn", "xdut.xleft.xmp", "xdut.xright.xmn", "xdut.xright.xmp"]
    right_n = pair[2]
    assert (right_n.drain, right_n.gate, right_n.source, right_n.bulk) == ("out", "xdut.mid", "0", "0")
    assert right_n.polarity == 1 and pair[1].polarity == -1
    assert right_n.cells == ["pair", "stage"]
    assert pair[1].vector("vdsat") == "@m.xdut.xleft.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]"


def test_missing_subcircuit_fails(request):
    subcircuits, top = read_deck(f"{CASES}/deck.sp", root=request.config.rootpath)
    with pytest.raises(NetlistError, match="stage"):
        devices(subcircuits, top)


def test_missing_include_and_wrong_port_count_fail(request, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.spice\n.end\n")
    with pytest.raises(NetlistError, match="does not exist"):
        read_deck(deck, root=tmp_path)
    root = request.config.rootpath
    deck.write_text(f"title\n.include {root / CASES / 'levels.spice'}\nxdut in out 0 pair\n.end\n")
    subcircuits, top = read_deck(deck, root=tmp_path)
    with pytest.raises(NetlistError, match="ports"):
        devices(subcircuits, top)


def test_unterminated_subcircuit_fails(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt stage a y vdd vss\nXMN y a vss vss sky130_fd_pr__nfet_01v8 L=1 W=2\n")
    with pytest.raises(NetlistError, match="no .ends"):
        read_cells([cell])


def values_for(device, drain, source, vdsat, vds=None, vgs=0.6, vth=0.5):
    values = {f"v({device.drain})": drain, f"v({device.source})": source,
              device.vector("vdsat"): vdsat, device.vector("vgs"): vgs, device.vector("vth"): vth}
    values[device.vector("vds")] = device.polarity * (drain - source) if vds is None else vds
    return values


NMOS = Device("xdut.xch.xina.xota_p.xmd", "sky130_fd_pr__nfet_01v8", 1, "out_n", "o1", "src_n", "0",
              ["kapcuffamp", "kapcuffamp_open", "ina_open", "ina_ota"])
PMOS = Device("xdut.xch.xina.xota_p.xmt", "sky130_fd_pr__pfet_01v8_lvt", -1, "t1", "ib", "vdd", "vdd",
              ["kapcuffamp", "kapcuffamp_open", "ina_open", "ina_ota"])


def test_nmos_margin_known_answer():
    margin, vds, vdsat = saturation_margin(NMOS, values_for(NMOS, 0.5, 0.0, 0.1))
    assert margin == pytest.approx(0.4)
    assert vds == pytest.approx(0.5)


def test_pmos_margin_takes_source_minus_drain():
    # a swapped sign would give -1.4 V
    margin, vds, _ = saturation_margin(PMOS, values_for(PMOS, 0.5, 1.8, 0.1))
    assert margin == pytest.approx(1.2)
    assert vds == pytest.approx(1.3)


def test_ground_node_reads_zero():
    device = Device("xdut.x.xm", "sky130_fd_pr__nfet_01v8", 1, "d", "g", "0", "0", ["ina_open"])
    values = {"v(d)": 0.3, device.vector("vdsat"): 0.05}
    assert saturation_margin(device, values)[0] == pytest.approx(0.25)


def test_margin_disagreeing_with_the_model_fails():
    values = values_for(PMOS, 0.5, 1.8, 0.1, vds=-1.3)
    with pytest.raises(MeasurementError, match="model reports"):
        margins([PMOS], values)


@pytest.mark.parametrize("damage", ["missing", "nan", "negative"])
def test_missing_or_garbled_quantity_fails(damage):
    values = values_for(NMOS, 0.5, 0.0, 0.1)
    if damage == "missing":
        del values[NMOS.vector("vdsat")]
    elif damage == "nan":
        values[NMOS.vector("vdsat")] = math.nan
    else:
        values[NMOS.vector("vdsat")] = -0.1
    with pytest.raises(MeasurementError):
        saturation_margin(NMOS, values)


def test_weak_inversion_is_flagged():
    found = margins([NMOS], values_for(NMOS, 0.5, 0.0, 0.05, vgs=0.4, vth=0.5))
    assert found[0].weak and found[0].group == "driver" and found[0].block == "ina"


def test_least_in_both_orders():
    values = values_for(NMOS, 0.5, 0.0, 0.1) | values_for(PMOS, 1.6, 1.8, 0.1)
    found = margins([NMOS, PMOS], values)
    assert least(found).path == PMOS.path
    assert least(reversed(found)).path == PMOS.path
    assert least(found).margin == pytest.approx(0.1)
    with pytest.raises(MeasurementError):
        least([])


def test_summary_needs_every_signal_path_group():
    found = margins([NMOS, PMOS], values_for(NMOS, 0.5, 0.0, 0.1) | values_for(PMOS, 1.6, 1.8, 0.1))
    with pytest.raises(MeasurementError):
        summary(found)


def test_operating_point_vectors_as_ngspice_names_them():
    vector = NMOS.vector("vdsat")
    plot = Plot("op", "Operating Point", False, [f"v({vector})", "v(out_n)"],
                {f"v({vector})".lower(): [0.1], "v(out_n)": [0.5]})
    assert values_of(plot, [vector, "v(out_n)"]) == {vector: 0.1, "v(out_n)": 0.5}
    with pytest.raises(RawFileError):
        values_of(plot, [PMOS.vector("vdsat")])
