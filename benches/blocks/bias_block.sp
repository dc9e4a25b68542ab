bias block: operating point and start-up from a 10 us supply ramp

.include spice/bias.spice

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

xbias vdd 0 vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl bias

* consumer diodes
vm_ina vdd s_ina 0
xd_ina ib_ina ib_ina s_ina s_ina sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
vm_gain vdd s_gain 0
xd_gain ib_gain ib_gain s_gain s_gain sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
vm_buf vdd s_buf 0
xd_buf ib_buf ib_buf s_buf s_buf sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
vm_servo vdd s_servo 0
xd_servo ib_servo ib_servo s_servo s_servo sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
vm_ctl vdd s_ctl 0
xd_ctl ib_ctl ib_ctl s_ctl s_ctl sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* reference load
rf vref06 ina_out 50k
cin ina_out 0 5p
cg vref06 0 1p

.control
set num_threads=1
op
let ib_ina_ua = 1e6*i(vm_ina)
let ib_gain_ua = 1e6*i(vm_gain)
let ib_buf_ua = 1e6*i(vm_buf)
let ib_servo_ua = 1e6*i(vm_servo)
let ib_ctl_ua = 1e6*i(vm_ctl)
let ib_ref_ua = 1e6*@m.xbias.xopen.xref.xmb.msky130_fd_pr__pfet_01v8_lvt[id]
let ib_vcm_ua = 1e6*@m.xbias.xopen.xvcm.xmb.msky130_fd_pr__pfet_01v8_lvt[id]
let vcm05_v = v(vcm05)
let vref06_v = v(vref06)
let v_rs_mv = 1e3*v(xbias.xopen.xcore.rs_hi)
let icore_ua = 1e6*v(xbias.xopen.xcore.rs_hi)/68.5e3
let idd_ua = -1e6*i(vdd)
print ib_ina_ua ib_gain_ua ib_buf_ua ib_servo_ua ib_ctl_ua ib_ref_ua ib_vcm_ua vcm05_v vref06_v v_rs_mv icore_ua idd_ua
set op_run = $curplot

save v(xbias.xopen.xcore.rs_hi)
tran 20n 100u uic
let icore = v(xbias.xopen.xcore.rs_hi)/68.5e3
let ifinal = icore[length(icore)-1]
let iop = 1e-6*{$op_run}.icore_ua
let outside = abs(icore - iop) gt 0.05*iop
let t_start_us = 1e6*vecmax(outside*time)
let ifinal_ua = 1e6*ifinal
print ifinal_ua

* a core that never started gives no start time
if ifinal ge 0.5*iop
  print t_start_us
end
.endc

.end
