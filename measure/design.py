"""Design values and the nets that the benches probe."""

import os
import re
from pathlib import Path

# bias core: its current is the voltage across R_S (rs_hi to vss) over R_S's nominal value
RS_OHMS = 68.5e3
CORE_CURRENT_A = 1e-6
DEAD_FRACTION = 0.5

# nets of kapcuffamp as xdut (channel benches); kapcuffamp_open inside it is xch
CHANNEL = {
    "rs_hi": "xdut.xch.xbias.xcore.rs_hi",
    "vcasn": "xdut.xch.xina.vcasn",
    "vcasp": "xdut.xch.xina.vcasp",
    "vcm05": "xdut.vcm05",
    "vref06": "xdut.vref06",
    "ina_out": "xdut.ina_out",
    "sum": "xdut.sum",
    "buffer_tail": "xdut.xch.xbuf.xota.tail",
}

# the same nets with kapcuffamp_open as xdut (stab bench), whose breaks are bench nets
OPEN = {
    "rs_hi": "xdut.xbias.xcore.rs_hi",
    "vcasn": "xdut.xina.vcasn",
    "vcasp": "xdut.xina.vcasp",
    "vcm05": "vcm05",
    "vref06": "vref06",
    "ina_out": "ina_out",
    "sum": "sum",
}

STAB_SOURCE = {
    "ina_dm": "vinj_xp",
    "ina_cm": "vinj_xp",
    "gain": "vinj_sum",
    "buffer": "vinj_buf",
    "ref": "vinj_ref",
    "vcm_idle": "vinj_vcm",
    "vcm_settle": "vinj_vcm",
    "gain_settle": "vinj_gout",
    "servo_edge": "vinj_servo",
    "servo_fast": "vinj_servo",
    "ina_dm_servo": "vinj_xp",
    "ina_cm_servo": "vinj_xp",
}

# device groups of the noise bench on the schematic, first match wins
SCHEMATIC_GROUPS = [
    ("input_pairs", r"\.xina\.xota_[pn]\.xm[12]\."),
    ("first_stage_loads", r"\.xina\.xota_[pn]\.x(m[34]|r[34][a-h])\."),
    ("drivers_copies", r"\.xina\.xota_[pn]\.xm(d|c|cc)\."),
    ("current_sources_mirror", r"\.xina\.(xota_[pn]\.xm(t|tc|b|bc)|xmir)\."),
    ("r_g", r"\.xina\.xres\.xrg\."),
    ("r_f", r"\.xina\.xres\.xrf\d+\."),
    ("ina_other", r"\.xina\."),
    ("gain_stage", r"\.xgain\."),
    ("buffer", r"\.xbuf\."),
    ("bias", r"\.xbias\."),
    ("control", r"\.xctl\."),
    ("servo", r"\.xservo\."),
]

# The extracted ina_open is flat and its devices are numbered, so its groups go by
# the nets on each device's pins: "MODEL d=.. g=.. s=.. b=.." for a MOS, and
# "MODEL ends=A B" for a resistor, whose ends are the named nets that its chain of
# units reaches through unnamed ones. The same groups as on the schematic; RZ, the
# cascode bias, the lead bias and the dummies fall in ina_other.
EXTRACTED_GROUPS = [
    ("input_pairs", r"pfet_01v8_lvt d=\S+ g=(lead|fb)_[pn] "),
    ("first_stage_loads", r"nfet_01v8_lvt d=\S+ g=xota_[pn]_d2 |res_high_po\S* ends=.*xota_[pn]_s[34]"),
    ("drivers_copies", r"nfet_01v8 .*xota_[pn]_(o1|c1)"),
    ("current_sources_mirror", r"pfet_01v8_lvt .*(xota_[pn]_(t1|b1)|xmir_a[12])"),
    ("r_g", r"res_high_po\S* ends=x_n x_p$"),
    ("r_f", r"res_high_po\S* ends=ina_out vref06$"),
]


def extracted_devices(netlist):
    """Describe each device of an extracted ina_open in the netlist text; empty for a schematic one."""
    body = re.search(r"^\.subckt ina_open .*?$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        return {}
    lines = re.sub(r"\n\+", " ", body.group(1)).splitlines()
    devices = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or not words[0].lower().startswith("x") or not words[-1].startswith("sky130_fd_pr__"):
            continue
        devices[words[0].lower()] = (words[-1].removeprefix("sky130_fd_pr__"), words[1:-1])

    # resistor chains through nets that the match left unnamed
    resistors = {name: pins[:2] for name, (model, pins) in devices.items() if model.startswith("res_")}
    unnamed = lambda net: net.startswith("net_")
    described = {}
    for name, (model, pins) in devices.items():
        if name not in resistors:
            described[name] = f"{model} " + " ".join(f"{pin}={net}" for pin, net in zip("dgsb", pins))
            continue
        ends, seen, queue = set(), {name}, [name]
        while queue:
            for net in resistors[queue.pop()]:
                if not unnamed(net):
                    ends.add(net)
                    continue
                for other, nets in resistors.items():
                    if other not in seen and net in nets:
                        seen.add(other)
                        queue.append(other)
        described[name] = f"{model} ends=" + " ".join(sorted(ends))
    return described


def extracted_groups(netlist):
    """Noise groups that name the devices of an extracted ina_open, for the xina instance."""
    members = {}
    for name, description in extracted_devices(netlist).items():
        label = next((label for label, pattern in EXTRACTED_GROUPS if re.search(pattern, description)), None)
        if label:
            members.setdefault(label, []).append(name)
    return [(label, r"\.xina\.(" + "|".join(sorted(names)) + r")\.") for label, names in members.items()]


def noise_groups(folder):
    """The schematic groups, led by those of the extracted ina_open when the run simulates it."""
    cells = Path(folder) / "cells.spice" if folder else None
    if cells is None or not cells.is_file():
        return SCHEMATIC_GROUPS
    return extracted_groups(cells.read_text(errors="replace")) + SCHEMATIC_GROUPS


NOISE_GROUPS = noise_groups(os.environ.get("SIGNOFF_DIR"))
