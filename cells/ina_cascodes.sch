v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=ib}
C {opin.sym} -600 -360 0 0 {name=p2 lab=vcasn}
C {opin.sym} -600 -340 0 0 {name=p3 lab=vcasp}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MB0 L=4 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2 ua unit diode, the bias sinks ib} 40 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MB1 L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half unit, 1 ua} 240 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=vcasn}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN0 L=7 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {narrow diode, vcasn puts the copy drain near 0.3 v, 0.1 v margin each side with ina_out -50 mv} 240 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=vcasn}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=vcasn}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN1 L=7 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 ua sink for vcasp} 440 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=vcasp}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=vcasn}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MP0 L=6 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode sets vcasp, tail cascode at ss 85 c and mirror bottoms at ff 85 c keep 55 mv} 440 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=vcasp}
C {lab_pin.sym} 420 -270 0 0 {name=l19 lab=vcasp}
C {lab_pin.sym} 420 -300 0 0 {name=l20 lab=vdd}
