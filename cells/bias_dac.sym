v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 100 60 100 {}
L 4 -60 -60 -60 100 {}
L 4 60 -60 60 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=iref dir=in}
L 4 -80 -40 -60 -40 {}
T {iref} -55 -45 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=fine0 dir=in}
L 4 -80 0 -60 0 {}
T {fine0} -55 -5 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=fine1 dir=in}
L 4 -80 20 -60 20 {}
T {fine1} -55 15 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=fine2 dir=in}
L 4 -80 40 -60 40 {}
T {fine2} -55 35 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=dac_on dir=in}
L 4 -80 60 -60 60 {}
T {dac_on} -55 55 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=dac_on_b dir=in}
L 4 -80 80 -60 80 {}
T {dac_on_b} -55 75 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbn dir=out}
L 4 60 0 80 0 {}
T {vbn} 55 -5 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 5 102 0 0 0.2 0.2 {}
T {@symname} -40 105 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.25 0.25 {}
