gain stage loop gain by double injection, s_g open and closed
.include spice/gain_stage.spice
.include spice/buffer.spice

vsup vdd 0 {vdd}
vsup_buf vdd_buf 0 {vdd}
bref vref06 0 v = 0.6 + 1m * (temper - 27)
Rsource vref06 in 50k
Csource in 0 300f
Ibias_gain ib_gain 0 1u
Ibias_buf ib_buf 0 1u
vrelease_hi release_hi 0 dc 0
vrelease_lo release_lo 0 dc {vdd}
vsettle_lo settle_lo 0 dc {vdd}
vramp ramp 0 dc 0

xgain in out vref06 vdd 0 ib_gain release_hi release_lo settle_lo ramp sum ota_inn ota_out gain_stage_open
vinj ota_inn sum dc 0 ac 1
iinj 0 sum dc 0 ac 0
* with s_g closed the ota also sees sum through c_in and gain_track, so that loop is broken at the
* ota output, where both paths pass
vinj_out out ota_out dc 0 ac 0
iinj_out 0 ota_out dc 0 ac 0
Cw_in in 0 30f
Cw_out out 0 30f
Cw_release_hi release_hi 0 30f
Cw_release_lo release_lo 0 30f
xbuf out buf_out vdd_buf 0 ib_buf buffer
Cload buf_out 0 5p

.control
set num_threads=1
save v(out) v(ota_out) v(sum) v(ota_inn) i(vinj) i(vinj_out) i(vsup) v(vdd)
op
let out_dc = v(out)
let sum_dc = v(sum)
let idd_ua = -i(vsup) * 1e6
let supply = v(vdd)
print out_dc sum_dc idd_ua

* s_g open
ac dec 20 1 1g
let va1 = v(sum)
let vb1 = v(ota_inn)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 1g
let iy = -i(vinj)
let tv = -ac1.va1 / ac1.vb1
let ti = (1 - iy) / iy
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = cph(loop_gain) * 180 / pi
meas ac f_unity_hz when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=f_unity_hz
let pm_gain_deg = 180 + phase_unity
meas ac loop_1k_db find loop_db at=1k
print pm_gain_deg

* s_g closed, feedback factor 1
alter vrelease_hi dc = $&op1.supply
alter vrelease_lo dc = 0
alter vsettle_lo dc = 0
alter vramp dc = $&op1.supply
alter iinj ac = 0
alter vinj ac = 0
alter vinj_out ac = 1
op
let settle_out_dc = v(out)
print settle_out_dc
ac dec 20 1 1g
let va2 = v(ota_out)
let vb2 = v(out)
alter vinj_out ac = 0
alter iinj_out ac = 1
ac dec 20 1 1g
let iy = -i(vinj_out)
let tv = -ac3.va2 / ac3.vb2
let ti = (1 - iy) / iy
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = cph(loop_gain) * 180 / pi
meas ac f_unity_settle_hz when loop_db=0 fall=1
meas ac phase_unity_settle find loop_deg at=f_unity_settle_hz
let pm_gain_settle_deg = 180 + phase_unity_settle
print pm_gain_settle_deg
.endc
.end
