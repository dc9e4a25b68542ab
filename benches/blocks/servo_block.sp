servo block: band edge, fast mode, mid-band gain, noise and supply current with the ina

.include spice/bias.spice
.include spice/ina.spice
.include spice/servo.spice

vdd vdd 0 {vdd}
vdds vdd vdds 0

* the core feeds the ina and the servo, as in the channel
xbias vdd 0 vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl bias
xd_gain ib_gain ib_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_ctl ib_ctl ib_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
vis ib ib_servo 0

* control levels, band high and settle low to start
vband_hi band_hi 0 {vdd}
vband_lo band_lo 0 0
vsettle_hi settle_hi 0 0
vsettle_lo settle_lo 0 {vdd}

* one source drives both leads in opposite phase, so .noise refers to it
emid mid 0 vcm05 0 1
vsp sp mid dc 0 ac 0.5
esn sn mid sp mid -1

* electrode networks, noiseless so that only the ina and the servo are counted; the leads take
* their dc through 10 gohm across each capacitor, because at slow_cold the lead elements alone
* leave the operating point to the transient fallback
rsp sp ap 1k noisy=0
csp ap lead_p 100n
rdp ap lead_p 10g noisy=0
rsn sn an 1k noisy=0
csn an lead_n 100n
rdn an lead_n 10g noisy=0

xina lead_p lead_n ina_out vref06 vcm05 vdd 0 ib_ina 0 ina

* ammeters between the ina's r_g nodes and the servo
vxp xina.x_p sx_p 0
vxn xina.x_n sx_n 0
xservo ina_out vref06 sx_p sx_n vdds 0 ib settle_hi settle_lo band_hi band_lo servo

* gain stage input
cin ina_out vg 5p
vg vg 0 0.6

.control
set num_threads=1

* band high
op
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"
let idd_hi = i(vdds)*1e6
let icm = -(i(vxp)+i(vxn))*1e6
let int_cm = (v(xservo.xopen.int_p)+v(xservo.xopen.int_n))/2
let ib_ua = i(vis)*1e6
echo "servo_ib_ua = $&ib_ua"
echo "servo_vref06_v = $&v(vref06)"
echo "servo_vcm05_v = $&v(vcm05)"
echo "servo_idd_hi_ua = $&idd_hi"
echo "servo_cm_into_x_ua = $&icm"
echo "servo_x_p_v = $&v(xina.x_p)"
echo "servo_ina_out_v = $&v(ina_out)"
echo "servo_int_cm_v = $&int_cm"
echo "servo_mid_v = $&v(xservo.xopen.mid)"
echo "servo_mid_ref_v = $&v(xservo.xopen.mid_ref)"
echo "servo_dp_v = $&v(xservo.xopen.xout.dp)"
echo "servo_ns_p_v = $&v(xservo.xopen.xout.ns_p)"
let gm1 = (@m.xservo.xopen.xint.xmi1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xservo.xopen.xint.xmi2.msky130_fd_pr__pfet_01v8_lvt[gm])/4*1e9
echo "servo_gm1_ns = $&gm1"

ac dec 20 1 1meg
let h = (v(ina_out)-v(vref06))/(v(lead_p)-v(lead_n))
let hdb = db(h)
let hmag = mag(h)
meas ac servo_gain_1k find hmag at=1k
meas ac servo_gain_10k find hmag at=10k
let edge = db(servo_gain_10k) - 3
meas ac servo_f_hp_hz when hdb=edge cross=1

* integrator and transconductor gains at 1 khz
let vint = v(xservo.xopen.int_p)-v(xservo.xopen.int_n)
let gm2 = mag((i(vxn)-i(vxp))/2/vint)*1e6
meas ac servo_gm2_us find gm2 at=1k

* lead difference is twice vsp
noise v(ina_out,vref06) vsp dec 20 100 10k 1
let vn_hi = 2*inoise_total*1e6
echo "servo_noise_hi_uvrms = $&vn_hi"
set vn_hi = "$&vn_hi"

* settle high: the fast mode
alter vsettle_hi dc = $vdd_v
alter vsettle_lo dc = 0
op
ac dec 20 10 10meg
let h = (v(ina_out)-v(vref06))/(v(lead_p)-v(lead_n))
let hdb = db(h)
meas ac servo_gain_100k_db find hdb at=100k
let edge = servo_gain_100k_db - 3
meas ac servo_f_fast_hz when hdb=edge cross=1
alter vsettle_hi dc = 0
alter vsettle_lo dc = $vdd_v

* band low: the servo off
alter vband_hi dc = 0
alter vband_lo dc = $vdd_v
op
let idd_lo = i(vdds)*1e6
let icm = -(i(vxp)+i(vxn))*1e6
echo "servo_idd_lo_ua = $&idd_lo"
echo "servo_cm_into_x_lo_ua = $&icm"
ac dec 20 1 1meg
let h = (v(ina_out)-v(vref06))/(v(lead_p)-v(lead_n))
let hdb = db(h)
let hmag = mag(h)
meas ac servo_gain_1k_lo find hmag at=1k
meas ac gain_1hz_lo_db find hdb at=1
meas ac gain_10k_lo_db find hdb at=10k
let droop = gain_10k_lo_db - gain_1hz_lo_db
echo "servo_droop_1hz_lo_db = $&droop"

noise v(ina_out,vref06) vsp dec 20 100 10k 1
let vn_lo = 2*inoise_total*1e6
echo "servo_noise_lo_uvrms = $&vn_lo"
let share = sqrt($vn_hi^2 - vn_lo^2)
echo "servo_noise_share_uvrms = $&share"
.endc
.end
