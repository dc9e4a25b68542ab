v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=int_p}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=int_n}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=x_p}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=x_n}
C {opin.sym} -600 -300 0 0 {name=p5 lab=mid}
C {opin.sym} -600 -280 0 0 {name=p6 lab=mid_ref}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=ib_int}
C {iopin.sym} -600 -220 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p10 lab=vss}
C {iopin.sym} -600 -180 0 0 {name=p11 lab=ib}
C {ipin.sym} -600 -160 0 0 {name=p12 lab=settle_hi}
C {ipin.sym} -600 -140 0 0 {name=p13 lab=band_hi}
C {ipin.sym} -600 -120 0 0 {name=p14 lab=band_lo}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MSW L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {passes ib in band high, long so that it leaks little in band low} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band_lo}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPU L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the mirrors off in band low} 340 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=band_hi}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MD L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1 ua diode, two 0.5 ua units} 640 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MTP L=8 W=256 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {16 ua tail, 32 units, 12 ua at slow_cold for i_s} 940 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=s_p}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MTN L=8 W=256 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to MTP} 1240 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=s_n}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RD1 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
T {r_d 30 k, six r_g units, tap at mid, keeps i_s r_d inside 1.6 v} 1540 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 lab=s_p}
C {lab_pin.sym} 1500 30 0 0 {name=l22 lab=rd1}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RD2 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l24 lab=rd1}
C {lab_pin.sym} 1800 30 0 0 {name=l25 lab=rd2}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RD3 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l27 lab=rd2}
C {lab_pin.sym} 2100 30 0 0 {name=l28 lab=mid}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=RD4 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l30 lab=mid}
C {lab_pin.sym} 0 280 0 0 {name=l31 lab=rd4}
C {lab_pin.sym} -20 250 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=RD5 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 0 {name=l33 lab=rd4}
C {lab_pin.sym} 300 280 0 0 {name=l34 lab=rd5}
C {lab_pin.sym} 280 250 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=RD6 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 0 {name=l36 lab=rd5}
C {lab_pin.sym} 600 280 0 0 {name=l37 lab=s_n}
C {lab_pin.sym} 580 250 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 250 0 0 {name=MP1 L=4 W=52 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {own well on its source for g_m2 near 1/r_d, l of 4 for flicker} 2140 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 220 0 0 {name=l51 lab=s_p}
C {lab_pin.sym} 2080 250 0 0 {name=l52 lab=int_p}
C {lab_pin.sym} 2120 280 0 0 {name=l53 lab=dp}
C {lab_pin.sym} 2120 250 0 0 {name=l54 lab=s_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MP2 L=4 W=52 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to MP1} 40 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 0 {name=l55 lab=s_n}
C {lab_pin.sym} -20 500 0 0 {name=l56 lab=int_n}
C {lab_pin.sym} 20 530 0 0 {name=l57 lab=dn}
C {lab_pin.sym} 20 500 0 0 {name=l58 lab=s_n}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MSP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds s_p at vss in band low, so no tail leakage reaches x_p} 940 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 220 0 0 {name=l409 lab=s_p}
C {lab_pin.sym} 880 250 0 0 {name=l410 lab=band_lo}
C {lab_pin.sym} 920 280 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l412 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MSN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to MSP} 1240 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 220 0 0 {name=l413 lab=s_n}
C {lab_pin.sym} 1180 250 0 0 {name=l414 lab=band_lo}
C {lab_pin.sym} 1220 280 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l416 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=MC1 L=0.5 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {gate at vss, a switch when hot and a cascode when cold} 340 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 470 0 0 {name=l59 lab=dp}
C {lab_pin.sym} 280 500 0 0 {name=l60 lab=vcp}
C {lab_pin.sym} 320 530 0 0 {name=l61 lab=x_p}
C {lab_pin.sym} 320 500 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MC2 L=0.5 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to MC1} 640 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 470 0 0 {name=l63 lab=dn}
C {lab_pin.sym} 580 500 0 0 {name=l64 lab=vcp}
C {lab_pin.sym} 620 530 0 0 {name=l65 lab=x_n}
C {lab_pin.sym} 620 500 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MC3 L=0.5 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak inversion, 0.1 v under x_p} 940 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 470 0 0 {name=l67 lab=x_p}
C {lab_pin.sym} 880 500 0 0 {name=l68 lab=vcn}
C {lab_pin.sym} 920 530 0 0 {name=l69 lab=ns_p}
C {lab_pin.sym} 920 500 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MC4 L=0.5 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to MC3} 1240 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 470 0 0 {name=l71 lab=x_n}
C {lab_pin.sym} 1180 500 0 0 {name=l72 lab=vcn}
C {lab_pin.sym} 1220 530 0 0 {name=l73 lab=ns_n}
C {lab_pin.sym} 1220 500 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MS1 L=8 W=256 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 ua sink, 2050 um2 for flicker} 1540 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 470 0 0 {name=l75 lab=ns_p}
C {lab_pin.sym} 1480 500 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 1520 530 0 0 {name=l77 lab=rs_p}
C {lab_pin.sym} 1520 500 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MS2 L=8 W=256 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to MS1} 1840 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 470 0 0 {name=l79 lab=ns_n}
C {lab_pin.sym} 1780 500 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 1820 530 0 0 {name=l81 lab=rs_n}
C {lab_pin.sym} 1820 500 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 500 0 0 {name=RS1 W=0.69 L=18.94 model=res_high_po spiceprefix=X mult=1}
T {0.15 v drop for noise, sinks 0.25 ua under the tails} 2140 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 470 0 0 {name=l83 lab=rs_p}
C {lab_pin.sym} 2100 530 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 2080 500 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 750 0 0 {name=RS2 W=0.69 L=18.94 model=res_high_po spiceprefix=X mult=1}
T {matched to RS1} 40 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 720 0 0 {name=l86 lab=rs_n}
C {lab_pin.sym} 0 780 0 0 {name=l87 lab=vss}
C {lab_pin.sym} -20 750 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 750 0 0 {name=MB1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {0.5 ua unit} 340 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 720 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 280 750 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 320 780 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 320 750 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MSD L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one sink unit} 640 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 720 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 580 750 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 620 780 0 0 {name=l95 lab=rsd}
C {lab_pin.sym} 620 750 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 750 0 0 {name=RSD W=0.69 L=630 model=res_high_po spiceprefix=X mult=1}
T {about 33 x RS} 940 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 720 0 0 {name=l97 lab=rsd}
C {lab_pin.sym} 900 780 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 880 750 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 750 0 0 {name=MB2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {0.5 ua unit} 1240 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 720 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1180 750 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} 1220 780 0 0 {name=l102 lab=vcn}
C {lab_pin.sym} 1220 750 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MCB L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long diode, lifts vcn} 1540 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 720 0 0 {name=l104 lab=vcn}
C {lab_pin.sym} 1480 750 0 0 {name=l105 lab=vcn}
C {lab_pin.sym} 1520 780 0 0 {name=l106 lab=cb}
C {lab_pin.sym} 1520 750 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 750 0 0 {name=RCB W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
T {sink drain near 0.29 v} 1840 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 720 0 0 {name=l108 lab=cb}
C {lab_pin.sym} 1800 780 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1780 750 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 750 0 0 {name=MB3 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {0.5 ua unit} 2140 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 720 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2080 750 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 2120 780 0 0 {name=l113 lab=vnc}
C {lab_pin.sym} 2120 750 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNUC1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode diode, MNS sees the drain voltage of MNU} 40 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l115 lab=vnc}
C {lab_pin.sym} -20 1000 0 0 {name=l116 lab=vnc}
C {lab_pin.sym} 20 1030 0 0 {name=l117 lab=vnu}
C {lab_pin.sym} 20 1000 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MNUC2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l119 lab=vnc}
C {lab_pin.sym} 280 1000 0 0 {name=l120 lab=vnc}
C {lab_pin.sym} 320 1030 0 0 {name=l121 lab=vnu}
C {lab_pin.sym} 320 1000 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNUC3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l123 lab=vnc}
C {lab_pin.sym} 580 1000 0 0 {name=l124 lab=vnc}
C {lab_pin.sym} 620 1030 0 0 {name=l125 lab=vnu}
C {lab_pin.sym} 620 1000 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MNUC4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l127 lab=vnc}
C {lab_pin.sym} 880 1000 0 0 {name=l128 lab=vnc}
C {lab_pin.sym} 920 1030 0 0 {name=l129 lab=vnu}
C {lab_pin.sym} 920 1000 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNUC5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l131 lab=vnc}
C {lab_pin.sym} 1180 1000 0 0 {name=l132 lab=vnc}
C {lab_pin.sym} 1220 1030 0 0 {name=l133 lab=vnu}
C {lab_pin.sym} 1220 1000 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MNUC6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l135 lab=vnc}
C {lab_pin.sym} 1480 1000 0 0 {name=l136 lab=vnc}
C {lab_pin.sym} 1520 1030 0 0 {name=l137 lab=vnu}
C {lab_pin.sym} 1520 1000 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MNUC7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l139 lab=vnc}
C {lab_pin.sym} 1780 1000 0 0 {name=l140 lab=vnc}
C {lab_pin.sym} 1820 1030 0 0 {name=l141 lab=vnu}
C {lab_pin.sym} 1820 1000 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MNUC8 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l143 lab=vnc}
C {lab_pin.sym} 2080 1000 0 0 {name=l144 lab=vnc}
C {lab_pin.sym} 2120 1030 0 0 {name=l145 lab=vnu}
C {lab_pin.sym} 2120 1000 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MNUC9 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l147 lab=vnc}
C {lab_pin.sym} -20 1250 0 0 {name=l148 lab=vnc}
C {lab_pin.sym} 20 1280 0 0 {name=l149 lab=vnu}
C {lab_pin.sym} 20 1250 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MNUC10 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l151 lab=vnc}
C {lab_pin.sym} 280 1250 0 0 {name=l152 lab=vnc}
C {lab_pin.sym} 320 1280 0 0 {name=l153 lab=vnu}
C {lab_pin.sym} 320 1250 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MNUC11 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l155 lab=vnc}
C {lab_pin.sym} 580 1250 0 0 {name=l156 lab=vnc}
C {lab_pin.sym} 620 1280 0 0 {name=l157 lab=vnu}
C {lab_pin.sym} 620 1250 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MNUC12 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l159 lab=vnc}
C {lab_pin.sym} 880 1250 0 0 {name=l160 lab=vnc}
C {lab_pin.sym} 920 1280 0 0 {name=l161 lab=vnu}
C {lab_pin.sym} 920 1250 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MNUC13 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l163 lab=vnc}
C {lab_pin.sym} 1180 1250 0 0 {name=l164 lab=vnc}
C {lab_pin.sym} 1220 1280 0 0 {name=l165 lab=vnu}
C {lab_pin.sym} 1220 1250 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MNUC14 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l167 lab=vnc}
C {lab_pin.sym} 1480 1250 0 0 {name=l168 lab=vnc}
C {lab_pin.sym} 1520 1280 0 0 {name=l169 lab=vnu}
C {lab_pin.sym} 1520 1250 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=MNUC15 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 0 {name=l171 lab=vnc}
C {lab_pin.sym} 1780 1250 0 0 {name=l172 lab=vnc}
C {lab_pin.sym} 1820 1280 0 0 {name=l173 lab=vnu}
C {lab_pin.sym} 1820 1250 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=MNUC16 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 0 {name=l175 lab=vnc}
C {lab_pin.sym} 2080 1250 0 0 {name=l176 lab=vnc}
C {lab_pin.sym} 2120 1280 0 0 {name=l177 lab=vnu}
C {lab_pin.sym} 2120 1250 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNUC17 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l179 lab=vnc}
C {lab_pin.sym} -20 1500 0 0 {name=l180 lab=vnc}
C {lab_pin.sym} 20 1530 0 0 {name=l181 lab=vnu}
C {lab_pin.sym} 20 1500 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MNUC18 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l183 lab=vnc}
C {lab_pin.sym} 280 1500 0 0 {name=l184 lab=vnc}
C {lab_pin.sym} 320 1530 0 0 {name=l185 lab=vnu}
C {lab_pin.sym} 320 1500 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MNUC19 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l187 lab=vnc}
C {lab_pin.sym} 580 1500 0 0 {name=l188 lab=vnc}
C {lab_pin.sym} 620 1530 0 0 {name=l189 lab=vnu}
C {lab_pin.sym} 620 1500 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MNUC20 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l191 lab=vnc}
C {lab_pin.sym} 880 1500 0 0 {name=l192 lab=vnc}
C {lab_pin.sym} 920 1530 0 0 {name=l193 lab=vnu}
C {lab_pin.sym} 920 1500 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNUC21 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l195 lab=vnc}
C {lab_pin.sym} 1180 1500 0 0 {name=l196 lab=vnc}
C {lab_pin.sym} 1220 1530 0 0 {name=l197 lab=vnu}
C {lab_pin.sym} 1220 1500 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MNUC22 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l199 lab=vnc}
C {lab_pin.sym} 1480 1500 0 0 {name=l200 lab=vnc}
C {lab_pin.sym} 1520 1530 0 0 {name=l201 lab=vnu}
C {lab_pin.sym} 1520 1500 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MNU1 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {22 instances of 23 na, the corner shift of the kit depends on instance width} 1840 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1470 0 0 {name=l203 lab=vnu}
C {lab_pin.sym} 1780 1500 0 0 {name=l204 lab=vnu}
C {lab_pin.sym} 1820 1530 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MNU2 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l207 lab=vnu}
C {lab_pin.sym} 2080 1500 0 0 {name=l208 lab=vnu}
C {lab_pin.sym} 2120 1530 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 2120 1500 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MNU3 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l211 lab=vnu}
C {lab_pin.sym} -20 1750 0 0 {name=l212 lab=vnu}
C {lab_pin.sym} 20 1780 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 20 1750 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1750 0 0 {name=MNU4 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1720 0 0 {name=l215 lab=vnu}
C {lab_pin.sym} 280 1750 0 0 {name=l216 lab=vnu}
C {lab_pin.sym} 320 1780 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 320 1750 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=MNU5 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1720 0 0 {name=l219 lab=vnu}
C {lab_pin.sym} 580 1750 0 0 {name=l220 lab=vnu}
C {lab_pin.sym} 620 1780 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 620 1750 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1750 0 0 {name=MNU6 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1720 0 0 {name=l223 lab=vnu}
C {lab_pin.sym} 880 1750 0 0 {name=l224 lab=vnu}
C {lab_pin.sym} 920 1780 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 920 1750 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=MNU7 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 0 {name=l227 lab=vnu}
C {lab_pin.sym} 1180 1750 0 0 {name=l228 lab=vnu}
C {lab_pin.sym} 1220 1780 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1220 1750 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=MNU8 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 0 {name=l231 lab=vnu}
C {lab_pin.sym} 1480 1750 0 0 {name=l232 lab=vnu}
C {lab_pin.sym} 1520 1780 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1520 1750 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1750 0 0 {name=MNU9 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 0 {name=l235 lab=vnu}
C {lab_pin.sym} 1780 1750 0 0 {name=l236 lab=vnu}
C {lab_pin.sym} 1820 1780 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1820 1750 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1750 0 0 {name=MNU10 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1720 0 0 {name=l239 lab=vnu}
C {lab_pin.sym} 2080 1750 0 0 {name=l240 lab=vnu}
C {lab_pin.sym} 2120 1780 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 2120 1750 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNU11 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l243 lab=vnu}
C {lab_pin.sym} -20 2000 0 0 {name=l244 lab=vnu}
C {lab_pin.sym} 20 2030 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MNU12 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l247 lab=vnu}
C {lab_pin.sym} 280 2000 0 0 {name=l248 lab=vnu}
C {lab_pin.sym} 320 2030 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 320 2000 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MNU13 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l251 lab=vnu}
C {lab_pin.sym} 580 2000 0 0 {name=l252 lab=vnu}
C {lab_pin.sym} 620 2030 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MNU14 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=l255 lab=vnu}
C {lab_pin.sym} 880 2000 0 0 {name=l256 lab=vnu}
C {lab_pin.sym} 920 2030 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 920 2000 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MNU15 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l259 lab=vnu}
C {lab_pin.sym} 1180 2000 0 0 {name=l260 lab=vnu}
C {lab_pin.sym} 1220 2030 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MNU16 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l263 lab=vnu}
C {lab_pin.sym} 1480 2000 0 0 {name=l264 lab=vnu}
C {lab_pin.sym} 1520 2030 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MNU17 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l267 lab=vnu}
C {lab_pin.sym} 1780 2000 0 0 {name=l268 lab=vnu}
C {lab_pin.sym} 1820 2030 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1820 2000 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MNU18 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 0 {name=l271 lab=vnu}
C {lab_pin.sym} 2080 2000 0 0 {name=l272 lab=vnu}
C {lab_pin.sym} 2120 2030 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 2120 2000 0 0 {name=l274 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2250 0 0 {name=MNU19 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=l275 lab=vnu}
C {lab_pin.sym} -20 2250 0 0 {name=l276 lab=vnu}
C {lab_pin.sym} 20 2280 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 20 2250 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2250 0 0 {name=MNU20 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2220 0 0 {name=l279 lab=vnu}
C {lab_pin.sym} 280 2250 0 0 {name=l280 lab=vnu}
C {lab_pin.sym} 320 2280 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 320 2250 0 0 {name=l282 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2250 0 0 {name=MNU21 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2220 0 0 {name=l283 lab=vnu}
C {lab_pin.sym} 580 2250 0 0 {name=l284 lab=vnu}
C {lab_pin.sym} 620 2280 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 620 2250 0 0 {name=l286 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2250 0 0 {name=MNU22 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2220 0 0 {name=l287 lab=vnu}
C {lab_pin.sym} 880 2250 0 0 {name=l288 lab=vnu}
C {lab_pin.sym} 920 2280 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 920 2250 0 0 {name=l290 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2250 0 0 {name=MCM L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode of the integrator current} 1240 2200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2220 0 0 {name=l291 lab=ib_int}
C {lab_pin.sym} 1180 2250 0 0 {name=l292 lab=vnc}
C {lab_pin.sym} 1220 2280 0 0 {name=l293 lab=im}
C {lab_pin.sym} 1220 2250 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2250 0 0 {name=MNS L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one finger, 23 na to the integrator} 1540 2200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2220 0 0 {name=l295 lab=im}
C {lab_pin.sym} 1480 2250 0 0 {name=l296 lab=vnu}
C {lab_pin.sym} 1520 2280 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1520 2250 0 0 {name=l298 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2250 0 0 {name=MNF L=16 W=67 nf=67 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {67 more fingers, fast corner above 3.5 khz} 1840 2200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2220 0 0 {name=l299 lab=im}
C {lab_pin.sym} 1780 2250 0 0 {name=l300 lab=vnu}
C {lab_pin.sym} 1820 2280 0 0 {name=l301 lab=fs}
C {lab_pin.sym} 1820 2250 0 0 {name=l302 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2250 0 0 {name=MSF L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast mode switch} 2140 2200 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2220 0 0 {name=l303 lab=fs}
C {lab_pin.sym} 2080 2250 0 0 {name=l304 lab=settle_hi}
C {lab_pin.sym} 2120 2280 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 2120 2250 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2500 0 0 {name=MB4 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {0.5 ua unit} 40 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2470 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} -20 2500 0 0 {name=l308 lab=vbp}
C {lab_pin.sym} 20 2530 0 0 {name=l309 lab=mid_ref}
C {lab_pin.sym} 20 2500 0 0 {name=l310 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2500 0 0 {name=MRP L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half a replica finger on x_p, so mid follows the lead level and not vref06} 340 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2470 0 0 {name=l311 lab=mid_ref}
C {lab_pin.sym} 280 2500 0 0 {name=l312 lab=x_p}
C {lab_pin.sym} 320 2530 0 0 {name=l313 lab=rd}
C {lab_pin.sym} 320 2500 0 0 {name=l314 lab=mid_ref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2500 0 0 {name=MRC L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half a cascode finger, holds rd near dp} 640 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2470 0 0 {name=l315 lab=rd}
C {lab_pin.sym} 580 2500 0 0 {name=l316 lab=vcp}
C {lab_pin.sym} 620 2530 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 620 2500 0 0 {name=l318 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2500 0 0 {name=MRN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {other half on x_n} 940 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2470 0 0 {name=l401 lab=mid_ref}
C {lab_pin.sym} 880 2500 0 0 {name=l402 lab=x_n}
C {lab_pin.sym} 920 2530 0 0 {name=l403 lab=rd}
C {lab_pin.sym} 920 2500 0 0 {name=l404 lab=mid_ref}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2500 0 0 {name=MCN L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode gates at vss in band high} 1240 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2470 0 0 {name=l405 lab=vcp}
C {lab_pin.sym} 1180 2500 0 0 {name=l406 lab=band_hi}
C {lab_pin.sym} 1220 2530 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 1220 2500 0 0 {name=l408 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2500 0 0 {name=MOFF1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls vbn down in band low} 1540 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2470 0 0 {name=l327 lab=vbn}
C {lab_pin.sym} 1480 2500 0 0 {name=l328 lab=band_lo}
C {lab_pin.sym} 1520 2530 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 1520 2500 0 0 {name=l330 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2500 0 0 {name=MOFF2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls vcn down in band low} 1840 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2470 0 0 {name=l331 lab=vcn}
C {lab_pin.sym} 1780 2500 0 0 {name=l332 lab=band_lo}
C {lab_pin.sym} 1820 2530 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 1820 2500 0 0 {name=l334 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2500 0 0 {name=MOFF3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls vnu down in band low} 2140 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2470 0 0 {name=l335 lab=vnu}
C {lab_pin.sym} 2080 2500 0 0 {name=l336 lab=band_lo}
C {lab_pin.sym} 2120 2530 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 2120 2500 0 0 {name=l338 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2750 0 0 {name=MOFF4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls vnc down in band low} 40 2700 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2720 0 0 {name=l339 lab=vnc}
C {lab_pin.sym} -20 2750 0 0 {name=l340 lab=band_lo}
C {lab_pin.sym} 20 2780 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 20 2750 0 0 {name=l342 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2750 0 0 {name=MOFF5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {turns the pmos cascodes off in band low} 340 2700 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2720 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 280 2750 0 0 {name=l344 lab=band_hi}
C {lab_pin.sym} 320 2780 0 0 {name=l345 lab=vcp}
C {lab_pin.sym} 320 2750 0 0 {name=l346 lab=vdd}
C {capa.sym} 600 2750 0 0 {name=Cw_vbp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2720 0 0 {name=l347 lab=vbp}
C {lab_pin.sym} 600 2780 0 0 {name=l348 lab=vss}
C {capa.sym} 900 2750 0 0 {name=Cw_s_p m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 2720 0 0 {name=l349 lab=s_p}
C {lab_pin.sym} 900 2780 0 0 {name=l350 lab=vss}
C {capa.sym} 1200 2750 0 0 {name=Cw_s_n m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 2720 0 0 {name=l351 lab=s_n}
C {lab_pin.sym} 1200 2780 0 0 {name=l352 lab=vss}
C {capa.sym} 1500 2750 0 0 {name=Cw_dp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 2720 0 0 {name=l353 lab=dp}
C {lab_pin.sym} 1500 2780 0 0 {name=l354 lab=vss}
C {capa.sym} 1800 2750 0 0 {name=Cw_dn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2720 0 0 {name=l355 lab=dn}
C {lab_pin.sym} 1800 2780 0 0 {name=l356 lab=vss}
C {capa.sym} 2100 2750 0 0 {name=Cw_ns_p m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 2720 0 0 {name=l357 lab=ns_p}
C {lab_pin.sym} 2100 2780 0 0 {name=l358 lab=vss}
C {capa.sym} 0 3000 0 0 {name=Cw_ns_n m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2970 0 0 {name=l359 lab=ns_n}
C {lab_pin.sym} 0 3030 0 0 {name=l360 lab=vss}
C {capa.sym} 300 3000 0 0 {name=Cw_rs_p m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2970 0 0 {name=l361 lab=rs_p}
C {lab_pin.sym} 300 3030 0 0 {name=l362 lab=vss}
C {capa.sym} 600 3000 0 0 {name=Cw_rs_n m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2970 0 0 {name=l363 lab=rs_n}
C {lab_pin.sym} 600 3030 0 0 {name=l364 lab=vss}
C {capa.sym} 900 3000 0 0 {name=Cw_vbn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 2970 0 0 {name=l365 lab=vbn}
C {lab_pin.sym} 900 3030 0 0 {name=l366 lab=vss}
C {capa.sym} 1200 3000 0 0 {name=Cw_rsd m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 2970 0 0 {name=l367 lab=rsd}
C {lab_pin.sym} 1200 3030 0 0 {name=l368 lab=vss}
C {capa.sym} 1500 3000 0 0 {name=Cw_vcn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 2970 0 0 {name=l369 lab=vcn}
C {lab_pin.sym} 1500 3030 0 0 {name=l370 lab=vss}
C {capa.sym} 1800 3000 0 0 {name=Cw_cb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2970 0 0 {name=l371 lab=cb}
C {lab_pin.sym} 1800 3030 0 0 {name=l372 lab=vss}
C {capa.sym} 2100 3000 0 0 {name=Cw_vnc m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 2970 0 0 {name=l373 lab=vnc}
C {lab_pin.sym} 2100 3030 0 0 {name=l374 lab=vss}
C {capa.sym} 0 3250 0 0 {name=Cw_vnu m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3220 0 0 {name=l375 lab=vnu}
C {lab_pin.sym} 0 3280 0 0 {name=l376 lab=vss}
C {capa.sym} 300 3250 0 0 {name=Cw_im m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 3220 0 0 {name=l377 lab=im}
C {lab_pin.sym} 300 3280 0 0 {name=l378 lab=vss}
C {capa.sym} 600 3250 0 0 {name=Cw_fs m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 3220 0 0 {name=l379 lab=fs}
C {lab_pin.sym} 600 3280 0 0 {name=l380 lab=vss}
C {capa.sym} 900 3250 0 0 {name=Cw_rd m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 3220 0 0 {name=l381 lab=rd}
C {lab_pin.sym} 900 3280 0 0 {name=l382 lab=vss}
C {capa.sym} 1200 3250 0 0 {name=Cw_vcp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 3220 0 0 {name=l383 lab=vcp}
C {lab_pin.sym} 1200 3280 0 0 {name=l384 lab=vss}
C {capa.sym} 1500 3250 0 0 {name=Cw_rd1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 3220 0 0 {name=l385 lab=rd1}
C {lab_pin.sym} 1500 3280 0 0 {name=l386 lab=vss}
C {capa.sym} 1800 3250 0 0 {name=Cw_rd2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 3220 0 0 {name=l387 lab=rd2}
C {lab_pin.sym} 1800 3280 0 0 {name=l388 lab=vss}
C {capa.sym} 0 3500 0 0 {name=Cw_rd4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3470 0 0 {name=l391 lab=rd4}
C {lab_pin.sym} 0 3530 0 0 {name=l392 lab=vss}
C {capa.sym} 300 3500 0 0 {name=Cw_rd5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 3470 0 0 {name=l417 lab=rd5}
C {lab_pin.sym} 300 3530 0 0 {name=l418 lab=vss}
