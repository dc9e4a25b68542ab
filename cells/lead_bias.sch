v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=lead_p}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=lead_n}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vcm05}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mos-bipolar element, well on vcm05} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcm05}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vcm05}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=lead_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vcm05}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MLN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same for lead_n} 340 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vcm05}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vcm05}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=lead_n}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vcm05}
