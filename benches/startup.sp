kapcuffamp start-up bench
.include benches/fixture/channel.sp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsp sp 0 dc 0
vsn sn 0 dc 0

.control
op
write op.raw

* every node starts at 0 V with the supply
tran 20n 150u 0 50n uic
write startup.raw v(xdut.xch.xbias.xcore.rs_hi) v(vdd)
.endc
.end
