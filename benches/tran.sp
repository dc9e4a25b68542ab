kapcuffamp transient bench
.include benches/fixture/channel.sp
vdd vdd 0 {vdd}
vsp sp 0 dc 0 sin(0 0.125m 1k)
vsn sn 0 dc 0 sin(0 -0.125m 1k)

.control
op
write op.raw
tran 0.5u 6m 0 1u
write tran.raw v(out) v(sp) v(sn) i(vdd)
.endc
.end
