kapcuffamp noise bench
.include benches/fixture/channel.sp
vdd vdd 0 {vdd}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180

.control
op
write op.raw
ac dec 50 100 10k
write ac.raw v(out) v(sp) v(sn)
* the fixture's save list would leave the noise analysis with nothing to keep
save all
noise v(out) vsp dec 50 100 10k 1
setplot noise1
write noise.raw all
.endc
.end
