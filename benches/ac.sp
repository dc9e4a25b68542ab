kapcuffamp ac bench
.include benches/fixture/channel.sp
vdd vdd 0 {vdd}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180

.control
op
write op.raw
ac dec 20 1e-4 10meg
write ac.raw v(out) v(sp) v(sn) v(xdut.vref06)

* ten times below the gmin of the project's spice options
option gmin=1e-15
ac dec 20 1e-4 10meg
write ac_gmin.raw v(out) v(sp) v(sn)
.endc
.end
