kapcuffamp stability bench
.include spice/kapcuffamp.spice
rsp sp ep 1k
csp ep inp 100n
rsn sn en 1k
csn en inn 100n
vdd vdd 0 {vdd}
vsp sp 0 dc 0
vsn sn 0 dc 0
vband band_source 0 dc 0
rband band_source band 100
vsettle settle_source 0 dc 0
rsettle settle_source settle 100
xdut inp inn out vdd 0 settle band x_p fb_p x_n fb_n sum ota_inn buf_fb vref06 ref_inn vcm05 vcm05 ina_out ina_out gain_out gain_out
+ kapcuffamp_open
cload out 0 5p
* a start for the gain stage, whose DC level is held only by the pseudo-resistor stack: without it the
* operating point of the extracted channel failed at ff, 2.0 V, -20 C (doc/notes/channel.md); the
* solution is released from it, and the five sign-off corners give the same margins with and without it
.nodeset v(sum)=0.55 v(ota_inn)=0.55 v(out)=0.58

* double injection at each break: the series source closes the loop at DC
vinj_xp fb_p x_p dc 0 ac 0
iinj_xp 0 x_p dc 0 ac 0
vinj_xn fb_n x_n dc 0 ac 0
iinj_xn 0 x_n dc 0 ac 0
vinj_sum ota_inn sum dc 0 ac 0
iinj_sum 0 sum dc 0 ac 0
vinj_buf buf_fb out dc 0 ac 0
iinj_buf 0 out dc 0 ac 0
vinj_ref ref_inn vref06 dc 0 ac 0
iinj_ref 0 vref06 dc 0 ac 0

.save v(inp) v(inn) v(out) v(x_p) v(fb_p) v(sum) v(ota_inn) v(buf_fb) v(vref06) v(ref_inn)
.save i(vinj_xp) i(vinj_sum) i(vinj_buf) i(vinj_ref)
.save v(vcm05) v(ina_out) v(xdut.xina.vcasn) v(xdut.xina.vcasp)
.save v(xdut.xbias.xcore.rs_hi)

.control
op
write op.raw

* instrumentation amplifier, differential mode
alter @vinj_xp[acmag] = 1
alter @vinj_xn[acmag] = 1
alter @vinj_xn[acphase] = 180
ac dec 20 1 1g
write stab_ina_dm_v.raw v(x_p) v(fb_p)
alter @vinj_xp[acmag] = 0
alter @vinj_xn[acmag] = 0
alter @iinj_xp[acmag] = 1
alter @iinj_xn[acmag] = 1
alter @iinj_xn[acphase] = 180
ac dec 20 1 1g
write stab_ina_dm_i.raw i(vinj_xp)

* instrumentation amplifier, common mode
alter @iinj_xp[acmag] = 0
alter @iinj_xn[acmag] = 0
alter @iinj_xn[acphase] = 0
alter @vinj_xp[acmag] = 1
alter @vinj_xn[acmag] = 1
alter @vinj_xn[acphase] = 0
ac dec 20 1 1g
write stab_ina_cm_v.raw v(x_p) v(fb_p)
alter @vinj_xp[acmag] = 0
alter @vinj_xn[acmag] = 0
alter @iinj_xp[acmag] = 1
alter @iinj_xn[acmag] = 1
ac dec 20 1 1g
write stab_ina_cm_i.raw i(vinj_xp)
alter @iinj_xp[acmag] = 0
alter @iinj_xn[acmag] = 0

* gain stage
alter @vinj_sum[acmag] = 1
ac dec 20 1 1g
write stab_gain_v.raw v(sum) v(ota_inn)
alter @vinj_sum[acmag] = 0
alter @iinj_sum[acmag] = 1
ac dec 20 1 1g
write stab_gain_i.raw i(vinj_sum)
alter @iinj_sum[acmag] = 0

* buffer with its 5 pF
alter @vinj_buf[acmag] = 1
ac dec 20 1 1g
write stab_buffer_v.raw v(out) v(buf_fb)
alter @vinj_buf[acmag] = 0
alter @iinj_buf[acmag] = 1
ac dec 20 1 1g
write stab_buffer_i.raw i(vinj_buf)
alter @iinj_buf[acmag] = 0

* vref06 buffer
alter @vinj_ref[acmag] = 1
ac dec 20 1 1g
write stab_ref_v.raw v(vref06) v(ref_inn)
alter @vinj_ref[acmag] = 0
alter @iinj_ref[acmag] = 1
ac dec 20 1 1g
write stab_ref_i.raw i(vinj_ref)
.endc
.end
