v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=lead_p}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=lead_n}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=vcm05}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=settle_hi}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode-connected, source and well on mid_p; high V_T for the least leakage} 40 -50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l_MLP1_d lab=lead_p}
C {lab_pin.sym} -20 0 0 0 {name=l_MLP1_g lab=lead_p}
C {lab_pin.sym} 20 30 0 0 {name=l_MLP1_s lab=mid_p}
C {lab_pin.sym} 20 0 0 0 {name=l_MLP1_b lab=mid_p}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MLP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {anti-series twin, conducts either way} 240 -50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l_MLP2_d lab=vcm05}
C {lab_pin.sym} 180 0 0 0 {name=l_MLP2_g lab=vcm05}
C {lab_pin.sym} 220 30 0 0 {name=l_MLP2_s lab=mid_p}
C {lab_pin.sym} 220 0 0 0 {name=l_MLP2_b lab=mid_p}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MLN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same pair for lead_n} 440 -50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l_MLN1_d lab=lead_n}
C {lab_pin.sym} 380 0 0 0 {name=l_MLN1_g lab=lead_n}
C {lab_pin.sym} 420 30 0 0 {name=l_MLN1_s lab=mid_n}
C {lab_pin.sym} 420 0 0 0 {name=l_MLN1_b lab=mid_n}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MLN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MLN2_d lab=vcm05}
C {lab_pin.sym} 580 0 0 0 {name=l_MLN2_g lab=vcm05}
C {lab_pin.sym} 620 30 0 0 {name=l_MLN2_s lab=mid_n}
C {lab_pin.sym} 620 0 0 0 {name=l_MLN2_b lab=mid_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {S_L, isolated p-well on vcm05 so its junctions sit at zero bias} 40 150 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l_MSP_d lab=lead_p}
C {lab_pin.sym} -20 200 0 0 {name=l_MSP_g lab=settle_hi}
C {lab_pin.sym} 20 230 0 0 {name=l_MSP_s lab=vcm05}
C {lab_pin.sym} 20 200 0 0 {name=l_MSP_b lab=vcm05}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 kOhm worst on, tau near 0.2 ms with the electrode} 240 150 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 170 0 0 {name=l_MSN_d lab=lead_n}
C {lab_pin.sym} 180 200 0 0 {name=l_MSN_g lab=settle_hi}
C {lab_pin.sym} 220 230 0 0 {name=l_MSN_s lab=vcm05}
C {lab_pin.sym} 220 200 0 0 {name=l_MSN_b lab=vcm05}
