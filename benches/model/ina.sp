model bench: ina block with the bias and its next stages as load
.include circuit.spice

vdd vdd 0 dc {vdd} ac 0

* one source drives both leads in opposite phase, so .noise refers to it
vsp sp 0 dc 0 ac 0.5
esn sn 0 sp 0 -1
rsp sp ep 1k noisy=0
csp ep inp 100n
rsn sn en 1k noisy=0
csn en inn 100n

xbias vdd 0 vcm05 vref06 ib_ina_bias ib_gain_bias ib_buf_bias ib_servo ib_ctl bias
vm_ina ib_ina ib_ina_bias dc 0
vm_gain ib_gain ib_gain_bias dc 0
vm_buf ib_buf ib_buf_bias dc 0
xina inp inn ina_out vref06 vcm05 vdd 0 ib_ina 0 x_p x_p x_n x_n ina_open

* the servo, off until the band-high sweep; its levels stand for the control cell's outputs
vband_hi band_hi 0 dc 0
vband_lo band_lo 0 dc {vdd}
xservo ina_out vref06 x_p x_n vdd 0 ib_servo 0 vdd band_hi band_lo servo
xgain ina_out gain_out vref06 vdd 0 ib_gain 0 vdd vdd 0 gain_stage
xbuf gain_out out vdd 0 ib_buf buffer
cw_ina_out ina_out 0 30f
cw_gain_out gain_out 0 30f
cload out 0 5p

.control
op
write op.raw v(inp) v(inn) v(ina_out) v(vref06) v(gain_out) v(out) v(vcm05) i(vm_ina) i(vm_gain) i(vm_buf)
set supply = "$&v(vdd)"

* lead difference to ina_out, then vdd alone
ac dec 20 1e-5 1e7
write signal.raw v(ina_out) v(sp) v(sn)
alter vsp ac = 0
alter vdd ac = 1
ac dec 20 1e-5 1e7
write supply.raw v(ina_out) v(vdd)

* band high
alter vsp ac = 0.5
alter vdd ac = 0
alter vband_hi dc = $supply
alter vband_lo dc = 0
ac dec 20 1e-5 1e7
write signal_high.raw v(ina_out) v(sp) v(sn)

.endc
.end
