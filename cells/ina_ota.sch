v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -340 0 0 {name=p3 lab=out}
C {opin.sym} -600 -320 0 0 {name=p4 lab=copy}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=vss}
C {ipin.sym} -600 -260 0 0 {name=p7 lab=ib}
C {ipin.sym} -600 -240 0 0 {name=p8 lab=vcasn}
C {ipin.sym} -600 -220 0 0 {name=p9 lab=vcasp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MT L=4 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail 10 ua, five 2 ua units, weak-inversion pair noise} 40 -450 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=t1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MTC L=1 W=30 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail cascode, half width so its v_sg splits 1.6 v headroom with MT} 40 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=t1}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=vcasp}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -150 0 0 {name=M1 L=4 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak inversion at 5 ua, 800 um2 for flicker, well on vdd for v_sd} -160 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 -180 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -220 -150 0 0 {name=l10 lab=inp}
C {lab_pin.sym} -180 -120 0 0 {name=l11 lab=o1}
C {lab_pin.sym} -180 -150 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=M2 L=4 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to M1, own instance} 240 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -180 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 220 -120 0 0 {name=l15 lab=d2}
C {lab_pin.sym} 220 -150 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M3 L=20 W=60 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1200 um2 lvt load, low v_gs puts d2 near o1 for equal pair g_ds} 240 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=s3}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=M4 L=20 W=60 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to M3} -160 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 -30 0 0 {name=l21 lab=o1}
C {lab_pin.sym} -220 0 0 0 {name=l22 lab=d2}
C {lab_pin.sym} -180 30 0 0 {name=l23 lab=s4}
C {lab_pin.sym} -180 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 150 0 0 {name=R3A W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
T {40k degeneration, eight r_g units, 0.2 v at 5 ua} 240 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 120 0 0 {name=l74 lab=s3}
C {lab_pin.sym} 200 180 0 0 {name=l75 lab=s3a}
C {lab_pin.sym} 180 150 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 150 0 0 {name=R3B W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 120 0 0 {name=l77 lab=s3a}
C {lab_pin.sym} 260 180 0 0 {name=l78 lab=s3b}
C {lab_pin.sym} 240 150 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 150 0 0 {name=R3C W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 120 0 0 {name=l80 lab=s3b}
C {lab_pin.sym} 320 180 0 0 {name=l81 lab=s3c}
C {lab_pin.sym} 300 150 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 150 0 0 {name=R3D W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 120 0 0 {name=l83 lab=s3c}
C {lab_pin.sym} 380 180 0 0 {name=l84 lab=s3d}
C {lab_pin.sym} 360 150 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 150 0 0 {name=R3E W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 120 0 0 {name=l86 lab=s3d}
C {lab_pin.sym} 440 180 0 0 {name=l87 lab=s3e}
C {lab_pin.sym} 420 150 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 150 0 0 {name=R3F W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 120 0 0 {name=l89 lab=s3e}
C {lab_pin.sym} 500 180 0 0 {name=l90 lab=s3f}
C {lab_pin.sym} 480 150 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 150 0 0 {name=R3G W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 120 0 0 {name=l92 lab=s3f}
C {lab_pin.sym} 560 180 0 0 {name=l93 lab=s3g}
C {lab_pin.sym} 540 150 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 150 0 0 {name=R3H W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 120 0 0 {name=l95 lab=s3g}
C {lab_pin.sym} 620 180 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 600 150 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 150 0 0 {name=R4A W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
T {matched to R3} -660 100 0 0 0.15 0.15 {}
C {lab_pin.sym} -700 120 0 0 {name=l98 lab=s4}
C {lab_pin.sym} -700 180 0 0 {name=l99 lab=s4a}
C {lab_pin.sym} -720 150 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -640 150 0 0 {name=R4B W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -640 120 0 0 {name=l101 lab=s4a}
C {lab_pin.sym} -640 180 0 0 {name=l102 lab=s4b}
C {lab_pin.sym} -660 150 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -580 150 0 0 {name=R4C W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -580 120 0 0 {name=l104 lab=s4b}
C {lab_pin.sym} -580 180 0 0 {name=l105 lab=s4c}
C {lab_pin.sym} -600 150 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -520 150 0 0 {name=R4D W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -520 120 0 0 {name=l107 lab=s4c}
C {lab_pin.sym} -520 180 0 0 {name=l108 lab=s4d}
C {lab_pin.sym} -540 150 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -460 150 0 0 {name=R4E W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -460 120 0 0 {name=l110 lab=s4d}
C {lab_pin.sym} -460 180 0 0 {name=l111 lab=s4e}
C {lab_pin.sym} -480 150 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 150 0 0 {name=R4F W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 120 0 0 {name=l113 lab=s4e}
C {lab_pin.sym} -400 180 0 0 {name=l114 lab=s4f}
C {lab_pin.sym} -420 150 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -340 150 0 0 {name=R4G W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -340 120 0 0 {name=l116 lab=s4f}
C {lab_pin.sym} -340 180 0 0 {name=l117 lab=s4g}
C {lab_pin.sym} -360 150 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -280 150 0 0 {name=R4H W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -280 120 0 0 {name=l119 lab=s4g}
C {lab_pin.sym} -280 180 0 0 {name=l120 lab=vss}
C {lab_pin.sym} -300 150 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MB L=4 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {i_b 4 ua, two units} 640 -450 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -430 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 620 -370 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 620 -400 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MBC L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {i_b cascode} 640 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -330 0 0 {name=l35 lab=b1}
C {lab_pin.sym} 580 -300 0 0 {name=l36 lab=vcasp}
C {lab_pin.sym} 620 -270 0 0 {name=l37 lab=out}
C {lab_pin.sym} 620 -300 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MD L=8 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {driver at 4 uA, gm2 rg/2 about 0.17, 240 um2 for flicker} 640 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l39 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l40 lab=o1}
C {lab_pin.sym} 620 30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MC L=8 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy, same as MD} 940 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l43 lab=c1}
C {lab_pin.sym} 880 0 0 0 {name=l44 lab=o1}
C {lab_pin.sym} 920 30 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MCC L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy cascode, copy drain near 0.43 v} 940 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -130 0 0 {name=l47 lab=copy}
C {lab_pin.sym} 880 -100 0 0 {name=l48 lab=vcasn}
C {lab_pin.sym} 920 -70 0 0 {name=l49 lab=c1}
C {lab_pin.sym} 920 -100 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -250 0 0 {name=CC1 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {6 pf miller cap in four units, sets the common-mode margin} 440 -300 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -280 0 0 {name=l122 lab=out}
C {lab_pin.sym} 400 -220 0 0 {name=l123 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -250 0 0 {name=CC2 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 -280 0 0 {name=l124 lab=out}
C {lab_pin.sym} 480 -220 0 0 {name=l125 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -250 0 0 {name=CC3 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 560 -280 0 0 {name=l126 lab=out}
C {lab_pin.sym} 560 -220 0 0 {name=l127 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -250 0 0 {name=CC4 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 -280 0 0 {name=l128 lab=out}
C {lab_pin.sym} 640 -220 0 0 {name=l129 lab=z}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=RZA W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
T {35k nulling resistor in seven r_g units, set on the common-mode loop} 440 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -130 0 0 {name=l130 lab=z}
C {lab_pin.sym} 400 -70 0 0 {name=l131 lab=za}
C {lab_pin.sym} 380 -100 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 -100 0 0 {name=RZB W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -130 0 0 {name=l133 lab=za}
C {lab_pin.sym} 460 -70 0 0 {name=l134 lab=zb}
C {lab_pin.sym} 440 -100 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 -100 0 0 {name=RZC W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -130 0 0 {name=l136 lab=zb}
C {lab_pin.sym} 520 -70 0 0 {name=l137 lab=zc}
C {lab_pin.sym} 500 -100 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 -100 0 0 {name=RZD W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 -130 0 0 {name=l139 lab=zc}
C {lab_pin.sym} 580 -70 0 0 {name=l140 lab=zd}
C {lab_pin.sym} 560 -100 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 -100 0 0 {name=RZE W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -130 0 0 {name=l142 lab=zd}
C {lab_pin.sym} 640 -70 0 0 {name=l143 lab=ze}
C {lab_pin.sym} 620 -100 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=RZF W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -130 0 0 {name=l145 lab=ze}
C {lab_pin.sym} 700 -70 0 0 {name=l146 lab=zf}
C {lab_pin.sym} 680 -100 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 -100 0 0 {name=RZG W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -130 0 0 {name=l148 lab=zf}
C {lab_pin.sym} 760 -70 0 0 {name=l149 lab=o1}
C {lab_pin.sym} 740 -100 0 0 {name=l150 lab=vss}
