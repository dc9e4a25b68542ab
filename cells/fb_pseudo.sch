v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=a}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=b}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vss}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=well_a}
T {well_a, the n-well next to a, is brought out so that gain_switch can clear it while settling} -560 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpr1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small W and high V_T for the least leakage} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=well_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=well_a}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mpr2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=well_a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=middle}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=middle}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=well_a}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mpr3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=well_b}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=middle}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=middle}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=well_b}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mpr4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=well_b}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=b}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=well_b}
C {capa.sym} 100 200 0 0 {name=Cw_well_a m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 170 0 0 {name=l17 lab=well_a}
C {lab_pin.sym} 100 230 0 0 {name=l18 lab=vss}
C {capa.sym} 300 200 0 0 {name=Cw_middle m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 170 0 0 {name=l19 lab=middle}
C {lab_pin.sym} 300 230 0 0 {name=l20 lab=vss}
C {capa.sym} 500 200 0 0 {name=Cw_well_b m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 170 0 0 {name=l21 lab=well_b}
C {lab_pin.sym} 500 230 0 0 {name=l22 lab=vss}
