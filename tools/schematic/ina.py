"""Types out the instrumentation amplifier leaf cells: python3 tools/schematic/ina.py from the project root."""

from sheet import Sheet, column_symbol

GENERATOR = "tools/schematic/ina.py"
LVT, NMOS, NMOS_LVT = "pfet_01v8_lvt", "nfet_01v8", "nfet_01v8_lvt"

TAIL_W, TAIL_NF = 36, 6
INPUT_W, INPUT_L, INPUT_NF = 200, 4, 20
LOAD_W, LOAD_L, LOAD_NF = 60, 20, 2
DEGENERATION_L = 147
SOURCE_W, SOURCE_NF = 24, 4
DRIVER_W, DRIVER_L, DRIVER_NF = 30, 8, 2
MILLER_SIDE = 55
NULLING_L = 70
UNIT_W, UNIT_NF, HALF_W = 12, 2, 6
VCASN_W, VCASN_L = 0.42, 14
VCASP_W, VCASP_L = 1.2, 4
RESISTOR_UNIT_L = 20.5
PSEUDO_L = 1


def ina_ota():
    s = Sheet(GENERATOR)
    for kind, net in [("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("opin", "copy"), ("iopin", "vdd"),
                      ("iopin", "vss"), ("ipin", "ib"), ("ipin", "vcasn"), ("ipin", "vcasp")]:
        s.port(kind, net)
    s.mos(0, -400, "MT", LVT, "t1", "ib", "vdd", "vdd", TAIL_W, 4, TAIL_NF,
          "tail 6 ua, three 2 ua units, low overdrive for headroom")
    s.mos(0, -300, "MTC", LVT, "tail", "vcasp", "t1", "vdd", TAIL_W, 1, TAIL_NF, "tail cascode, wide for low v_sd")
    s.mos(-200, -150, "M1", LVT, "o1", "inp", "tail", "vdd", INPUT_W, INPUT_L, INPUT_NF,
          f"weak inversion at 3 ua, {INPUT_W * INPUT_L} um2 for flicker, well on vdd for v_sd")
    s.mos(200, -150, "M2", LVT, "d2", "inn", "tail", "vdd", INPUT_W, INPUT_L, INPUT_NF, "matched to M1, own instance")
    s.mos(200, 0, "M3", NMOS_LVT, "d2", "d2", "s3", "vss", LOAD_W, LOAD_L, LOAD_NF,
          f"{LOAD_W * LOAD_L} um2 lvt load, low v_gs puts d2 near o1 for equal pair g_ds")
    s.mos(-200, 0, "M4", NMOS_LVT, "o1", "d2", "s4", "vss", LOAD_W, LOAD_L, LOAD_NF, "matched to M3")
    s.res(200, 150, "R3", "s3", "vss", "vss", 0.69, DEGENERATION_L, "70k degeneration, about 0.2 v drop, cuts load noise")
    s.res(-200, 150, "R4", "s4", "vss", "vss", 0.69, DEGENERATION_L, "matched to R3")
    s.mos(600, -400, "MB", LVT, "b1", "ib", "vdd", "vdd", SOURCE_W, 4, SOURCE_NF, "i_b 4 ua, two units")
    s.mos(600, -300, "MBC", LVT, "out", "vcasp", "b1", "vdd", SOURCE_W, 1, SOURCE_NF, "i_b cascode")
    s.mos(600, 0, "MD", NMOS, "out", "o1", "vss", "vss", DRIVER_W, DRIVER_L, DRIVER_NF,
          "driver at 4 uA, gm2 rg/2 about 0.17, 240 um2 for flicker")
    s.mos(900, 0, "MC", NMOS, "c1", "o1", "vss", "vss", DRIVER_W, DRIVER_L, DRIVER_NF, "copy, same as MD")
    s.mos(900, -100, "MCC", NMOS, "copy", "vcasn", "c1", "vss", 10, 1, 2, "copy cascode, copy drain near 0.43 v")
    s.cap(400, -250, "CC", "out", "z", MILLER_SIDE, MILLER_SIDE, "6 pf miller cap, sets the common-mode margin")
    s.res(400, -100, "RZ", "z", "o1", "vss", 0.69, NULLING_L, "33k nulling resistor, tuned on the common-mode loop")
    for index, net in enumerate(["t1", "tail", "o1", "d2", "s3", "s4", "b1", "c1", "z"]):
        s.wire(-400 + 100 * index, 300, net)
    s.write("cells/ina_ota.sch")
    column_symbol("cells/ina_ota.sym", [("inp", "in"), ("inn", "in"), ("out", "out"), ("copy", "out"),
                                        ("vdd", "inout"), ("vss", "inout"), ("ib", "in"), ("vcasn", "in"),
                                        ("vcasp", "in")])


def ina_cascodes():
    s = Sheet(GENERATOR)
    for kind, net in [("ipin", "ib"), ("opin", "vcasn"), ("opin", "vcasp"), ("iopin", "vdd"), ("iopin", "vss")]:
        s.port(kind, net)
    s.mos(0, -300, "MB0", LVT, "ib", "ib", "vdd", "vdd", UNIT_W, 4, UNIT_NF, "2 ua unit diode, the bias sinks ib")
    s.mos(200, -300, "MB1", LVT, "vcasn", "ib", "vdd", "vdd", HALF_W, 4, 1, "half unit, 1 ua")
    s.mos(200, -100, "MN0", NMOS, "vcasn", "vcasn", "vss", "vss", VCASN_W, VCASN_L, 1,
          "narrow diode, vcasn near 1.13 v keeps the copy v_ds close to the driver")
    s.mos(400, -100, "MN1", NMOS, "vcasp", "vcasn", "vss", "vss", VCASN_W, VCASN_L, 1, "1 ua sink for vcasp")
    s.mos(400, -300, "MP0", LVT, "vcasp", "vcasp", "vdd", "vdd", VCASP_W, VCASP_L, 1,
          "narrow diode, main sources keep about 0.2 v at slow_cold")
    s.write("cells/ina_cascodes.sch")
    column_symbol("cells/ina_cascodes.sym", [("ib", "in"), ("vcasn", "out"), ("vcasp", "out"), ("vdd", "inout"),
                                             ("vss", "inout")])


def ina_mirror():
    s = Sheet(GENERATOR)
    for kind, net in [("ipin", "in"), ("opin", "out"), ("iopin", "vdd"), ("ipin", "vcasp")]:
        s.port(kind, net)
    s.mos(0, -300, "MM1", LVT, "a1", "in", "vdd", "vdd", SOURCE_W, 4, SOURCE_NF, "same density as i_b sources")
    s.mos(300, -300, "MM2", LVT, "a2", "in", "vdd", "vdd", SOURCE_W, 4, SOURCE_NF, "matched to MM1")
    s.mos(0, -150, "MM3", LVT, "in", "vcasp", "a1", "vdd", SOURCE_W, 1, SOURCE_NF, "input cascode")
    s.mos(300, -150, "MM4", LVT, "out", "vcasp", "a2", "vdd", SOURCE_W, 1, SOURCE_NF, "output cascode")
    # the cell has no vss port, so its wire loads return to vdd
    s.wire(0, 50, "a1", to="vdd")
    s.wire(100, 50, "a2", to="vdd")
    s.write("cells/ina_mirror.sch")
    column_symbol("cells/ina_mirror.sym", [("in", "in"), ("out", "out"), ("vdd", "inout"), ("vcasp", "in")])


def ina_res():
    s = Sheet(GENERATOR)
    for net in ["xp", "xn", "out", "ref"]:
        s.port("iopin", net)
    s.res(0, -300, "RG", "xp", "xn", "ref", 1.41, RESISTOR_UNIT_L, "r_g, one unit")
    previous = "out"
    for unit in range(1, 11):
        following = "ref" if unit == 10 else f"f{unit}"
        s.res(100 * unit, 0, f"RF{unit}", previous, following, "ref", 1.41, RESISTOR_UNIT_L,
              "r_f, ten units of r_g" if unit == 1 else None)
        previous = following
    # the cell has no vss port, so its wire loads return to ref
    for unit in range(1, 10):
        s.wire(100 * unit, 200, f"f{unit}", to="ref")
    s.write("cells/ina_res.sch")
    column_symbol("cells/ina_res.sym", [("xp", "inout"), ("xn", "inout"), ("out", "inout"), ("ref", "inout")])


def lead_bias():
    s = Sheet(GENERATOR)
    for kind, net in [("iopin", "lead_p"), ("iopin", "lead_n"), ("ipin", "vcm05")]:
        s.port(kind, net)
    s.mos(0, 0, "MLP", "pfet_01v8", "lead_p", "vcm05", "vcm05", "vcm05", 0.42, PSEUDO_L, 1,
          "mos-bipolar element, well on vcm05")
    s.mos(300, 0, "MLN", "pfet_01v8", "lead_n", "vcm05", "vcm05", "vcm05", 0.42, PSEUDO_L, 1, "same for lead_n")
    s.write("cells/lead_bias.sch")
    column_symbol("cells/lead_bias.sym", [("lead_p", "inout"), ("lead_n", "inout"), ("vcm05", "in")])


if __name__ == "__main__":
    ina_ota()
    ina_cascodes()
    ina_mirror()
    ina_res()
    lead_bias()
