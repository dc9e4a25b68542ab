kapcuffamp distortion after the settle release, with the signal on the leads from power-up
.include benches/fixture/channel.sp
.param settle_start=0 settle_width=10m amplitude=0.125m phase=0
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsp sp 0 dc 0 sin(0 {amplitude} 1k 0 0 {phase})
vsn sn 0 dc 0 sin(0 {-amplitude} 1k 0 0 {phase})
.save v(xdut.xch.release_hi)

* gear integration, as in powerup and step_settle
.option method=gear

.control
op
write op.raw

* every node starts at 0 V with the supply, settle high for the first 10 ms, S_G opens by itself
tran 2u 32m 0 2u uic
write release.raw v(out) v(sp) v(sn) v(inp) v(inn) v(xdut.vcm05) v(xdut.vref06) v(xdut.ina_out) v(xdut.xch.release_hi)
.endc
.end
