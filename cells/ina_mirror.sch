v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=in}
C {opin.sym} -600 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vdd}
C {ipin.sym} -600 -320 0 0 {name=p4 lab=vcasp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MM1 L=8 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {long, so its v_sg leaves both mirror devices 0.1 v at fast_hot} 40 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MM2 L=8 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to MM1} 340 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=a2}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MM3 L=1 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {input cascode, wide for a low v_sg} 40 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -180 0 0 {name=l9 lab=a1}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=vcasp}
C {lab_pin.sym} 20 -120 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 -150 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=MM4 L=1 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {output cascode} 340 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -180 0 0 {name=l13 lab=a2}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=vcasp}
C {lab_pin.sym} 320 -120 0 0 {name=l15 lab=out}
C {lab_pin.sym} 320 -150 0 0 {name=l16 lab=vdd}
