bias vref06 follower: output impedance, drive and loop gain

.include spice/bias.spice

vdd vdd 0 {vdd}
xbias vdd 0 vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl ref_inn vcm05 bias_open

* loop break, closed at dc
vinj ref_inn vref06 dc 0 ac 0
iinj 0 vref06 dc 0 ac 0

* consumer diodes
xd_ina ib_ina ib_ina vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_gain ib_gain ib_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_servo ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_ctl ib_ctl ib_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* reference load: r_f to ina_out, gain stage input gate, wiring
rf vref06 ina_out 50k
cin ina_out 0 5p
cina ina_out 0 0.3p
cg vref06 0 1p
cw vref06 0 30f

.control
set num_threads=1
save v(vref06) v(ref_inn) i(vinj) v(xbias.xcore.rs_hi)
op
let vref06_v = v(vref06)
let icore_ua = 1e6*v(xbias.xcore.rs_hi)/68.5e3
print vref06_v icore_ua
set base_run = $curplot

* drive, 5 uA each way
alter iinj dc = 5u
op
let vsnk = v(vref06)
set sink_run = $curplot
alter iinj dc = -5u
op
let vsrc = v(vref06)
let dv_sink_mv = 1e3*({$sink_run}.vsnk - {$base_run}.vref06_v)
let dv_source_mv = 1e3*(vsrc - {$base_run}.vref06_v)
print dv_sink_mv dv_source_mv
alter iinj dc = 0

* voltage injection
alter vinj ac = 1
ac dec 20 1 1g
let va = v(vref06)
let vb = v(ref_inn)
set voltage_run = $curplot

* current injection, also the output impedance
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 1g
let zout = mag(v(vref06))
let iy = -i(vinj)
let tv = -{$voltage_run}.va/{$voltage_run}.vb
let ti = (1 - iy)/iy
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac zout_10k_ohm find zout at=10e3
meas ac zout_1k_ohm find zout at=1e3
meas ac loop_dc_db find loop_db at=10
meas ac f_unity_hz when loop_db=0
meas ac phase_unity find loop_deg when loop_db=0
let pm_ref_deg = 180 + phase_unity
print pm_ref_deg
.endc

.end
