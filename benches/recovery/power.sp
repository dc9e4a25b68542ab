kapcuffamp power-up from 0 V
.include benches/fixture/channel.sp
.save v(xdut.sum)
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsp sp 0 dc 0
vsn sn 0 dc 0

.control
op
write op.raw

* every node starts at 0 V; 200 s at most 20 ms a step keeps the run under a minute
tran 10u 200 0 20m uic
write power.raw v(out) v(inp) v(inn) v(xdut.ina_out) v(xdut.sum) v(xdut.vcm05) v(xdut.vref06) v(vdd)
.endc
.end
