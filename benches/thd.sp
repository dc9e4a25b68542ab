kapcuffamp distortion bench
.include benches/fixture/channel.sp
.param amplitude=0.125m
.save v(xdut.xch.xbuf.xota.tail)
vdd vdd 0 {vdd}
vsp sp 0 dc 0 ac 0.5 sin(0 {amplitude} 1k)
vsn sn 0 dc 0 ac 0.5 180 sin(0 {-amplitude} 1k)

.control
op
write op.raw

* drive scaled for 0.5 Vpp at the output at this corner
ac lin 1 1k 1k
let drive = 0.125/mag(v(out))
set drive = "$&drive"
alterparam amplitude = $drive
reset
tran 0.5u 7m 0 1u
write thd.raw v(out) v(vdd) v(xdut.xch.xbuf.xota.tail)
.endc
.end
