model bench: ina noise on ideal references, with its next stages as load
.include circuit.spice

vdd vdd 0 dc {vdd}

* vref06 and vcm05 are held quiet by 1 F to ideal sources at their levels, because their noise
* reaches the leads in common mode and the output through the ina and the gain stage in opposite
* phase; the bias still sets them at DC, since with ideal sources there the operating point of the
* anti-series lead pairs failed and fell back to a transient
xbias vdd 0 vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl bias
vref_quiet vref06_ac 0 dc {vref06_dc}
cref_quiet vref06 vref06_ac 1
vcm_quiet vcm05_ac 0 dc {vcm05_dc}
ccm_quiet vcm05 vcm05_ac 1

vsp sp 0 dc 0 ac 0.5
esn sn 0 sp 0 -1
rsp sp ep 1k noisy=0
csp ep inp 100n
rsn sn en 1k noisy=0
csn en inn 100n

xina inp inn ina_out vref06 vcm05 vdd 0 ib_ina 0 ina
xgain ina_out gain_out vref06 vdd 0 ib_gain 0 vdd vdd 0 gain_stage
xbuf gain_out out vdd 0 ib_buf buffer
cw_ina_out ina_out 0 30f
cw_gain_out gain_out 0 30f
cload out 0 5p

.control
op
ac dec 20 100 10k
write signal.raw v(ina_out) v(sp) v(sn)
save all
noise v(ina_out) vsp dec 20 100 10k 1
* the integrated plot is current after .noise, and the spectrum is the one before it
setplot previous
write noise.raw onoise_spectrum
.endc
.end
