v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -360 0 0 {name=p3 lab=out}
C {iopin.sym} -800 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -800 -320 0 0 {name=p5 lab=vss}
C {iopin.sym} -800 -300 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 0 0 0 {name=MB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {takes the 1 uA sink on ib} -160 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -180 30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MT L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 1 uA, same finger as MB} 140 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=Minn L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak inversion pair, as in ref_ota} 40 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=Minp L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to Minn} 240 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mdn L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode load, 0.5 uA} 40 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=dn}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Mdp L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to Mdn} 240 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 370 0 0 {name=l21 lab=dp}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=dp}
C {lab_pin.sym} 220 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mcp L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of Mdn into the pmos mirror} 440 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=pu}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mpd L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down of the follower gate} 640 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 370 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=dp}
C {lab_pin.sym} 620 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mpud L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode, long for gain} 440 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=pu}
C {lab_pin.sym} 420 30 0 0 {name=l35 lab=pu}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mpu L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, drives the follower gate to vdd} 640 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=pu}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MF L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower, fully on while Mlim sets the charge} 940 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l41 lab=limit}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 920 230 0 0 {name=l43 lab=out}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mlim L=2 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {40 x MB, limits the charge to 34 uA at slow_cold} 940 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 920 30 0 0 {name=l47 lab=limit}
C {lab_pin.sym} 920 0 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MS L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 x Mdp, 2 uA idle, off while charging} 940 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 370 0 0 {name=l49 lab=out}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=dp}
C {lab_pin.sym} 920 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CG W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {3.2 pF, sets the 0.4 MHz crossover} 1240 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 170 0 0 {name=l53 lab=gate}
C {lab_pin.sym} 1200 230 0 0 {name=l54 lab=vss}
C {capa.sym} 1400 600 0 0 {name=Cw_tail m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 570 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 1400 630 0 0 {name=l56 lab=vss}
C {capa.sym} 1500 600 0 0 {name=Cw_dn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 570 0 0 {name=l57 lab=dn}
C {lab_pin.sym} 1500 630 0 0 {name=l58 lab=vss}
C {capa.sym} 1600 600 0 0 {name=Cw_dp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 570 0 0 {name=l59 lab=dp}
C {lab_pin.sym} 1600 630 0 0 {name=l60 lab=vss}
C {capa.sym} 1700 600 0 0 {name=Cw_pu m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 570 0 0 {name=l61 lab=pu}
C {lab_pin.sym} 1700 630 0 0 {name=l62 lab=vss}
C {capa.sym} 1800 600 0 0 {name=Cw_gate m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 570 0 0 {name=l63 lab=gate}
C {lab_pin.sym} 1800 630 0 0 {name=l64 lab=vss}
C {capa.sym} 1900 600 0 0 {name=Cw_limit m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 570 0 0 {name=l65 lab=limit}
C {lab_pin.sym} 1900 630 0 0 {name=l66 lab=vss}
