v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=xp}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=xn}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=ref}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RG W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
T {r_g, one unit} 40 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=xp}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=xn}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=ref}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=RF1 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
T {r_f, ten units of r_g} 140 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -30 0 0 {name=l4 lab=out}
C {lab_pin.sym} 100 30 0 0 {name=l5 lab=f1}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=ref}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RF2 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=f1}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=f2}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=ref}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RF3 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l10 lab=f2}
C {lab_pin.sym} 300 30 0 0 {name=l11 lab=f3}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=ref}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RF4 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=f3}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=f4}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=ref}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RF5 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l16 lab=f4}
C {lab_pin.sym} 500 30 0 0 {name=l17 lab=f5}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=ref}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RF6 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l19 lab=f5}
C {lab_pin.sym} 600 30 0 0 {name=l20 lab=f6}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=ref}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RF7 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l22 lab=f6}
C {lab_pin.sym} 700 30 0 0 {name=l23 lab=f7}
C {lab_pin.sym} 680 0 0 0 {name=l24 lab=ref}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RF8 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=f7}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=f8}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=ref}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RF9 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l28 lab=f8}
C {lab_pin.sym} 900 30 0 0 {name=l29 lab=f9}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=ref}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RF10 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l31 lab=f9}
C {lab_pin.sym} 1000 30 0 0 {name=l32 lab=ref}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=ref}
