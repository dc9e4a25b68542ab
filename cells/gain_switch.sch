v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=sum}
C {iopin.sym} -800 -380 0 0 {name=p2 lab=out}
C {iopin.sym} -800 -360 0 0 {name=p3 lab=vref06}
C {ipin.sym} -800 -340 0 0 {name=p4 lab=release_hi}
C {ipin.sym} -800 -320 0 0 {name=p5 lab=release_lo}
C {iopin.sym} -800 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -280 0 0 {name=p7 lab=well_a}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSG L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {s_g, short for the least charge, 2.9 kOhm on at slow_cold} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=release_hi}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sum}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vref06}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy, half of s_g, takes back its charge on sum} 340 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=sum}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=release_lo}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=sum}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vref06}
C {sky130_fd_pr/diode.sym} 600 0 0 0 {name=DPW model=diode_pw2nd_05v5 area=42 perim="26 rs_int=0" spiceprefix=X}
T {p-well on vref06 to the deep n-well on vdd, 6 x 7 um estimate in um2 and um; rs_int=0 as in the kit's esd diodes} 640 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vref06}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MCA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears well_a of fb_pseudo to out while settling, least size} 40 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=well_a}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=release_hi}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=out}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=vref06}
