servo settle: band rises under settle with a 25 mV lead difference, then settle falls

.include spice/bias.spice
.include spice/ina.spice
.include spice/servo.spice

vdd vdd 0 {vdd}

* the core feeds the ina and the servo, as in the channel
xbias vdd 0 vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl bias
xd_gain ib_gain ib_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_ctl ib_ctl ib_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* band rises at 0.1 ms while settle is high, settle falls at 2 ms
vbh bh 0 pulse(0 {vdd} 0.1m 10n 10n 1 2)
rbh bh band_hi 100
vbl bl 0 pulse({vdd} 0 0.1m 10n 10n 1 2)
rbl bl band_lo 100
vsh sh 0 pulse({vdd} 0 2m 10n 10n 1 2)
rsh sh settle_hi 100
vsl sl 0 pulse(0 {vdd} 2m 10n 10n 1 2)
rsl sl settle_lo 100

* 25 mV lead difference about vcm05 through 1 kohm
ecm cm 0 vcm05 0 1
vsp sp cm 12.5m
vsn sn cm -12.5m
rsp sp lead_p 1k
rsn sn lead_n 1k

xina lead_p lead_n ina_out vref06 vcm05 vdd 0 ib_ina 0 ina
xservo ina_out vref06 xina.x_p xina.x_n vdd 0 ib_servo settle_hi settle_lo band_hi band_lo servo

cin ina_out vg 5p
vg vg 0 0.6

.save v(ina_out) v(vref06)

.control
set num_threads=1
tran 1u 12m
let e = v(ina_out) - v(vref06)
meas tran servo_null_fast_v find e at=1.99m
meas tran servo_null_end_v find e at=12m
meas tran servo_null_7ms_v find e at=7m

* null in the fast mode: last time ina_out is 0.5 mV or more from its level at the end of settle
let far = abs(e - servo_null_fast_v) ge 0.5m
let before = time lt 1.99m
let t_far = vecmax(time*far*before)
let null_ms = (t_far - 0.1m)*1e3
echo "servo_settle_null_ms = $&null_ms"

* release: largest move of ina_out after settle falls, and the last time it is 0.5 mV or more from rest
let after = time gt 2m
let dev = abs(e - servo_null_end_v)*after
let step_mv = vecmax(dev)*1e3
let late = dev ge 0.5m
let t_late = vecmax(time*late)
let release_ms = (t_late - 2m)*1e3
echo "servo_release_step_mv = $&step_mv"
echo "servo_release_ms = $&release_ms"

* what the gain stage sees when S_G opens about 5 ms after settle falls
let dev_5ms_uv = abs(servo_null_7ms_v - servo_null_end_v)*1e6
echo "servo_release_dev_5ms_uv = $&dev_5ms_uv"
.endc
.end
