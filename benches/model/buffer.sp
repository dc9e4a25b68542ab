model bench: buffer block with 5 pF, driven at its input
.include circuit.spice

vdd vdd 0 dc {vdd} ac 0
xbias vdd 0 vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl bias

vin gain_out 0 dc {gain_out_dc} ac 1
xbuf gain_out out vdd 0 ib_buf buffer
cload out 0 5p


.control
op
write op.raw v(out) v(gain_out)

ac dec 20 1e-5 1e7
write signal.raw v(out) v(gain_out)
alter vin ac = 0
alter vdd ac = 1
ac dec 20 1e-5 1e7
write supply.raw v(out) v(vdd)

alter vdd ac = 0
alter vin ac = 1
save all
noise v(out) vin dec 20 100 10k 1
* the integrated plot is current after .noise, and the spectrum is the one before it
setplot previous
write noise.raw onoise_spectrum

* output swing of the follower
* the sweep runs past the highest supply; control lines do not expand parameters
dc vin 0 2.0 5m
write swing.raw v(out) v(gain_out)
.endc
.end
