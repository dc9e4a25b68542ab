"""Noise groups of an extracted ina_open: each device falls in the group of the nets on its pins."""

import re

from measure import design

# a cut-down extraction: one device of each kind, R_G as two units through an unnamed net,
# and a unit of R3 between vss and the load source
EXTRACTED = """\
* extracted
.subckt ina_open lead_p lead_n ina_out vref06 vcm05 vdd vss ib x_p fb_p x_n fb_n
X0 xota_p_d2 fb_p xota_p_tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4
X1 xota_p_s3 xota_p_d2 xota_p_d2 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=20
X2 x_n net_1_2_3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
X3 net_1_2_3 x_p vss sky130_fd_pr__res_high_po_1p41 l=20.5
X4 xota_n_c1 xota_n_o1 vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=8
X5 xota_p_s3 vss vss sky130_fd_pr__res_high_po_1p41 l=20.5
X6 vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7
X7 ina_out
+ net_9_9_9 vss sky130_fd_pr__res_high_po_1p41 l=20.5
X8 net_9_9_9 vref06 vss sky130_fd_pr__res_high_po_1p41 l=20.5
.ends
.subckt gain_ota inp inn out vdd vss ib
.ends
"""


def members(netlist):
    groups = dict(design.extracted_groups(netlist))
    found = {}
    for name in ["x0", "x1", "x2", "x3", "x4", "x5", "x6", "x7", "x8"]:
        probe = f"@m.xdut.xch.xina.{name}.msky130_fd_pr__x[id]"
        label = next((label for label, pattern in groups.items() if re.search(pattern, probe)), None)
        found[name] = label
    return found


def test_each_device_in_its_group():
    found = members(EXTRACTED)
    assert found == {
        "x0": "input_pairs",
        "x1": "first_stage_loads",
        "x2": "r_g",
        "x3": "r_g",
        "x4": "drivers_copies",
        "x5": "first_stage_loads",
        "x6": None,
        "x7": "r_f",
        "x8": "r_f",
    }


def test_resistor_chain_ends_are_named_nets():
    devices = design.extracted_devices(EXTRACTED)
    assert devices["x2"] == "res_high_po_1p41 ends=x_n x_p"
    assert devices["x8"] == "res_high_po_1p41 ends=ina_out vref06"


def test_schematic_netlist_gives_no_extracted_groups(tmp_path):
    assert design.extracted_groups(".subckt ina_ota a b\n.ends\n") == []
    (tmp_path / "cells.spice").write_text(".subckt ina_ota a b\n.ends\n")
    assert design.noise_groups(tmp_path) == design.SCHEMATIC_GROUPS


def test_extracted_groups_lead_the_schematic_ones(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    groups = design.noise_groups(tmp_path)
    assert groups[: len(groups) - len(design.SCHEMATIC_GROUPS)] == design.extracted_groups(EXTRACTED)
    assert groups[-len(design.SCHEMATIC_GROUPS):] == design.SCHEMATIC_GROUPS
