kapcuffamp lead_bias pair against voltage
* lead_bias is a leaf of the drawn ina_open and no cell of the sign-off, so its schematic netlist is included
.include build/netlist/lead_bias.spice
vcm vcm05 0 0

* vdd reaches only the deep n-well port under S_L, which holds no device in the schematic
vdd vdd 0 {vdd}

* the p lead's pair with its S_L off; lead_n sits on vcm05, which may be at 0 V
xlead lead vcm05 0 vcm05 vdd 0 lead_bias
vlead lead vcm05 dc 0

.save i(vlead)

.control
dc vlead -0.6 0.6 1m
write lead.raw i(vlead)

* ngspice puts gmin across the junction, so the sweep is repeated at gmin 1e-16 and 1e-17
option gmin=1e-16
dc vlead -0.6 0.6 1m
write lead_gmin_1e-16.raw i(vlead)
option gmin=1e-17
dc vlead -0.6 0.6 1m
write lead_gmin_1e-17.raw i(vlead)
.endc
.end
