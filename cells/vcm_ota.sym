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
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ib dir=inout}
T {inp} -75 -66 0 0 0.12 0.12 {}
T {inn} -75 -46 0 0 0.12 0.12 {}
T {out} 75 -66 0 1 0.12 0.12 {}
T {vdd} -37 -75 0 0 0.12 0.12 {}
T {vss} -37 65 0 0 0.12 0.12 {}
T {ib} -75 -26 0 0 0.12 0.12 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
