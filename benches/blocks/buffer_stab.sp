buffer loop gain by double injection
.include spice/buffer.spice

vsup vdd 0 {vdd}
bdrive drive 0 v = 0.6 + 1m * (temper - 27)
Rsource drive in 1k
Ibias_buf ib_buf 0 1u

Cw_in in 0 30f
xbuf in out vdd 0 ib_buf fb buffer_open
vinj fb out dc 0 ac 1
iinj 0 out dc 0 ac 0
Cw_out out 0 30f
Cload out 0 5p

.control
set num_threads=1
save v(in) v(out) v(fb) i(vinj) i(vsup)
op
let out_dc = v(out)
let offset_mv = (v(out) - v(in)) * 1e3
let idd_ua = -i(vsup) * 1e6
print out_dc offset_mv idd_ua

ac dec 20 1 1g
let va1 = v(out)
let vb1 = v(fb)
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
let pm_buffer_deg = 180 + phase_unity
print pm_buffer_deg
.endc
.end
