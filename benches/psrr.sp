kapcuffamp supply rejection bench
.include benches/fixture/channel.sp
vdd vdd 0 dc {vdd} ac 1
vsp sp 0 dc 0 ac 0
vsn sn 0 dc 0 ac 0

.control
op
write op.raw
ac lin 5 800 1.25k
write ac_supply.raw v(out) v(vdd)
alter @vdd[acmag] = 0
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac lin 5 800 1.25k
write ac_diff.raw v(out) v(sp) v(sn)
.endc
.end
