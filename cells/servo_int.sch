v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=sense}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=vref06}
C {opin.sym} -600 -340 0 0 {name=p3 lab=int_p}
C {opin.sym} -600 -320 0 0 {name=p4 lab=int_n}
C {ipin.sym} -600 -300 0 0 {name=p5 lab=mid}
C {ipin.sym} -600 -280 0 0 {name=p6 lab=mid_ref}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=ib_int}
C {iopin.sym} -600 -240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p9 lab=vss}
C {ipin.sym} -600 -200 0 0 {name=p10 lab=band_hi}
C {ipin.sym} -600 -180 0 0 {name=p11 lab=band_lo}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDI L=16 W=14 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {takes 23 na, or 1.1 ua in fast mode} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_int}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ib_int}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPUI L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long, leaks little on a 23 na node} 340 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=band_hi}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=ib_int}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MTXC L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the drain of MTX at vnb} 640 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=pt}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vnbc}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=tx}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MTX L=20 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail follows the loads through vnb, so a mode change keeps them balanced} 940 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=tx}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vnb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPT L=16 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail diode, 0.2 of the tail a finger} 1240 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pt}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=pt}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MTI L=16 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail, equal to the current in vnb, g_m1 about 40 ns at tt} 1540 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pt}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=ti}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MI1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak inversion, w/l of 1 keeps ti high for the swing} 1840 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=ti}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=sense}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=int_n}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MI2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to MI1} 2140 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=ti}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=vref06}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=int_p}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MI3 L=20 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fixed load, 0.4 of the tail, 320 um2 for flicker} 40 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=int_n}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=vnb}
C {lab_pin.sym} 20 280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MI4 L=20 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to MI3} 340 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 220 0 0 {name=l37 lab=int_p}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=vnb}
C {lab_pin.sym} 320 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MI5 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cmfb part of the load, 0.1 of the tail} 640 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 220 0 0 {name=l41 lab=int_n}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=vfb}
C {lab_pin.sym} 620 280 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MI6 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to MI5} 940 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 220 0 0 {name=l45 lab=int_p}
C {lab_pin.sym} 880 250 0 0 {name=l46 lab=vfb}
C {lab_pin.sym} 920 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MFDC L=2 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode diode for MTXC} 1240 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 220 0 0 {name=l49 lab=vnbc}
C {lab_pin.sym} 1180 250 0 0 {name=l50 lab=vnbc}
C {lab_pin.sym} 1220 280 0 0 {name=l51 lab=vnb}
C {lab_pin.sym} 1220 250 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MFD L=20 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {takes a copy of the tail current} 1540 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 220 0 0 {name=l53 lab=vnb}
C {lab_pin.sym} 1480 250 0 0 {name=l54 lab=vnb}
C {lab_pin.sym} 1520 280 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 250 0 0 {name=MT2 L=16 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {sets the tail current into vnb} 1840 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 220 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 250 0 0 {name=l58 lab=ib_int}
C {lab_pin.sym} 1820 280 0 0 {name=l59 lab=vnbc}
C {lab_pin.sym} 1820 250 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=MFT L=20 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cmfb tail, 0.4 of the pair tail} 2140 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 220 0 0 {name=l61 lab=tf}
C {lab_pin.sym} 2080 250 0 0 {name=l62 lab=vnb}
C {lab_pin.sym} 2120 280 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2120 250 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MF5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {senses the tap of r_d, linear in the pair currents} 40 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=fa}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=mid}
C {lab_pin.sym} 20 530 0 0 {name=l67 lab=tf}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MF6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica level from servo_out, int common mode settles near the lead level} 340 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 470 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l70 lab=mid_ref}
C {lab_pin.sym} 320 530 0 0 {name=l71 lab=tf}
C {lab_pin.sym} 320 500 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MF7 L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cmfb mirror} 640 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 470 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l74 lab=fa}
C {lab_pin.sym} 620 530 0 0 {name=l75 lab=fa}
C {lab_pin.sym} 620 500 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=MF8 L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to MF7} 940 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 470 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l78 lab=fa}
C {lab_pin.sym} 920 530 0 0 {name=l79 lab=vfb}
C {lab_pin.sym} 920 500 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MF9 L=20 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two cmfb load units, small gates keep the vfb pole fast} 1240 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 470 0 0 {name=l81 lab=vfb}
C {lab_pin.sym} 1180 500 0 0 {name=l82 lab=vfb}
C {lab_pin.sym} 1220 530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=CI1 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {c_int, 52 units of 1.53 pf, floating between the outputs} 1540 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 470 0 0 {name=l85 lab=int_p}
C {lab_pin.sym} 1500 530 0 0 {name=l86 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=CI2 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l87 lab=int_n}
C {lab_pin.sym} 1800 530 0 0 {name=l88 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 500 0 0 {name=CI3 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l89 lab=int_p}
C {lab_pin.sym} 2100 530 0 0 {name=l90 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=CI4 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l91 lab=int_n}
C {lab_pin.sym} 0 780 0 0 {name=l92 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 750 0 0 {name=CI5 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l93 lab=int_p}
C {lab_pin.sym} 300 780 0 0 {name=l94 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 750 0 0 {name=CI6 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l95 lab=int_n}
C {lab_pin.sym} 600 780 0 0 {name=l96 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 750 0 0 {name=CI7 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l97 lab=int_p}
C {lab_pin.sym} 900 780 0 0 {name=l98 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 750 0 0 {name=CI8 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l99 lab=int_n}
C {lab_pin.sym} 1200 780 0 0 {name=l100 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 750 0 0 {name=CI9 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 720 0 0 {name=l101 lab=int_p}
C {lab_pin.sym} 1500 780 0 0 {name=l102 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 750 0 0 {name=CI10 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 720 0 0 {name=l103 lab=int_n}
C {lab_pin.sym} 1800 780 0 0 {name=l104 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 750 0 0 {name=CI11 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 720 0 0 {name=l105 lab=int_p}
C {lab_pin.sym} 2100 780 0 0 {name=l106 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CI12 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l107 lab=int_n}
C {lab_pin.sym} 0 1030 0 0 {name=l108 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CI13 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l109 lab=int_p}
C {lab_pin.sym} 300 1030 0 0 {name=l110 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CI14 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l111 lab=int_n}
C {lab_pin.sym} 600 1030 0 0 {name=l112 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=CI15 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l113 lab=int_p}
C {lab_pin.sym} 900 1030 0 0 {name=l114 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CI16 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l115 lab=int_n}
C {lab_pin.sym} 1200 1030 0 0 {name=l116 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=CI17 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l117 lab=int_p}
C {lab_pin.sym} 1500 1030 0 0 {name=l118 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=CI18 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l119 lab=int_n}
C {lab_pin.sym} 1800 1030 0 0 {name=l120 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1000 0 0 {name=CI19 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l121 lab=int_p}
C {lab_pin.sym} 2100 1030 0 0 {name=l122 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1250 0 0 {name=CI20 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l123 lab=int_n}
C {lab_pin.sym} 0 1280 0 0 {name=l124 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1250 0 0 {name=CI21 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 1220 0 0 {name=l125 lab=int_p}
C {lab_pin.sym} 300 1280 0 0 {name=l126 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1250 0 0 {name=CI22 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=l127 lab=int_n}
C {lab_pin.sym} 600 1280 0 0 {name=l128 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1250 0 0 {name=CI23 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 1220 0 0 {name=l129 lab=int_p}
C {lab_pin.sym} 900 1280 0 0 {name=l130 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1250 0 0 {name=CI24 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=l131 lab=int_n}
C {lab_pin.sym} 1200 1280 0 0 {name=l132 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1250 0 0 {name=CI25 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=l133 lab=int_p}
C {lab_pin.sym} 1500 1280 0 0 {name=l134 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1250 0 0 {name=CI26 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 0 {name=l135 lab=int_n}
C {lab_pin.sym} 1800 1280 0 0 {name=l136 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1250 0 0 {name=CI27 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 1220 0 0 {name=l137 lab=int_p}
C {lab_pin.sym} 2100 1280 0 0 {name=l138 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CI28 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l139 lab=int_n}
C {lab_pin.sym} 0 1530 0 0 {name=l140 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1500 0 0 {name=CI29 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l141 lab=int_p}
C {lab_pin.sym} 300 1530 0 0 {name=l142 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=CI30 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l143 lab=int_n}
C {lab_pin.sym} 600 1530 0 0 {name=l144 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1500 0 0 {name=CI31 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l145 lab=int_p}
C {lab_pin.sym} 900 1530 0 0 {name=l146 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CI32 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l147 lab=int_n}
C {lab_pin.sym} 1200 1530 0 0 {name=l148 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1500 0 0 {name=CI33 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l149 lab=int_p}
C {lab_pin.sym} 1500 1530 0 0 {name=l150 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1500 0 0 {name=CI34 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=l151 lab=int_n}
C {lab_pin.sym} 1800 1530 0 0 {name=l152 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1500 0 0 {name=CI35 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l153 lab=int_p}
C {lab_pin.sym} 2100 1530 0 0 {name=l154 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2500 0 0 {name=CI36 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l203 lab=int_n}
C {lab_pin.sym} 0 2530 0 0 {name=l204 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2500 0 0 {name=CI37 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 2470 0 0 {name=l205 lab=int_p}
C {lab_pin.sym} 300 2530 0 0 {name=l206 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2500 0 0 {name=CI38 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 2470 0 0 {name=l207 lab=int_n}
C {lab_pin.sym} 600 2530 0 0 {name=l208 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2500 0 0 {name=CI39 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 2470 0 0 {name=l209 lab=int_p}
C {lab_pin.sym} 900 2530 0 0 {name=l210 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2500 0 0 {name=CI40 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 0 {name=l211 lab=int_n}
C {lab_pin.sym} 1200 2530 0 0 {name=l212 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2500 0 0 {name=CI41 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 2470 0 0 {name=l213 lab=int_p}
C {lab_pin.sym} 1500 2530 0 0 {name=l214 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2500 0 0 {name=CI42 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 2470 0 0 {name=l215 lab=int_n}
C {lab_pin.sym} 1800 2530 0 0 {name=l216 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2500 0 0 {name=CI43 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 2470 0 0 {name=l217 lab=int_p}
C {lab_pin.sym} 2100 2530 0 0 {name=l218 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2750 0 0 {name=CI44 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2720 0 0 {name=l219 lab=int_n}
C {lab_pin.sym} 0 2780 0 0 {name=l220 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2750 0 0 {name=CI45 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 2720 0 0 {name=l221 lab=int_p}
C {lab_pin.sym} 300 2780 0 0 {name=l222 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2750 0 0 {name=CI46 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 2720 0 0 {name=l223 lab=int_n}
C {lab_pin.sym} 600 2780 0 0 {name=l224 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2750 0 0 {name=CI47 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 2720 0 0 {name=l225 lab=int_p}
C {lab_pin.sym} 900 2780 0 0 {name=l226 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2750 0 0 {name=CI48 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 2720 0 0 {name=l227 lab=int_n}
C {lab_pin.sym} 1200 2780 0 0 {name=l228 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2750 0 0 {name=CI49 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 2720 0 0 {name=l229 lab=int_p}
C {lab_pin.sym} 1500 2780 0 0 {name=l230 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2750 0 0 {name=CI50 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 2720 0 0 {name=l231 lab=int_n}
C {lab_pin.sym} 1800 2780 0 0 {name=l232 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2750 0 0 {name=CI51 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 2720 0 0 {name=l233 lab=int_p}
C {lab_pin.sym} 2100 2780 0 0 {name=l234 lab=int_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3000 0 0 {name=CI52 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l235 lab=int_n}
C {lab_pin.sym} 0 3030 0 0 {name=l236 lab=int_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1750 0 0 {name=CCP W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {common-mode cap, dominant pole of the cmfb loop} 40 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1720 0 0 {name=l155 lab=int_p}
C {lab_pin.sym} 0 1780 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1750 0 0 {name=CCN W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {matched to CCP} 340 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 1720 0 0 {name=l157 lab=int_n}
C {lab_pin.sym} 300 1780 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1750 0 0 {name=MOFF6 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the tail off in band low} 640 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1720 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 580 1750 0 0 {name=l160 lab=band_hi}
C {lab_pin.sym} 620 1780 0 0 {name=l161 lab=pt}
C {lab_pin.sym} 620 1750 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1750 0 0 {name=MOFF1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long and narrow, leaks little} 940 1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1720 0 0 {name=l163 lab=int_p}
C {lab_pin.sym} 880 1750 0 0 {name=l164 lab=band_lo}
C {lab_pin.sym} 920 1780 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 920 1750 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=MOFF2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 0 {name=l167 lab=int_n}
C {lab_pin.sym} 1180 1750 0 0 {name=l168 lab=band_lo}
C {lab_pin.sym} 1220 1780 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1220 1750 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=MOFF3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 0 {name=l171 lab=vfb}
C {lab_pin.sym} 1480 1750 0 0 {name=l172 lab=band_lo}
C {lab_pin.sym} 1520 1780 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1520 1750 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1750 0 0 {name=MOFF4 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 0 {name=l175 lab=vnb}
C {lab_pin.sym} 1780 1750 0 0 {name=l176 lab=band_lo}
C {lab_pin.sym} 1820 1780 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1820 1750 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1750 0 0 {name=MOFF5 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1720 0 0 {name=l179 lab=vnbc}
C {lab_pin.sym} 2080 1750 0 0 {name=l180 lab=band_lo}
C {lab_pin.sym} 2120 1780 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 2120 1750 0 0 {name=l182 lab=vss}
C {capa.sym} 0 2000 0 0 {name=Cw_ti m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1970 0 0 {name=l183 lab=ti}
C {lab_pin.sym} 0 2030 0 0 {name=l184 lab=vss}
C {capa.sym} 300 2000 0 0 {name=Cw_pt m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1970 0 0 {name=l185 lab=pt}
C {lab_pin.sym} 300 2030 0 0 {name=l186 lab=vss}
C {capa.sym} 600 2000 0 0 {name=Cw_tx m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1970 0 0 {name=l187 lab=tx}
C {lab_pin.sym} 600 2030 0 0 {name=l188 lab=vss}
C {capa.sym} 900 2000 0 0 {name=Cw_tf m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1970 0 0 {name=l189 lab=tf}
C {lab_pin.sym} 900 2030 0 0 {name=l190 lab=vss}
C {capa.sym} 1200 2000 0 0 {name=Cw_fa m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1970 0 0 {name=l191 lab=fa}
C {lab_pin.sym} 1200 2030 0 0 {name=l192 lab=vss}
C {capa.sym} 1500 2000 0 0 {name=Cw_vfb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1970 0 0 {name=l193 lab=vfb}
C {lab_pin.sym} 1500 2030 0 0 {name=l194 lab=vss}
C {capa.sym} 1800 2000 0 0 {name=Cw_vnb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1970 0 0 {name=l195 lab=vnb}
C {lab_pin.sym} 1800 2030 0 0 {name=l196 lab=vss}
C {capa.sym} 2100 2000 0 0 {name=Cw_vnbc m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 1970 0 0 {name=l197 lab=vnbc}
C {lab_pin.sym} 2100 2030 0 0 {name=l198 lab=vss}
C {capa.sym} 0 2250 0 0 {name=Cw_int_p m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2220 0 0 {name=l199 lab=int_p}
C {lab_pin.sym} 0 2280 0 0 {name=l200 lab=vss}
C {capa.sym} 300 2250 0 0 {name=Cw_int_n m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2220 0 0 {name=l201 lab=int_n}
C {lab_pin.sym} 300 2280 0 0 {name=l202 lab=vss}
