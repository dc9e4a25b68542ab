* cell netlist of a test run: schematic cells only
.subckt ina a b
.ends
