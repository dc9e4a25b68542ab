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
L 4 100 -60 80 -60 {}
L 4 -40 100 -40 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -40 -100 -40 -80 {}
L 4 0 100 0 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=sum dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=vref06 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=release_hi dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=release_lo dir=in}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=well_a dir=inout}
T {sum} -75 -66 0 0 0.12 0.12 {}
T {out} 75 -66 0 1 0.12 0.12 {}
T {vref06} -37 65 0 0 0.12 0.12 {}
T {release_hi} -75 -46 0 0 0.12 0.12 {}
T {release_lo} -75 -26 0 0 0.12 0.12 {}
T {vdd} -37 -75 0 0 0.12 0.12 {}
T {well_a} 3 65 0 0 0.12 0.12 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
