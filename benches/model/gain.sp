model bench: gain stage block, driven at its input, with the buffer as load
.include circuit.spice

vdd vdd 0 dc {vdd} ac 0
xbias vdd 0 vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl bias

* the ina output is replaced by a source at its level; the input is capacitive
vin ina_out 0 dc {ina_out_dc} ac 1
xgain ina_out gain_out vref06 vdd 0 ib_gain 0 vdd vdd 0 gain_stage
xbuf gain_out out vdd 0 ib_buf buffer
cw_gain_out gain_out 0 30f
cload out 0 5p

* a copy on an ideal vref06 for .noise, because the vref06 noise reaches the output through the
* ina and the gain stage in opposite phase and cancels in the channel; its bias currents come
* from a bias block of its own
vref_quiet ref_quiet 0 dc {vref06_dc}
xbias_quiet vdd 0 vcm05_quiet ref_unused ib_ina_quiet ib_gain_quiet ib_buf_quiet ib_servo_quiet ib_ctl_quiet bias
xgain_quiet ina_out gain_quiet ref_quiet vdd 0 ib_gain_quiet 0 vdd vdd 0 gain_stage
xbuf_quiet gain_quiet out_quiet vdd 0 ib_buf_quiet buffer
cw_gain_quiet gain_quiet 0 30f
cload_quiet out_quiet 0 5p

.control
op
write op.raw v(gain_out) v(out) v(vref06) v(gain_quiet)

ac dec 20 1e-5 1e7
write signal.raw v(gain_out) v(ina_out)
alter vin ac = 0
alter vdd ac = 1
ac dec 20 1e-5 1e7
write supply.raw v(gain_out) v(vdd)

alter vdd ac = 0
alter vin ac = 1
save all
noise v(gain_quiet) vin dec 20 100 10k 1
* the integrated plot is current after .noise, and the spectrum is the one before it
setplot previous
write noise.raw onoise_spectrum
.endc
.end
