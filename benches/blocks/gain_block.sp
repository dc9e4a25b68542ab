gain stage block bench
.include spice/gain_stage.spice
.include spice/buffer.spice

vsup vdd 0 {vdd}
vsup_buf vdd_buf 0 {vdd}
bref vref06 0 v = 0.6 + 1m * (temper - 27)
vsig drive vref06 dc 0 ac 1 sin(0 5m 1k)
Rsource drive in 50k
Csource in 0 300f
Ibias_gain ib_gain 0 1u
Ibias_buf ib_buf 0 1u
vrelease_hi release_hi 0 0
vrelease_lo release_lo 0 {vdd}

xgain in out vref06 vdd 0 ib_gain release_hi release_lo vdd 0 gain_stage
Cw_in in 0 30f
Cw_out out 0 30f
xbuf out buf_out vdd_buf 0 ib_buf buffer
Cload buf_out 0 5p

* a start for the summing node, whose DC is held only by femtosiemens: without it the
* operating point fails at slow_cold and falls back to a transient
.nodeset v(xgain.sum)=0.6 v(out)=0.6

.control
set num_threads=1
save v(out) v(in) v(xgain.sum) v(ib_gain) v(xgain.xstage.xota.tail) v(xgain.xstage.xota.first) i(vsup)
op
let out_dc = v(out)
let sum_dc = v(xgain.sum)
let ib_dc = v(ib_gain)
let tail_dc = v(xgain.xstage.xota.tail)
let first_dc = v(xgain.xstage.xota.first)
let idd_ua = -i(vsup) * 1e6
print out_dc sum_dc ib_dc tail_dc first_dc idd_ua

ac dec 40 1e-4 10meg
let gain = vm(out)
let gain_db = vdb(out)
meas ac gain_1k find gain at=1k
meas ac midband_db max gain_db
let edge = midband_db - 3
meas ac f_hp_hz when gain_db=edge rise=1
meas ac f_lp_hz when gain_db=edge fall=last
let gain_error_db = 20 * log10(gain_1k / 53)
print gain_error_db

tran 1u 7m 3m 1u
linearize v(out) v(in)
let period = 1m
let count = length(time) - 1
let phase = 2 * pi * (time[0,count - 1] - 3m) / period
let vout = v(out)[0,count - 1] - mean(v(out)[0,count - 1])
let vin = v(in)[0,count - 1] - mean(v(in)[0,count - 1])
let h1 = sqrt(mean(vout * cos(phase))^2 + mean(vout * sin(phase))^2)
let h2 = sqrt(mean(vout * cos(2 * phase))^2 + mean(vout * sin(2 * phase))^2)
let h3 = sqrt(mean(vout * cos(3 * phase))^2 + mean(vout * sin(3 * phase))^2)
let h4 = sqrt(mean(vout * cos(4 * phase))^2 + mean(vout * sin(4 * phase))^2)
let h5 = sqrt(mean(vout * cos(5 * phase))^2 + mean(vout * sin(5 * phase))^2)
let gain_tran = h1 / sqrt(mean(vin * cos(phase))^2 + mean(vin * sin(phase))^2)
let thd_pct = 100 * sqrt(h2^2 + h3^2 + h4^2 + h5^2) / h1
let vout_pp = 4 * h1
print gain_tran vout_pp thd_pct
.endc
.end
