model bench: the channel on transistors with the transient bench's stimulus
.include circuit.spice

vdd vdd 0 {vdd}
vsp sp 0 dc 0 sin(0 0.125m 1k)
vsn sn 0 dc 0 sin(0 -0.125m 1k)
rsp sp ep 1k noisy=0
csp ep inp 100n
rsn sn en 1k noisy=0
csn en inn 100n
xdut inp inn out vdd 0 0 0 kapcuffamp
cload out 0 5p

.control
op
write op.raw v(out)
tran 0.5u 6m 0 1u
write tran.raw v(out) v(sp) v(sn)
.endc
.end
