ina stability: differential and common-mode follower loops by double injection

.include spice/ina.spice

vdd vdd 0 {vdd}
vcm vcm05 0 0.5
vref vref06 0 0.6
iib ib 0 2u

vsp sp 0 0.5
vsn sn 0 0.5
rsp sp ap 1k
csp ap lead_p 100n
rsn sn an 1k
csn an lead_n 100n

* 10 Gohm across each electrode capacitor, whose source sits at vcm05, gives the leads a dc level that
* the solver finds; the lead pairs alone leave the operating point to the transient fallback at tt
rdc_p ap lead_p 10g
rdc_n an lead_n 10g

xdut lead_p lead_n ina_out vref06 vcm05 vdd 0 ib 0 x_p fb_p x_n fb_n ina_open

* breaks at both inverting inputs, closed at dc
vinjp fb_p x_p dc 0 ac 1
iinjp 0 x_p dc 0 ac 0
vinjn fb_n x_n dc 0 ac -1
iinjn 0 x_n dc 0 ac 0

cin ina_out vg 5p
vg vg 0 0.6

.control
set num_threads=1
save x_p fb_p x_n vinjp#branch i(vdd)
op
echo "ina_stab_x_p_v = $&v(x_p)"
echo "ina_stab_x_n_v = $&v(x_n)"
let idd_ua = -i(vdd)*1e6
echo "ina_stab_idd_ua = $&idd_ua"

* differential loop
ac dec 20 10 1g
let va = v(x_p)
let vb = v(fb_p)
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 1
alter iinjn ac = -1
ac dec 20 10 1g
let iy = -i(vinjp)
let tv = -ac1.va/ac1.vb
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180 + 180/pi*cph(t)
meas ac ina_diff_ugf_hz when tdb=0 fall=1
meas ac ina_diff_pm_deg find tph when tdb=0 fall=1
meas ac ina_diff_t_db find tdb at=1k

* common-mode loop
alter iinjp ac = 0
alter iinjn ac = 0
alter vinjp ac = 1
alter vinjn ac = 1
ac dec 20 10 1g
let va = v(x_p)
let vb = v(fb_p)
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 1
alter iinjn ac = 1
ac dec 20 10 1g
let iy = -i(vinjp)
let tv = -ac3.va/ac3.vb
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180 + 180/pi*cph(t)
meas ac ina_cm_ugf_hz when tdb=0 fall=1
meas ac ina_cm_pm_deg find tph when tdb=0 fall=1
meas ac ina_cm_t_db find tdb at=1k
.endc
.end
