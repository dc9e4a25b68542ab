vcm05 follower: level, idle current and the charge of both electrodes from power-up
.include spice/bias.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xbias vdd 0 vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl bias

* consumer diodes
xd_ina ib_ina ib_ina vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_gain ib_gain ib_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_servo ib_servo ib_servo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_ctl ib_ctl ib_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
cg vref06 0 1p

* settle high: s_l ties each lead to vcm05
vm_vcm vcm05 vcm05_leads 0
xlead lead_p lead_n vdd vcm05_leads vdd 0 lead_bias
cw_vcm05 vcm05 0 30f
cw_lead_p lead_p 0 30f
cw_lead_n lead_n 0 30f

* electrodes, source at 0 V
re_p lead_p e_p 1k
ce_p e_p 0 100n
re_n lead_n e_n 1k
ce_n e_n 0 100n

.control
set num_threads=1
save v(vcm05) v(lead_p) v(lead_n) v(e_p) v(e_n) i(vm_vcm) i(vsup) v(xbias.xopen.vcm_raw)
op
let vcm05_v = v(vcm05)
let vcm_offset_mv = 1e3 * (v(vcm05) - v(xbias.xopen.vcm_raw))
let vcm_idle_ua = 1e6 * (@m.xbias.xopen.xvcm.xmb.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xopen.xvcm.xmt.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xopen.xvcm.xmpud.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xopen.xvcm.xmpu.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xopen.xvcm.xmlim.msky130_fd_pr__pfet_01v8_lvt[id])
let idd_ua = -1e6 * i(vsup)
print vcm05_v vcm_offset_mv vcm_idle_ua idd_ua

* from power-up, every node at 0
tran 1u 12m uic
let target = op1.vcm05_v - 10m
meas tran t_p when v(e_p)=target rise=1
meas tran t_n when v(e_n)=target rise=1
let charge_ms = 1e3 * max(t_p, t_n)
let source = i(vm_vcm)
meas tran source_peak max source from=20u to=12m
let mid = op1.vcm05_v / 2
meas tran t_mid when v(e_p)=mid rise=1
meas tran source_mid find source at=t_mid
let source_peak_ua = 1e6 * source_peak
let source_mid_ua = 1e6 * source_mid
print charge_ms source_peak_ua source_mid_ua
.endc
.end
