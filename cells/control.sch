v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=settle}
C {ipin.sym} -800 -380 0 0 {name=p2 lab=band}
C {iopin.sym} -800 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -800 -340 0 0 {name=p4 lab=vss}
C {iopin.sym} -800 -320 0 0 {name=p5 lab=ib}
C {opin.sym} -800 -300 0 0 {name=p6 lab=settle_hi}
C {opin.sym} -800 -280 0 0 {name=p7 lab=settle_lo}
C {opin.sym} -800 -260 0 0 {name=p8 lab=release_hi}
C {opin.sym} -800 -240 0 0 {name=p9 lab=release_lo}
C {opin.sym} -800 -220 0 0 {name=p10 lab=band_hi}
C {opin.sym} -800 -200 0 0 {name=p11 lab=band_lo}
C {opin.sym} -800 -180 0 0 {name=p12 lab=ramp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {settle_lo, drives the reset and the servo} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=settle}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=settle_lo}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=settle_lo}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=settle}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {settle_hi, drives s_l and the servo} 240 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=settle_lo}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=settle_hi}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=settle_hi}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=settle_lo}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {band_lo, a few small gates} 440 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=band}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=band_lo}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=band_lo}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=band}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {band_hi, a few small gates} 640 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=band_lo}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=band_hi}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=band_hi}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=band_lo}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MD1 L=4 W=32 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {takes the 1 uA sink, 32 fingers of 1 um} 40 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=ib}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=MD2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one finger, 31 nA} 240 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 470 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 500 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 220 530 0 0 {name=l39 lab=divided}
C {lab_pin.sym} 220 500 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MD3 L=4 W=32 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {32 fingers of 1 um} 440 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 670 0 0 {name=l41 lab=divided}
C {lab_pin.sym} 380 700 0 0 {name=l42 lab=divided}
C {lab_pin.sym} 420 730 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MK L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one finger, 1 nA discharges cd} 640 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 670 0 0 {name=l45 lab=ramp}
C {lab_pin.sym} 580 700 0 0 {name=l46 lab=divided}
C {lab_pin.sym} 620 730 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MR L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {resets cd to vdd in well under 1 us} 640 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l50 lab=settle_lo}
C {lab_pin.sym} 620 530 0 0 {name=l51 lab=ramp}
C {lab_pin.sym} 620 500 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CD W=44 L=44 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {delay cap, 5 ms at 1 nA from vdd to the low threshold} 840 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 570 0 0 {name=l53 lab=ramp}
C {lab_pin.sym} 800 630 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MSP1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {schmitt stack, long to limit crossover current} 1040 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 470 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l56 lab=ramp}
C {lab_pin.sym} 1020 530 0 0 {name=l57 lab=upper}
C {lab_pin.sym} 1020 500 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MSP2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l59 lab=upper}
C {lab_pin.sym} 980 700 0 0 {name=l60 lab=ramp}
C {lab_pin.sym} 1020 730 0 0 {name=l61 lab=trigger}
C {lab_pin.sym} 1020 700 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MSN2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l63 lab=trigger}
C {lab_pin.sym} 980 900 0 0 {name=l64 lab=ramp}
C {lab_pin.sym} 1020 930 0 0 {name=l65 lab=lower}
C {lab_pin.sym} 1020 900 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MSN1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l67 lab=lower}
C {lab_pin.sym} 980 1100 0 0 {name=l68 lab=ramp}
C {lab_pin.sym} 1020 1130 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1020 1100 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MSP3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {feedback, sets the low threshold} 1340 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 570 0 0 {name=l71 lab=upper}
C {lab_pin.sym} 1280 600 0 0 {name=l72 lab=trigger}
C {lab_pin.sym} 1320 630 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MSN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {feedback, raises the high threshold} 1340 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 970 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l76 lab=trigger}
C {lab_pin.sym} 1320 1030 0 0 {name=l77 lab=lower}
C {lab_pin.sym} 1320 1000 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release_hi to the s_g gate} 1640 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 470 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 500 0 0 {name=l80 lab=trigger}
C {lab_pin.sym} 1620 530 0 0 {name=l81 lab=release_hi}
C {lab_pin.sym} 1620 500 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l83 lab=release_hi}
C {lab_pin.sym} 1580 700 0 0 {name=l84 lab=trigger}
C {lab_pin.sym} 1620 730 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release_lo to the dummy gate} 1840 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 470 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l88 lab=release_hi}
C {lab_pin.sym} 1820 530 0 0 {name=l89 lab=release_lo}
C {lab_pin.sym} 1820 500 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l91 lab=release_lo}
C {lab_pin.sym} 1780 700 0 0 {name=l92 lab=release_hi}
C {lab_pin.sym} 1820 730 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1820 700 0 0 {name=l94 lab=vss}
C {capa.sym} 2100 600 0 0 {name=Cw_divided m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 570 0 0 {name=l95 lab=divided}
C {lab_pin.sym} 2100 630 0 0 {name=l96 lab=vss}
C {capa.sym} 2200 600 0 0 {name=Cw_ramp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 570 0 0 {name=l97 lab=ramp}
C {lab_pin.sym} 2200 630 0 0 {name=l98 lab=vss}
C {capa.sym} 2300 600 0 0 {name=Cw_upper m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 570 0 0 {name=l99 lab=upper}
C {lab_pin.sym} 2300 630 0 0 {name=l100 lab=vss}
C {capa.sym} 2400 600 0 0 {name=Cw_lower m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 570 0 0 {name=l101 lab=lower}
C {lab_pin.sym} 2400 630 0 0 {name=l102 lab=vss}
C {capa.sym} 2500 600 0 0 {name=Cw_trigger m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 570 0 0 {name=l103 lab=trigger}
C {lab_pin.sym} 2500 630 0 0 {name=l104 lab=vss}
