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
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 -80 -60 -100 -60 {}
L 4 -80 -40 -100 -40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=vcm_raw dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=vref_raw dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ib_ina dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=ib_gain dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ib_buf dir=out}
B 5 97.5 37.5 102.5 42.5 {name=ib_ref dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ib_servo dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ib_ctl dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ib_vcm dir=out}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {vcm_raw} 75 -66 0 1 0.15 0.15 {}
T {vref_raw} 75 -46 0 1 0.15 0.15 {}
T {ib_ina} 75 -26 0 1 0.15 0.15 {}
T {ib_gain} 75 -6 0 1 0.15 0.15 {}
T {ib_buf} 75 14 0 1 0.15 0.15 {}
T {ib_ref} 75 34 0 1 0.15 0.15 {}
T {ib_servo} 75 54 0 1 0.15 0.15 {}
T {ib_ctl} -75 -66 0 0 0.15 0.15 {}
T {ib_vcm} -75 -46 0 0 0.15 0.15 {}
