v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=a dir=inout}
L 4 -80 -60 -60 -60 {}
T {a} -55 -65 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=b dir=inout}
L 4 60 -60 80 -60 {}
T {b} 55 -65 0 1 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=on dir=in}
L 4 -80 -20 -60 -20 {}
T {on} -55 -25 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=on_b dir=in}
L 4 -80 20 -60 20 {}
T {on_b} -55 15 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vref dir=inout}
L 4 -80 60 -60 60 {}
T {vref} -55 55 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 5 -98 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 5 82 0 0 0.2 0.2 {}
T {@symname} -40 105 0 0 0.25 0.25 {}
T {@name} 65 -115 0 0 0.25 0.25 {}
