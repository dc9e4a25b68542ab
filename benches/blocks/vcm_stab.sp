vcm05 follower loop gain by double injection, with and without the electrode load
.include spice/bias.spice

vsup vdd 0 {vdd}
xbias vdd 0 vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl vref06 vcm_inn bias_open

* loop break at the inverting input, closed at dc
vinj vcm_inn vcm05 dc 0 ac 0
iinj 0 vcm05 dc 0 ac 0

* consumer diodes
xd_ina ib_ina ib_ina vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_gain ib_gain ib_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_servo ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_ctl ib_ctl ib_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
cg vref06 0 1p

* leads through s_l, electrodes to an ac ground
vsettle settle_hi 0 dc {vdd}
xlead lead_p lead_n settle_hi vcm05 vdd 0 lead_bias
cw_vcm05 vcm05 0 30f
cw_lead_p lead_p 0 30f
cw_lead_n lead_n 0 30f
re_p lead_p e_p 1k
ce_p e_p 0 100n
re_n lead_n e_n 1k
ce_n e_n 0 100n

.control
set num_threads=1
save v(vcm05) v(vcm_inn) i(vinj) v(vdd)
op
let supply = v(vdd)
let vcm05_v = v(vcm05)
print vcm05_v

* settle high, electrodes on vcm05
alter vinj ac = 1
ac dec 20 0.1 1g
let va = v(vcm05)
let vb = v(vcm_inn)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 0.1 1g
let iy = -i(vinj)
let tv = -ac1.va / ac1.vb
let ti = (1 - iy) / iy
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac loop_dc_db find loop_db at=1
meas ac f_unity_load_hz when loop_db=0 fall=last
meas ac phase_load find loop_deg at=f_unity_load_hz
let pm_vcm_load_deg = 180 + phase_load
print pm_vcm_load_deg

* settle low, s_l open
alter vsettle dc = 0
alter iinj ac = 0
op
alter vinj ac = 1
ac dec 20 0.1 1g
let va = v(vcm05)
let vb = v(vcm_inn)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 0.1 1g
let iy = -i(vinj)
let tv = -ac3.va / ac3.vb
let ti = (1 - iy) / iy
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac f_unity_open_hz when loop_db=0 fall=last
meas ac phase_open find loop_deg at=f_unity_open_hz
let pm_vcm_deg = 180 + phase_open
print pm_vcm_deg
.endc
.end
