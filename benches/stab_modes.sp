kapcuffamp stability bench, settle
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
xdut inp inn out vdd 0 settle band x_p fb_p x_n fb_n sum ota_inn buf_fb vref06 ref_inn vcm05 vcm_inn ina_out sense
+ gain_out ota_out kapcuffamp_open
cload out 0 5p
.nodeset v(sum)=0.55 v(ota_inn)=0.55 v(out)=0.58

* double injection at the vcm05, gain stage, servo and INA breaks; the others are closed
vinj_xp fb_p x_p dc 0 ac 0
iinj_xp 0 x_p dc 0 ac 0
vinj_xn fb_n x_n dc 0 ac 0
iinj_xn 0 x_n dc 0 ac 0
vinj_servo sense ina_out dc 0 ac 0
iinj_servo 0 ina_out dc 0 ac 0
vinj_vcm vcm_inn vcm05 dc 0 ac 0
iinj_vcm 0 vcm05 dc 0 ac 0
vinj_sum ota_inn sum dc 0 ac 0
* with S_G closed the OTA also sees sum through C_in, ina_out and gain_track, so that loop is broken
* at the OTA output, where both paths pass
vinj_gout gain_out ota_out dc 0 ac 0
iinj_gout 0 ota_out dc 0 ac 0
vinj_buf buf_fb out dc 0 ac 0
vinj_ref ref_inn vref06 dc 0 ac 0

.save v(inp) v(inn) v(out) v(sum) v(ota_inn) v(vref06) v(vcm05) v(vcm_inn) v(ina_out) v(vdd)
.save v(x_p) v(fb_p) v(sense)
.save i(vinj_vcm) i(vinj_gout) i(vinj_servo) i(vinj_xp) i(vdd)
.save v(gain_out) v(ota_out)
.save v(xdut.xina.vcasn) v(xdut.xina.vcasp) v(xdut.xbias.xcore.rs_hi)

.control
* settle low: vcm05 with only the lead bias on it
op
write op.raw
let supply = v(vdd)
set supply = "$&supply"

alter @vinj_vcm[acmag] = 1
ac dec 20 1 1g
write stab_vcm_idle_v.raw v(vcm05) v(vcm_inn)
alter @vinj_vcm[acmag] = 0
alter @iinj_vcm[acmag] = 1
ac dec 20 1 1g
write stab_vcm_idle_i.raw i(vinj_vcm)
alter @iinj_vcm[acmag] = 0

* settle high: leads on vcm05 through S_L, C_f shorted by S_G
alter vsettle dc = $supply
op
write op_settle.raw

alter @vinj_vcm[acmag] = 1
ac dec 20 1 1g
write stab_vcm_settle_v.raw v(vcm05) v(vcm_inn)
alter @vinj_vcm[acmag] = 0
alter @iinj_vcm[acmag] = 1
ac dec 20 1 1g
write stab_vcm_settle_i.raw i(vinj_vcm)
alter @iinj_vcm[acmag] = 0

alter @vinj_gout[acmag] = 1
ac dec 20 1 1g
write stab_gain_settle_v.raw v(ota_out) v(gain_out)
alter @vinj_gout[acmag] = 0
alter @iinj_gout[acmag] = 1
ac dec 20 1 1g
write stab_gain_settle_i.raw i(vinj_gout)
alter @iinj_gout[acmag] = 0

* band high under settle: the servo's fast mode
alter vband dc = $supply
op
write op_servo_fast.raw

alter @vinj_servo[acmag] = 1
ac dec 20 0.01 1g
write stab_servo_fast_v.raw v(ina_out) v(sense)
alter @vinj_servo[acmag] = 0
alter @iinj_servo[acmag] = 1
ac dec 20 0.01 1g
write stab_servo_fast_i.raw i(vinj_servo)
alter @iinj_servo[acmag] = 0

* band high, settle low: the servo at the band edge and the INA loops with it
alter vsettle dc = 0
op
write op_servo.raw

alter @vinj_servo[acmag] = 1
ac dec 20 0.01 1g
write stab_servo_edge_v.raw v(ina_out) v(sense)
alter @vinj_servo[acmag] = 0
alter @iinj_servo[acmag] = 1
ac dec 20 0.01 1g
write stab_servo_edge_i.raw i(vinj_servo)
alter @iinj_servo[acmag] = 0

alter @vinj_xp[acmag] = 1
alter @vinj_xn[acmag] = 1
alter @vinj_xn[acphase] = 180
ac dec 20 1 1g
write stab_ina_dm_servo_v.raw v(x_p) v(fb_p)
alter @vinj_xp[acmag] = 0
alter @vinj_xn[acmag] = 0
alter @iinj_xp[acmag] = 1
alter @iinj_xn[acmag] = 1
alter @iinj_xn[acphase] = 180
ac dec 20 1 1g
write stab_ina_dm_servo_i.raw i(vinj_xp)

alter @iinj_xp[acmag] = 0
alter @iinj_xn[acmag] = 0
alter @iinj_xn[acphase] = 0
alter @vinj_xp[acmag] = 1
alter @vinj_xn[acmag] = 1
alter @vinj_xn[acphase] = 0
ac dec 20 1 1g
write stab_ina_cm_servo_v.raw v(x_p) v(fb_p)
alter @vinj_xp[acmag] = 0
alter @vinj_xn[acmag] = 0
alter @iinj_xp[acmag] = 1
alter @iinj_xn[acmag] = 1
ac dec 20 1 1g
write stab_ina_cm_servo_i.raw i(vinj_xp)
.endc
.end
