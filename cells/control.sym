v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -40 -160 -40 -140 {}
L 4 -40 160 -40 140 {}
L 4 -100 -80 -80 -80 {}
L 4 100 -120 80 -120 {}
L 4 100 -100 80 -100 {}
L 4 100 -80 80 -80 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 80 0 100 0 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=settle dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=band dir=in}
B 5 -42.5 -162.5 -37.5 -157.5 {name=vdd dir=inout}
B 5 -42.5 157.5 -37.5 162.5 {name=vss dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ib dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=settle_hi dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=settle_lo dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=release_hi dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=release_lo dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=band_hi dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=band_lo dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=ramp dir=out}
T {settle} -75 -126 0 0 0.12 0.12 {}
T {band} -75 -106 0 0 0.12 0.12 {}
T {vdd} -37 -135 0 0 0.12 0.12 {}
T {vss} -37 125 0 0 0.12 0.12 {}
T {ib} -75 -86 0 0 0.12 0.12 {}
T {settle_hi} 75 -126 0 1 0.12 0.12 {}
T {settle_lo} 75 -106 0 1 0.12 0.12 {}
T {release_hi} 75 -86 0 1 0.12 0.12 {}
T {release_lo} 75 -66 0 1 0.12 0.12 {}
T {band_hi} 75 -46 0 1 0.12 0.12 {}
T {band_lo} 75 -26 0 1 0.12 0.12 {}
T {ramp} 75 -6 0 1 0.12 0.12 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 165 0 0 0.2 0.2 {}
