"""Design values and the nets that the benches probe."""

# bias core: its current is the voltage across R_S (rs_hi to vss) over R_S's nominal value
RS_OHMS = 68.5e3
CORE_CURRENT_A = 1e-6
DEAD_FRACTION = 0.5

# nets of kapcuffamp as xdut (channel benches); kapcuffamp_open inside it is xch
CHANNEL = {
    "rs_hi": "xdut.xch.xbias.xcore.rs_hi",
    "vcasn": "xdut.xch.xina.vcasn",
    "vcasp": "xdut.xch.xina.vcasp",
    "vcm05": "xdut.xch.vcm05",
    "vref06": "xdut.vref06",
    "ina_out": "xdut.xch.ina_out",
    "buffer_tail": "xdut.xch.xbuf.xota.tail",
}

# the same nets with kapcuffamp_open as xdut (stab bench), whose breaks are bench nets
OPEN = {
    "rs_hi": "xdut.xbias.xcore.rs_hi",
    "vcasn": "xdut.xina.vcasn",
    "vcasp": "xdut.xina.vcasp",
    "vcm05": "xdut.vcm05",
    "vref06": "vref06",
    "ina_out": "xdut.ina_out",
}

STAB_SOURCE = {
    "ina_dm": "vinj_xp",
    "ina_cm": "vinj_xp",
    "gain": "vinj_sum",
    "buffer": "vinj_buf",
    "ref": "vinj_ref",
}

# device groups of the noise bench, first match wins
NOISE_GROUPS = [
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
]
