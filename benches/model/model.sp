model bench: the behavioural model with the transient bench's stimulus
.include parameters.spice

vdd vdd 0 dc {vdd} ac 0
vsp sp 0 dc 0 ac 0.5 sin(0 0.125m 1k)
esn sn 0 sp 0 -1
rsp sp ep 1k noisy=0
csp ep inp 100n
rsn sn en 1k noisy=0
csn en inn 100n
nchannel inp inn out vdd 0 kapcuffamp_model
cload out 0 5p

.control
op
write op.raw v(out)
ac dec 20 1e-5 1e7
write signal.raw v(out) v(sp) v(sn)
alter vsp ac = 0
alter vdd ac = 1
ac dec 20 1e-5 1e7
write supply.raw v(out) v(vdd)

alter vsp ac = 0.5
alter vdd ac = 0
save all
noise v(out) vsp dec 20 100 10k 1
* the integrated plot is current after .noise, and the spectrum is the one before it
setplot previous
write noise.raw inoise_spectrum onoise_spectrum

tran 0.5u 6m 0 1u
write tran.raw v(out) v(sp) v(sn)
.endc
.end
