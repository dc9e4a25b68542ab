kapcuffamp power-up with a settle pulse
.include benches/fixture/channel.sp
.param settle_start=0 settle_width=10m
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsp sp 0 dc 0
vsn sn 0 dc 0

* gear integration, as in step_settle: the release edge of S_G must not ring through the switches
.option method=gear

.control
* the resting levels, settle low
op
write op.raw

* every node starts at 0 V with the supply, settle high for the first 10 ms
tran 5u 30m 0 20u uic
write powerup.raw v(out) v(inp) v(inn) v(xdut.vcm05) v(xdut.ina_out) v(xdut.sum) v(xdut.vref06) v(settle)
.endc
.end
