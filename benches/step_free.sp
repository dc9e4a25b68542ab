kapcuffamp 5 mV electrode step without settle, band high
.include benches/fixture/channel.sp
.param band=1
vdd vdd 0 {vdd}
vsp sp 0 dc 0 pwl(0 0 1m 0 1.001m 2.5m)
vsn sn 0 dc 0 pwl(0 0 1m 0 1.001m -2.5m)

.control
op
write op.raw
tran 5u 45m 0 20u
write step.raw v(out) v(inp) v(inn) v(sp) v(sn) v(xdut.vcm05) v(xdut.ina_out) v(xdut.sum) v(xdut.vref06)
.endc
.end
