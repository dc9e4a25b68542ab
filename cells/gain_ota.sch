v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=vss}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=Mbias L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1 uA reference diode, unit of every mirror} 40 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=Mtail L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2 units, 1 uA a side} 340 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=Msrc L=4 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4 units, enough for a 15 kHz loop} 740 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 720 -170 0 0 {name=l11 lab=out}
C {lab_pin.sym} 720 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=Minn L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak inversion, gm tracks the bias} 240 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=mirror}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Minp L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to Minn} 440 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=first}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mload_a L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L = 8 for open-loop gain} 240 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mload_b L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to Mload_a} 440 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=first}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=Mdrv L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same density as the loads} 740 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 170 0 0 {name=l29 lab=out}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=first}
C {lab_pin.sym} 720 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=Cc1 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {miller, GBW near 1 MHz with the 53-unit C_in} 740 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 370 0 0 {name=l33 lab=cz}
C {lab_pin.sym} 700 430 0 0 {name=l34 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 400 0 0 {name=Cc2 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 850 370 0 0 {name=l35 lab=cz}
C {lab_pin.sym} 850 430 0 0 {name=l36 lab=out}
C {capa.sym} 1100 0 0 0 {name=Cw_tail m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -30 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 1100 30 0 0 {name=l38 lab=vss}
C {capa.sym} 1200 0 0 0 {name=Cw_mirror m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 1200 30 0 0 {name=l40 lab=vss}
C {capa.sym} 1300 0 0 0 {name=Cw_first m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -30 0 0 {name=l41 lab=first}
C {lab_pin.sym} 1300 30 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=RZ W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
T {25 kOhm nulling, zero above the crossover with c_f shorted} 1040 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 370 0 0 {name=l43 lab=first}
C {lab_pin.sym} 1000 430 0 0 {name=l44 lab=cz}
C {lab_pin.sym} 980 400 0 0 {name=l45 lab=vss}
C {capa.sym} 1400 0 0 0 {name=Cw_cz m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l46 lab=cz}
C {lab_pin.sym} 1400 30 0 0 {name=l47 lab=vss}
