v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
L 4 -80 -40 -60 -40 {}
T {inp} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
L 4 -80 -20 -60 -20 {}
T {inn} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=out dir=out}
L 4 60 -30 80 -30 {}
T {out} 55 -36 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbn dir=in}
L 4 -80 20 -60 20 {}
T {vbn} -55 14 0 0 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 4 -48 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 70 0 50 {}
T {vss} 4 36 0 0 0.2 0.2 {}
T {@symname} -40 -4 0 0 0.25 0.25 {}
T {@name} 62 40 0 0 0.2 0.2 {}
