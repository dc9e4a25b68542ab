include = "tests/cases/corners/channel.limits.toml"

[library]
cells = ["ina_ota"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "ina_open"
layout = "build/layout/ina_open.gds"
schematic = "build/netlist/ina_open.spice"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "pm_ref"
figure = "stab.pm_ref_deg"
min = 55
