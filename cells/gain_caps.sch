v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=sum}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cf W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {feedback unit, centre of the array} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sum}
T {C_in 53 units around C_f, 100 fF each, three over 50 centre the channel gain at 60 dB} 0 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cin1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=in}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 200 0 0 {name=Cin2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 170 0 0 {name=l5 lab=in}
C {lab_pin.sym} 150 230 0 0 {name=l6 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=Cin3 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l7 lab=in}
C {lab_pin.sym} 300 230 0 0 {name=l8 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 200 0 0 {name=Cin4 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 170 0 0 {name=l9 lab=in}
C {lab_pin.sym} 450 230 0 0 {name=l10 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=Cin5 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l11 lab=in}
C {lab_pin.sym} 600 230 0 0 {name=l12 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 200 0 0 {name=Cin6 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 750 170 0 0 {name=l13 lab=in}
C {lab_pin.sym} 750 230 0 0 {name=l14 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=Cin7 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l15 lab=in}
C {lab_pin.sym} 900 230 0 0 {name=l16 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 200 0 0 {name=Cin8 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1050 170 0 0 {name=l17 lab=in}
C {lab_pin.sym} 1050 230 0 0 {name=l18 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=Cin9 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l19 lab=in}
C {lab_pin.sym} 1200 230 0 0 {name=l20 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 200 0 0 {name=Cin10 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1350 170 0 0 {name=l21 lab=in}
C {lab_pin.sym} 1350 230 0 0 {name=l22 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 350 0 0 {name=Cin11 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l23 lab=in}
C {lab_pin.sym} 0 380 0 0 {name=l24 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 350 0 0 {name=Cin12 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 320 0 0 {name=l25 lab=in}
C {lab_pin.sym} 150 380 0 0 {name=l26 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 350 0 0 {name=Cin13 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 320 0 0 {name=l27 lab=in}
C {lab_pin.sym} 300 380 0 0 {name=l28 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 350 0 0 {name=Cin14 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 320 0 0 {name=l29 lab=in}
C {lab_pin.sym} 450 380 0 0 {name=l30 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 350 0 0 {name=Cin15 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 320 0 0 {name=l31 lab=in}
C {lab_pin.sym} 600 380 0 0 {name=l32 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 350 0 0 {name=Cin16 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 750 320 0 0 {name=l33 lab=in}
C {lab_pin.sym} 750 380 0 0 {name=l34 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 350 0 0 {name=Cin17 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 320 0 0 {name=l35 lab=in}
C {lab_pin.sym} 900 380 0 0 {name=l36 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 350 0 0 {name=Cin18 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1050 320 0 0 {name=l37 lab=in}
C {lab_pin.sym} 1050 380 0 0 {name=l38 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 350 0 0 {name=Cin19 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 320 0 0 {name=l39 lab=in}
C {lab_pin.sym} 1200 380 0 0 {name=l40 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 350 0 0 {name=Cin20 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1350 320 0 0 {name=l41 lab=in}
C {lab_pin.sym} 1350 380 0 0 {name=l42 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=Cin21 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l43 lab=in}
C {lab_pin.sym} 0 530 0 0 {name=l44 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 500 0 0 {name=Cin22 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 470 0 0 {name=l45 lab=in}
C {lab_pin.sym} 150 530 0 0 {name=l46 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=Cin23 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l47 lab=in}
C {lab_pin.sym} 300 530 0 0 {name=l48 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 500 0 0 {name=Cin24 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 470 0 0 {name=l49 lab=in}
C {lab_pin.sym} 450 530 0 0 {name=l50 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=Cin25 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l51 lab=in}
C {lab_pin.sym} 600 530 0 0 {name=l52 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 500 0 0 {name=Cin26 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 750 470 0 0 {name=l53 lab=in}
C {lab_pin.sym} 750 530 0 0 {name=l54 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=Cin27 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l55 lab=in}
C {lab_pin.sym} 900 530 0 0 {name=l56 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 500 0 0 {name=Cin28 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1050 470 0 0 {name=l57 lab=in}
C {lab_pin.sym} 1050 530 0 0 {name=l58 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=Cin29 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l59 lab=in}
C {lab_pin.sym} 1200 530 0 0 {name=l60 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 500 0 0 {name=Cin30 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1350 470 0 0 {name=l61 lab=in}
C {lab_pin.sym} 1350 530 0 0 {name=l62 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=Cin31 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 620 0 0 {name=l63 lab=in}
C {lab_pin.sym} 0 680 0 0 {name=l64 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 650 0 0 {name=Cin32 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 620 0 0 {name=l65 lab=in}
C {lab_pin.sym} 150 680 0 0 {name=l66 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 650 0 0 {name=Cin33 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 620 0 0 {name=l67 lab=in}
C {lab_pin.sym} 300 680 0 0 {name=l68 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 650 0 0 {name=Cin34 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 620 0 0 {name=l69 lab=in}
C {lab_pin.sym} 450 680 0 0 {name=l70 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 650 0 0 {name=Cin35 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 620 0 0 {name=l71 lab=in}
C {lab_pin.sym} 600 680 0 0 {name=l72 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 650 0 0 {name=Cin36 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 750 620 0 0 {name=l73 lab=in}
C {lab_pin.sym} 750 680 0 0 {name=l74 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 650 0 0 {name=Cin37 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 620 0 0 {name=l75 lab=in}
C {lab_pin.sym} 900 680 0 0 {name=l76 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 650 0 0 {name=Cin38 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1050 620 0 0 {name=l77 lab=in}
C {lab_pin.sym} 1050 680 0 0 {name=l78 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 650 0 0 {name=Cin39 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 620 0 0 {name=l79 lab=in}
C {lab_pin.sym} 1200 680 0 0 {name=l80 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 650 0 0 {name=Cin40 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1350 620 0 0 {name=l81 lab=in}
C {lab_pin.sym} 1350 680 0 0 {name=l82 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Cin41 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l83 lab=in}
C {lab_pin.sym} 0 830 0 0 {name=l84 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 800 0 0 {name=Cin42 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 770 0 0 {name=l85 lab=in}
C {lab_pin.sym} 150 830 0 0 {name=l86 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=Cin43 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l87 lab=in}
C {lab_pin.sym} 300 830 0 0 {name=l88 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 800 0 0 {name=Cin44 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 770 0 0 {name=l89 lab=in}
C {lab_pin.sym} 450 830 0 0 {name=l90 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=Cin45 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l91 lab=in}
C {lab_pin.sym} 600 830 0 0 {name=l92 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 800 0 0 {name=Cin46 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 750 770 0 0 {name=l93 lab=in}
C {lab_pin.sym} 750 830 0 0 {name=l94 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=Cin47 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l95 lab=in}
C {lab_pin.sym} 900 830 0 0 {name=l96 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 800 0 0 {name=Cin48 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1050 770 0 0 {name=l97 lab=in}
C {lab_pin.sym} 1050 830 0 0 {name=l98 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=Cin49 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l99 lab=in}
C {lab_pin.sym} 1200 830 0 0 {name=l100 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 800 0 0 {name=Cin50 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1350 770 0 0 {name=l101 lab=in}
C {lab_pin.sym} 1350 830 0 0 {name=l102 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 950 0 0 {name=Cin51 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 920 0 0 {name=l103 lab=in}
C {lab_pin.sym} 0 980 0 0 {name=l104 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 950 0 0 {name=Cin52 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 920 0 0 {name=l105 lab=in}
C {lab_pin.sym} 150 980 0 0 {name=l106 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 950 0 0 {name=Cin53 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 920 0 0 {name=l107 lab=in}
C {lab_pin.sym} 300 980 0 0 {name=l108 lab=sum}
