v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=int_p dir=in}
T {int_p} -75 -66 0 0 0.12 0.12 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=int_n dir=in}
T {int_n} -75 -46 0 0 0.12 0.12 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=x_p dir=inout}
T {x_p} -75 -26 0 0 0.12 0.12 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=x_n dir=inout}
T {x_n} -75 -6 0 0 0.12 0.12 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=mid dir=out}
T {mid} -75 14 0 0 0.12 0.12 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=mid_ref dir=out}
T {mid_ref} -75 34 0 0 0.12 0.12 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ib_int dir=inout}
T {ib_int} -75 54 0 0 0.12 0.12 {}
L 4 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
T {vdd} 75 -66 0 1 0.12 0.12 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
T {vss} 75 -46 0 1 0.12 0.12 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ib dir=inout}
T {ib} 75 -26 0 1 0.12 0.12 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=settle_hi dir=in}
T {settle_hi} 75 -6 0 1 0.12 0.12 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=band_hi dir=in}
T {band_hi} 75 14 0 1 0.12 0.12 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=band_lo dir=in}
T {band_lo} 75 34 0 1 0.12 0.12 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
