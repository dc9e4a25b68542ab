v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {opin.sym} -600 -360 0 0 {name=p3 lab=vcm_raw}
C {opin.sym} -600 -340 0 0 {name=p4 lab=vref_raw}
C {opin.sym} -600 -320 0 0 {name=p5 lab=ib_ina}
C {opin.sym} -600 -300 0 0 {name=p6 lab=ib_gain}
C {opin.sym} -600 -280 0 0 {name=p7 lab=ib_buf}
C {opin.sym} -600 -260 0 0 {name=p8 lab=ib_ref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=16 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1:1 mirror, 256 um2 each for matching} 40 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M4 L=16 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MC1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode holds M1 and M2 at equal vds} 40 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MC2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak inversion at 1 uA} 40 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M2 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {K = 8, ln(K) n Vt across R_S} 240 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 370 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 220 430 0 0 {name=l23 lab=rs_hi}
C {lab_pin.sym} 220 400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 560 0 0 {name=RS W=0.69 L=145.4 model=res_high_po spiceprefix=X mult=1}
T {R_S, sets 1 uA at 27 C} 240 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 530 0 0 {name=l25 lab=rs_hi}
C {lab_pin.sym} 200 590 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 180 560 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M5 L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {0.5 uA for the cascode level} 440 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 420 30 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 420 0 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong inversion, vcn near 0.75 V} 440 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l32 lab=vcn}
C {lab_pin.sym} 380 200 0 0 {name=l33 lab=vcn}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M7 L=16 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1 uA PTAT into the reference ladder} 640 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l38 lab=vref_raw}
C {lab_pin.sym} 620 0 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 600 160 0 0 {name=RA W=0.35 L=96.4 model=res_high_po spiceprefix=X mult=1}
T {vref_raw - vcm_raw, PTAT 0.1 V} 640 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 130 0 0 {name=l40 lab=vref_raw}
C {lab_pin.sym} 600 190 0 0 {name=l41 lab=vcm_raw}
C {lab_pin.sym} 580 160 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 320 0 0 {name=RB W=0.35 L=550.8 model=res_high_po spiceprefix=X mult=1}
T {RB, RC mix 0.4 of vg into vcm_raw} 640 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 290 0 0 {name=l43 lab=vcm_raw}
C {lab_pin.sym} 600 350 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 580 320 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 320 0 0 {name=RC W=0.35 L=828.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 290 0 0 {name=l46 lab=vcm_raw}
C {lab_pin.sym} 800 350 0 0 {name=l47 lab=vg}
C {lab_pin.sym} 780 320 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=M8 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {deep weak inversion, the ctat piece} 840 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 450 0 0 {name=l49 lab=vg}
C {lab_pin.sym} 780 480 0 0 {name=l50 lab=vg}
C {lab_pin.sym} 820 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M10 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output cascodes, 2 uA} 1140 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 170 0 0 {name=l53 lab=ib_ina}
C {lab_pin.sym} 1080 200 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 1120 230 0 0 {name=l55 lab=o_ina}
C {lab_pin.sym} 1120 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M9 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 x M1} 1140 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 370 0 0 {name=l57 lab=o_ina}
C {lab_pin.sym} 1080 400 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1120 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1120 400 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M12 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l61 lab=ib_gain}
C {lab_pin.sym} 1280 200 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 1320 230 0 0 {name=l63 lab=o_gain}
C {lab_pin.sym} 1320 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M11 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 x M1} 1340 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 370 0 0 {name=l65 lab=o_gain}
C {lab_pin.sym} 1280 400 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 1320 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M14 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l69 lab=ib_buf}
C {lab_pin.sym} 1480 200 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 1520 230 0 0 {name=l71 lab=o_buf}
C {lab_pin.sym} 1520 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M13 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l73 lab=o_buf}
C {lab_pin.sym} 1480 400 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 1520 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M16 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l77 lab=ib_ref}
C {lab_pin.sym} 1680 200 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 1720 230 0 0 {name=l79 lab=o_ref}
C {lab_pin.sym} 1720 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M15 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l81 lab=o_ref}
C {lab_pin.sym} 1680 400 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 1720 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1720 400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=Msu1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, nearly off once vcn is up} -360 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 -30 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -420 0 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} -380 30 0 0 {name=l87 lab=sunet}
C {lab_pin.sym} -380 0 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=Msu2 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M1, sinks more than Msu1 gives} -360 140 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 170 0 0 {name=l89 lab=sunet}
C {lab_pin.sym} -420 200 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} -380 230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} -380 200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=Msu3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls vbp down while the core is off} -160 260 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 170 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} -220 200 0 0 {name=l94 lab=sunet}
C {lab_pin.sym} -180 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} -180 200 0 0 {name=l96 lab=vss}
C {capa.sym} -400 500 0 0 {name=Cw_n1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 470 0 0 {name=l97 lab=n1}
C {lab_pin.sym} -400 530 0 0 {name=l98 lab=vss}
C {capa.sym} -300 500 0 0 {name=Cw_n2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 470 0 0 {name=l99 lab=n2}
C {lab_pin.sym} -300 530 0 0 {name=l100 lab=vss}
C {capa.sym} -200 500 0 0 {name=Cw_rs_hi m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 470 0 0 {name=l101 lab=rs_hi}
C {lab_pin.sym} -200 530 0 0 {name=l102 lab=vss}
C {capa.sym} -100 500 0 0 {name=Cw_sunet m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 470 0 0 {name=l103 lab=sunet}
C {lab_pin.sym} -100 530 0 0 {name=l104 lab=vss}
C {capa.sym} 0 600 0 0 {name=Cw_vg m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 0 {name=l105 lab=vg}
C {lab_pin.sym} 0 630 0 0 {name=l106 lab=vss}
C {capa.sym} 1100 600 0 0 {name=Cw_o_ina m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 570 0 0 {name=l107 lab=o_ina}
C {lab_pin.sym} 1100 630 0 0 {name=l108 lab=vss}
C {capa.sym} 1300 600 0 0 {name=Cw_o_gain m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 570 0 0 {name=l109 lab=o_gain}
C {lab_pin.sym} 1300 630 0 0 {name=l110 lab=vss}
C {capa.sym} 1500 600 0 0 {name=Cw_o_buf m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 570 0 0 {name=l111 lab=o_buf}
C {lab_pin.sym} 1500 630 0 0 {name=l112 lab=vss}
C {capa.sym} 1700 600 0 0 {name=Cw_o_ref m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 570 0 0 {name=l113 lab=o_ref}
C {lab_pin.sym} 1700 630 0 0 {name=l114 lab=vss}
C {opin.sym} -600 -240 0 0 {name=p9 lab=ib_servo}
C {opin.sym} -600 -220 0 0 {name=p10 lab=ib_ctl}
C {opin.sym} -600 -200 0 0 {name=p11 lab=ib_vcm}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M18 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 uA to the servo integrator and transconductor} 1940 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 170 0 0 {name=l115 lab=ib_servo}
C {lab_pin.sym} 1880 200 0 0 {name=l116 lab=vcn}
C {lab_pin.sym} 1920 230 0 0 {name=l117 lab=o_servo}
C {lab_pin.sym} 1920 200 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=M17 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 x M1} 1940 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 370 0 0 {name=l119 lab=o_servo}
C {lab_pin.sym} 1880 400 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 1920 430 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1920 400 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M20 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 uA to the control delay ramp} 2140 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 170 0 0 {name=l123 lab=ib_ctl}
C {lab_pin.sym} 2080 200 0 0 {name=l124 lab=vcn}
C {lab_pin.sym} 2120 230 0 0 {name=l125 lab=o_ctl}
C {lab_pin.sym} 2120 200 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M19 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 x M1} 2140 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 370 0 0 {name=l127 lab=o_ctl}
C {lab_pin.sym} 2080 400 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 2120 430 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M22 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 uA to the vcm05 follower} 2340 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 170 0 0 {name=l131 lab=ib_vcm}
C {lab_pin.sym} 2280 200 0 0 {name=l132 lab=vcn}
C {lab_pin.sym} 2320 230 0 0 {name=l133 lab=o_vcm}
C {lab_pin.sym} 2320 200 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=M21 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 x M1} 2340 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 370 0 0 {name=l135 lab=o_vcm}
C {lab_pin.sym} 2280 400 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 2320 430 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2320 400 0 0 {name=l138 lab=vss}
C {capa.sym} 1900 600 0 0 {name=Cw_o_servo m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 570 0 0 {name=l139 lab=o_servo}
C {lab_pin.sym} 1900 630 0 0 {name=l140 lab=vss}
C {capa.sym} 2100 600 0 0 {name=Cw_o_ctl m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 570 0 0 {name=l141 lab=o_ctl}
C {lab_pin.sym} 2100 630 0 0 {name=l142 lab=vss}
C {capa.sym} 2300 600 0 0 {name=Cw_o_vcm m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 570 0 0 {name=l143 lab=o_vcm}
C {lab_pin.sym} 2300 630 0 0 {name=l144 lab=vss}
