servo stability: servo loop at sense, and the ina follower loops with the servo on, by double injection

.include spice/bias.spice
.include spice/ina.spice
.include spice/servo.spice

vdd vdd 0 {vdd}

* the core feeds the ina and the servo, as in the channel
xbias vdd 0 vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl bias
xd_gain ib_gain ib_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_ctl ib_ctl ib_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

vband_hi band_hi 0 {vdd}
vband_lo band_lo 0 0
vsettle_hi settle_hi 0 0
vsettle_lo settle_lo 0 {vdd}

* electrodes, with 10 gohm across each capacitor for a defined lead level at dc
esp sp 0 vcm05 0 1
esn sn 0 vcm05 0 1
rsp sp ap 1k
csp ap lead_p 100n
rdp ap lead_p 10g
rsn sn an 1k
csn an lead_n 100n
rdn an lead_n 10g

xina lead_p lead_n ina_out vref06 vcm05 vdd 0 ib_ina 0 x_p fb_p x_n fb_n ina_open
xservo sense vref06 x_p x_n vdd 0 ib_servo settle_hi settle_lo band_hi band_lo servo_open

* breaks at the servo input and at both ina inverting inputs, all closed at dc
vinjs sense ina_out dc 0 ac 0
iinjs 0 ina_out dc 0 ac 0
vinjp fb_p x_p dc 0 ac 0
iinjp 0 x_p dc 0 ac 0
vinjn fb_n x_n dc 0 ac 0
iinjn 0 x_n dc 0 ac 0

cin ina_out vg 5p
vg vg 0 0.6

.control
set num_threads=1
op
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"

* servo loop, band high
alter vinjs acmag = 1
ac dec 20 0.1 100meg
let va = v(ina_out)
let vb = v(sense)
alter vinjs acmag = 0
alter iinjs acmag = 1
ac dec 20 0.1 100meg
alter iinjs acmag = 0
let iy = -i(vinjs)
let tv = -ac1.va/ac1.vb
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180 + 180/pi*cph(t)
meas ac servo_ugf_hz when tdb=0 fall=1
meas ac servo_pm_deg find tph when tdb=0 fall=1
meas ac servo_t_dc_db find tdb at=0.1

* ina differential loop with the servo on
alter vinjp acmag = 1
alter vinjn acmag = -1
ac dec 20 10 1g
let va = v(x_p)
let vb = v(fb_p)
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = -1
ac dec 20 10 1g
alter iinjp acmag = 0
alter iinjn acmag = 0
let iy = -i(vinjp)
let tv = -ac3.va/ac3.vb
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180 + 180/pi*cph(t)
meas ac servo_ina_diff_pm_deg find tph when tdb=0 fall=1

* ina common-mode loop with the servo on
alter vinjp acmag = 1
alter vinjn acmag = 1
ac dec 20 10 1g
let va = v(x_p)
let vb = v(fb_p)
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 20 10 1g
alter iinjp acmag = 0
alter iinjn acmag = 0
let iy = -i(vinjp)
let tv = -ac5.va/ac5.vb
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180 + 180/pi*cph(t)
meas ac servo_ina_cm_pm_deg find tph when tdb=0 fall=1

* servo loop in the fast mode
alter vsettle_hi dc = $vdd_v
alter vsettle_lo dc = 0
op
alter vinjs acmag = 1
ac dec 20 0.1 100meg
let va = v(ina_out)
let vb = v(sense)
alter vinjs acmag = 0
alter iinjs acmag = 1
ac dec 20 0.1 100meg
alter iinjs acmag = 0
let iy = -i(vinjs)
let tv = -ac7.va/ac7.vb
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180 + 180/pi*cph(t)
meas ac servo_fast_ugf_hz when tdb=0 fall=1
meas ac servo_fast_pm_deg find tph when tdb=0 fall=1

* ina common-mode loop in band low, with the servo's switches and cascodes on x_p and x_n
alter vsettle_hi dc = 0
alter vsettle_lo dc = $vdd_v
alter vband_hi dc = 0
alter vband_lo dc = $vdd_v
op
alter vinjp acmag = 1
alter vinjn acmag = 1
ac dec 20 10 1g
let va = v(x_p)
let vb = v(fb_p)
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 20 10 1g
alter iinjp acmag = 0
alter iinjn acmag = 0
let iy = -i(vinjp)
let tv = -ac9.va/ac9.vb
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180 + 180/pi*cph(t)
meas ac servo_ina_cm_pm_lo_deg find tph when tdb=0 fall=1
.endc
.end
