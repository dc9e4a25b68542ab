v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -800 -380 0 0 {name=p2 lab=vref06}
C {iopin.sym} -800 -360 0 0 {name=p3 lab=ref_in}
C {iopin.sym} -800 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -800 -320 0 0 {name=p5 lab=vss}
C {iopin.sym} -800 -300 0 0 {name=p6 lab=ib}
C {ipin.sym} -800 -280 0 0 {name=p7 lab=settle_lo}
C {ipin.sym} -800 -260 0 0 {name=p8 lab=release_hi}
C {ipin.sym} -800 -240 0 0 {name=p9 lab=release_lo}
C {ipin.sym} -800 -220 0 0 {name=p10 lab=ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CH W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {couples the ina output into h, 5 pf against about 30 ff on h} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=h}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MRH L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {returns h to vref06, fades with the gate ramp} 340 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=h}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=fade}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=vref06}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vref06}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MTR L=1 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica of mrh, four fingers, sets its start near 9 khz} 640 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=rep}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=rep}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=vref06}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vref06}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MU L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1/32 of the ota bias diode, 31 na into the replica} 940 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=rep}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MUS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {holds fade at the replica level while settling} 1240 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=rep}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=settle_lo}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=fade}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CA W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {with cb, passes 0.19 of the release ramp to fade} 40 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=ramp}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=fade}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CB W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {mrh fades by one e-fold per 35 mv of fade, about 7 e-folds before the release} 340 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 270 0 0 {name=l21 lab=fade}
C {lab_pin.sym} 300 330 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPF L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parks fade at vdd while s_g is open, so mrh holds h on vref06} 640 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 270 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l57 lab=release_hi}
C {lab_pin.sym} 620 330 0 0 {name=l58 lab=fade}
C {lab_pin.sym} 620 300 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ota reference from vref06 while s_g is open} 40 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=ref_in}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=release_lo}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=vref06}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vref06}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MSH L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ota reference from h while s_g is closed} 340 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 570 0 0 {name=l37 lab=ref_in}
C {lab_pin.sym} 280 600 0 0 {name=l38 lab=release_hi}
C {lab_pin.sym} 320 630 0 0 {name=l39 lab=h}
C {lab_pin.sym} 320 600 0 0 {name=l40 lab=vref06}
C {sky130_fd_pr/diode.sym} 600 600 0 0 {name=DPW model=diode_pw2nd_05v5 area=48 perim="28 rs_int=0" spiceprefix=X}
T {p-well of mrh, mtr, msr and msh on vref06 to the deep n-well on vdd, 6 x 8 um estimate} 640 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 600 630 0 0 {name=l42 lab=vref06}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RR W=0.35 L=323 model=res_high_po spiceprefix=X mult=1}
T {300 kohm, with cx a 160 khz low-pass ahead of ch, so that sum's coupling into ina_out cannot turn the follower's loop} 40 850 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 870 0 0 {name=l49 lab=in}
C {lab_pin.sym} 0 930 0 0 {name=l50 lab=x}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=CX W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {3.3 pf, low impedance for ch at the signal's frequencies} 340 850 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 870 0 0 {name=l52 lab=x}
C {lab_pin.sym} 300 930 0 0 {name=l53 lab=vref06}
C {capa.sym} 900 600 0 0 {name=Cw_h m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 570 0 0 {name=l43 lab=h}
C {lab_pin.sym} 900 630 0 0 {name=l44 lab=vss}
C {capa.sym} 1100 600 0 0 {name=Cw_fade m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 570 0 0 {name=l45 lab=fade}
C {lab_pin.sym} 1100 630 0 0 {name=l46 lab=vss}
C {capa.sym} 1500 600 0 0 {name=Cw_x m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 570 0 0 {name=l54 lab=x}
C {lab_pin.sym} 1500 630 0 0 {name=l55 lab=vss}
C {capa.sym} 1300 600 0 0 {name=Cw_ref_in m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 570 0 0 {name=l47 lab=ref_in}
C {lab_pin.sym} 1300 630 0 0 {name=l48 lab=vss}
