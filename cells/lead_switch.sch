v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=lead_p}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=lead_n}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=settle_hi}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=vcm05}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {S_L, isolated p-well on vcm05 so its junctions on the lead sit at zero bias} 40 -50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l_MSP_d lab=lead_p}
C {lab_pin.sym} -20 0 0 0 {name=l_MSP_g lab=settle_hi}
C {lab_pin.sym} 20 30 0 0 {name=l_MSP_s lab=vcm05}
C {lab_pin.sym} 20 0 0 0 {name=l_MSP_b lab=vcm05}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MSN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {about 1 kOhm on at slow_cold, tau near 0.2 ms with the electrode} 240 -50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l_MSN_d lab=lead_n}
C {lab_pin.sym} 180 0 0 0 {name=l_MSN_g lab=settle_hi}
C {lab_pin.sym} 220 30 0 0 {name=l_MSN_s lab=vcm05}
C {lab_pin.sym} 220 0 0 0 {name=l_MSN_b lab=vcm05}
C {sky130_fd_pr/diode.sym} 400 0 0 0 {name=DPW model=diode_pw2nd_05v5 area=1.08e-10 perim=4.2e-05 spiceprefix=X}
T {p-well of both switches to the deep n-well on vdd, 12 x 9 um estimated} 440 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -30 0 0 {name=l_dpw_a lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l_dpw_c lab=vcm05}
