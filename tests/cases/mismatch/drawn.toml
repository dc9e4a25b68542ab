# the mismatch test configuration with one cell listed with a layout
include = "tests/cases/mismatch/config.toml"

[[cell]]
name = "ina_open"
layout = "build/layout/ina_open.gds"
schematic = "build/netlist/ina_open.spice"
