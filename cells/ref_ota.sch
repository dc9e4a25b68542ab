v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 0 0 0 {name=MB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {takes the 1 uA sink on ib} -160 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -180 30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MT L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 2 uA} 140 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak inversion pair, 20 um2 for offset} -240 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=x}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M2 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=o1}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror load, same density as M5} -240 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=x}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=x}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l21 lab=o1}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=x}
C {lab_pin.sym} 220 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M6 L=2 W=14 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {7 uA, sources 5 uA even at slow_cold} 540 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 520 30 0 0 {name=l27 lab=out}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M5 L=4 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {7 x M4 for zero systematic offset} 540 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=out}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 350 250 0 0 {name=RZ W=0.69 L=21.2 model=res_high_po spiceprefix=X mult=1}
T {10 kOhm, near 1/gm of M5} 390 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 350 220 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 350 280 0 0 {name=l34 lab=cz}
C {lab_pin.sym} 330 250 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 150 0 0 {name=CC W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1 pF Miller, 2 MHz unity gain} 390 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 350 120 0 0 {name=l36 lab=cz}
C {lab_pin.sym} 350 180 0 0 {name=l37 lab=out}
C {capa.sym} 700 200 0 0 {name=Cw_tail m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 170 0 0 {name=l38 lab=tail}
C {lab_pin.sym} 700 230 0 0 {name=l39 lab=vss}
C {capa.sym} 800 200 0 0 {name=Cw_x m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 170 0 0 {name=l40 lab=x}
C {lab_pin.sym} 800 230 0 0 {name=l41 lab=vss}
C {capa.sym} 900 200 0 0 {name=Cw_o1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 170 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 900 230 0 0 {name=l43 lab=vss}
C {capa.sym} 1000 200 0 0 {name=Cw_cz m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 170 0 0 {name=l44 lab=cz}
C {lab_pin.sym} 1000 230 0 0 {name=l45 lab=vss}
