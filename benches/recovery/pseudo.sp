kapcuffamp lead_bias element against voltage
* lead_bias is a leaf of the drawn ina_open and no cell of the sign-off, so its schematic netlist is included
.include build/netlist/lead_bias.spice
vcm vcm05 0 0

* signoff sets {vdd} for every deck; the element has no supply, so this source drives nothing
vdd vdd 0 {vdd}

* the element's four terminals are its only ones, so its vcm05 side may sit at 0 V
xlead lead vcm05 vcm05 lead_bias
vlead lead vcm05 dc 0

.save i(vlead)

.control
dc vlead -0.6 0.6 1m
write lead.raw i(vlead)

* ngspice puts gmin across the junction, so the sweep is repeated ten and a hundred times lower
option gmin=1e-16
dc vlead -0.6 0.6 1m
write lead_gmin_1e-16.raw i(vlead)
option gmin=1e-17
dc vlead -0.6 0.6 1m
write lead_gmin_1e-17.raw i(vlead)
.endc
.end
