kapcuffamp common-mode rejection bench
.include benches/fixture/channel.sp
vdd vdd 0 {vdd}
vsp sp 0 dc 0 ac 0.5 sin(0 50m 1k)
vsn sn 0 dc 0 ac 0.5 180 sin(0 50m 1k)

.control
op
write op.raw
ac lin 5 800 1.25k
write ac.raw v(out) v(sp) v(sn)
tran 0.5u 6m 0 1u
write tran.raw v(out) v(sp) v(sn)
.endc
.end
