** leaf cell as xschem writes it
.subckt stage a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XR y a vss sky130_fd_pr__res_high_po W=0.69 L=10 mult=1 m=1
.ends
