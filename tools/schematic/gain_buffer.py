"""Types out the gain stage and buffer leaf cells: python3 tools/schematic/gain_buffer.py from the project root."""

from sheet import Sheet, symbol

GENERATOR = "tools/schematic/gain_buffer.py"

SIZES = {
    "gain_ota": dict(pair_w=40, pair_l=2, pair_nf=4, load_w=4, load_l=8, drv_w=16, drv_nf=4,
                     unit_w=16, unit_l=4, tail_n=2, out_n=4, cc_w=29.5, cc_l=29.5, cc_n=2, rz_l=None),
    "buffer_ota": dict(pair_w=30, pair_l=1.5, pair_nf=3, load_w=4, load_l=2, drv_w=56, drv_nf=14,
                       unit_w=8, unit_l=2, tail_n=2, out_n=14, cc_w=26, cc_l=26, cc_n=2, rz_l=13),
}

NOTES = {
    "gain_ota": dict(bias="1 uA reference diode, unit of every mirror",
                     tail="2 units, 1 uA a side",
                     src="4 units, enough for a 15 kHz loop",
                     pair="weak inversion, gm tracks the bias",
                     load="L = 8 for open-loop gain",
                     drv="same density as the loads",
                     cc="miller, GBW near 0.9 MHz",
                     rz=""),
    "buffer_ota": dict(bias="1 uA reference diode, unit of every mirror",
                       tail="2 units, 1 uA a side",
                       src="14 units, gm2 for 5 pF",
                       pair="V_SG 0.62 V at ss -20 C, swing top",
                       load="wide, pair out of triode at ff 85 C, swing bottom",
                       drv="same density as the loads",
                       cc="miller, unity gain near 1 MHz",
                       rz="nulling resistor near 1/gm2"),
}


def ota(cell, p, notes):
    s = Sheet(GENERATOR)
    for kind, net in [("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
                      ("iopin", "vdd"), ("iopin", "vss"), ("iopin", "ib")]:
        s.port(kind, net)
    lvt, n = "pfet_01v8_lvt", "nfet_01v8"
    uw, ul = p["unit_w"], p["unit_l"]
    s.mos(0, -200, "Mbias", lvt, "ib", "ib", "vdd", "vdd", uw, ul, 1, notes["bias"])
    s.mos(300, -200, "Mtail", lvt, "tail", "ib", "vdd", "vdd", uw * p["tail_n"], ul, p["tail_n"], notes["tail"])
    s.mos(700, -200, "Msrc", lvt, "out", "ib", "vdd", "vdd", uw * p["out_n"], ul, p["out_n"], notes["src"])
    pw, pl, pnf = p["pair_w"], p["pair_l"], p["pair_nf"]
    s.mos(200, 0, "Minn", lvt, "mirror", "inn", "tail", "tail", pw, pl, pnf, notes["pair"])
    s.mos(400, 0, "Minp", lvt, "first", "inp", "tail", "tail", pw, pl, pnf, "matched to Minn")
    s.mos(200, 200, "Mload_a", n, "mirror", "mirror", "vss", "vss", p["load_w"], p["load_l"], 1, notes["load"])
    s.mos(400, 200, "Mload_b", n, "first", "mirror", "vss", "vss", p["load_w"], p["load_l"], 1, "matched to Mload_a")
    s.mos(700, 200, "Mdrv", n, "out", "first", "vss", "vss", p["drv_w"], p["load_l"], p["drv_nf"], notes["drv"])
    if p["rz_l"]:
        s.res(550, 400, "Rz", "first", "comp", "vss", 0.69, p["rz_l"], notes["rz"])
        top = "comp"
    else:
        top = "first"
    for k in range(p["cc_n"]):
        s.cap(700 + 150 * k, 400, f"Cc{k + 1}", top, "out", p["cc_w"], p["cc_l"], notes["cc"] if k == 0 else None)
    wires = ["tail", "mirror", "first"] + (["comp"] if p["rz_l"] else [])
    for k, net in enumerate(wires):
        s.wire(1100 + 100 * k, 0, net)
    s.write(f"cells/{cell}.sch")


def fb_pseudo(w, l, note):
    s = Sheet(GENERATOR)
    s.port("iopin", "a")
    s.port("iopin", "b")
    s.port("iopin", "vss")
    # gate and drain on one side, source and well on the other; pairs face each other
    chain = [("a", "n1"), ("n2", "n1"), ("n2", "n3"), ("b", "n3")]
    for k, (gate_drain, source_well) in enumerate(chain):
        s.mos(200 * k, 0, f"Mpr{k + 1}", "pfet_01v8", gate_drain, gate_drain, source_well, source_well,
              w, l, 1, note if k == 0 else None)
    for k, net in enumerate(["n1", "n2", "n3"]):
        s.wire(100 + 200 * k, 200, net)
    s.write("cells/fb_pseudo.sch")


def gain_caps(w, l, count, note):
    s = Sheet(GENERATOR)
    for kind, net in [("iopin", "in"), ("iopin", "sum"), ("iopin", "out")]:
        s.port(kind, net)
    s.cap(0, 0, "Cf", "out", "sum", w, l, "feedback unit, centre of the array")
    s.note(0, -150, note)
    for k in range(count):
        s.cap(150 * (k % 10), 200 + 150 * (k // 10), f"Cin{k + 1}", "in", "sum", w, l)
    s.write("cells/gain_caps.sch")


OTA_PINS = [("inp", "in", -80, -20), ("inn", "in", -80, 20), ("out", "out", 80, 0),
            ("vdd", "inout", 0, -60), ("vss", "inout", 0, 60), ("ib", "inout", 40, 60)]

if __name__ == "__main__":
    for cell in ("gain_ota", "buffer_ota"):
        ota(cell, SIZES[cell], NOTES[cell])
        symbol(f"cells/{cell}.sym", OTA_PINS)
    fb_pseudo(0.42, 1, "small W and high V_T for the least leakage")
    gain_caps(7, 7, 50, "C_in 50 units around C_f, 100 fF each")
    symbol("cells/gain_caps.sym", [("in", "inout", -80, 0), ("sum", "inout", 0, 60), ("out", "inout", 80, 0)])
    symbol("cells/fb_pseudo.sym", [("a", "inout", -80, 0), ("b", "inout", 80, 0), ("vss", "inout", 0, 60)])
