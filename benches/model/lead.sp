model bench: one lead's lead_bias pair against the voltage across it
.include circuit.spice

vdd vdd 0 dc {vdd}
vcm vcm05 0 dc 0
xlead lead vcm05 0 vcm05 vdd 0 lead_bias
vlead lead vcm05 dc 0

.control
dc vlead -0.6 0.6 5m
write lead.raw i(vlead)
.endc
.end
