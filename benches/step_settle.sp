kapcuffamp 50 mV electrode step with a settle pulse
.include benches/fixture/channel.sp
.param settle_start=1.1m settle_width=2m
vdd vdd 0 {vdd}
vsp sp 0 dc 0 pwl(0 0 1m 0 1.001m 25m)
vsn sn 0 dc 0 pwl(0 0 1m 0 1.001m -25m)

* gear integration: the release edge falls inside one time step, where the trapezoidal rule rings and
* pumps charge through the switches, so the release step would follow the step size
.option method=gear

.control
op
write op.raw
tran 5u 16m 0 20u
write step.raw v(out) v(inp) v(inn) v(sp) v(sn) v(xdut.vcm05) v(xdut.ina_out) v(xdut.sum) v(xdut.vref06)
.endc
.end
