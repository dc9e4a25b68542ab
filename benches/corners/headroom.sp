kapcuffamp saturation margin bench
.include benches/fixture/channel.sp
* device quantities of every MOS, typed out from the netlists by make crossings
.include build/corners/headroom_saves.spice
vdd vdd 0 {vdd}
vsp sp 0 dc 0
vsn sn 0 dc 0

* stands in for an INA offset: a DC current into ina_out flows through R_F to vref06
ioffset 0 xdut.ina_out dc 0

.control
op
write op.raw
let level = v(xdut.ina_out)
set level = "$&level"

* each side: a 1 uA trial, then the current that moves ina_out by 50 mV
alter ioffset dc = 1u
op
let current = 1u * 0.05 / (v(xdut.ina_out) - $level)
set current = "$&current"
alter ioffset dc = $current
op
write op_plus.raw

alter ioffset dc = -1u
op
let current = -1u * 0.05 / ($level - v(xdut.ina_out))
set current = "$&current"
alter ioffset dc = $current
op
write op_minus.raw
.endc
.end
