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
L 4 -100 -40 -80 -40 {}
L 4 100 -60 80 -60 {}
L 4 -40 -100 -40 -80 {}
L 4 -40 100 -40 80 {}
L 4 0 100 0 80 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vref06 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=ref_in dir=inout}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=ib dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=settle_lo dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=release_hi dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=release_lo dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ramp dir=in}
T {in} -75 -66 0 0 0.12 0.12 {}
T {vref06} -75 -46 0 0 0.12 0.12 {}
T {ref_in} 75 -66 0 1 0.12 0.12 {}
T {vdd} -37 -75 0 0 0.12 0.12 {}
T {vss} -37 65 0 0 0.12 0.12 {}
T {ib} 3 65 0 0 0.12 0.12 {}
T {settle_lo} -75 -6 0 0 0.12 0.12 {}
T {release_hi} -75 14 0 0 0.12 0.12 {}
T {release_lo} -75 34 0 0 0.12 0.12 {}
T {ramp} -75 54 0 0 0.12 0.12 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
