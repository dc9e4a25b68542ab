include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "ina_open"
layout = "build/layout/ina_open.gds"

[[corner]]
name = "ss_85c_1v6"
process = "ss"
vdd = 1.6
temp = 85

[[spec]]
name = "f_hp_gmin"
figure = "ac.f_hp_gmin_shift_pct"
max = 2
unit = "%"
about = "Shift of f_hp when gmin is ten times lower"
