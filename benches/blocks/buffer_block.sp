buffer block bench
.include spice/buffer.spice

vsup vdd 0 {vdd}
bdrive drive 0 v = 0.6 + 1m * (temper - 27) + 0.25 * sin(2 * pi * 1k * time)
Rsource drive in 1k
Ibias_buf ib_buf 0 1u

Cw_in in 0 30f
xbuf in out vdd 0 ib_buf buffer
Cw_out out 0 30f
Cload out 0 5p

.control
set num_threads=1
save v(in) v(out) v(vdd) v(xbuf.xstage.xota.tail) v(xbuf.xstage.xota.first) v(ib_buf) i(vsup)
op
let in_dc = v(in)
let out_dc = v(out)
let offset_mv = (v(out) - v(in)) * 1e3
let ib_dc = v(ib_buf)
let tail_dc = v(xbuf.xstage.xota.tail)
let first_dc = v(xbuf.xstage.xota.first)
let idd_ua = -i(vsup) * 1e6
print in_dc out_dc offset_mv ib_dc tail_dc first_dc idd_ua

tran 1u 6m 2m 1u
let vsd_tail = v(vdd) - v(xbuf.xstage.xota.tail)
let vsg_pair = v(xbuf.xstage.xota.tail) - v(in)
meas tran vsd_tail_peak min vsd_tail
meas tran vsg_pair_peak max vsg_pair
linearize v(out) v(in)
let period = 1m
let count = length(time) - 1
let phase = 2 * pi * (time[0,count - 1] - 2m) / period
let vout = v(out)[0,count - 1] - mean(v(out)[0,count - 1])
let vin = v(in)[0,count - 1] - mean(v(in)[0,count - 1])
let h1 = sqrt(mean(vout * cos(phase))^2 + mean(vout * sin(phase))^2)
let h2 = sqrt(mean(vout * cos(2 * phase))^2 + mean(vout * sin(2 * phase))^2)
let h3 = sqrt(mean(vout * cos(3 * phase))^2 + mean(vout * sin(3 * phase))^2)
let h4 = sqrt(mean(vout * cos(4 * phase))^2 + mean(vout * sin(4 * phase))^2)
let h5 = sqrt(mean(vout * cos(5 * phase))^2 + mean(vout * sin(5 * phase))^2)
let gain = h1 / sqrt(mean(vin * cos(phase))^2 + mean(vin * sin(phase))^2)
let thd_pct = 100 * sqrt(h2^2 + h3^2 + h4^2 + h5^2) / h1
print gain thd_pct
.endc
.end
