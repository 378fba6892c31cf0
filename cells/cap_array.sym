v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 420 60 420 {}
L 4 -60 -20 -60 420 {}
L 4 60 -20 60 420 {}
B 5 77.5 -2.5 82.5 2.5 {name=top dir=inout}
L 4 60 0 80 0 {}
T {top} 55 -5 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sw1 dir=in}
L 4 -80 0 -60 0 {}
T {sw1} -55 -5 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=sw2 dir=in}
L 4 -80 20 -60 20 {}
T {sw2} -55 15 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sw3 dir=in}
L 4 -80 40 -60 40 {}
T {sw3} -55 35 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=sw4 dir=in}
L 4 -80 60 -60 60 {}
T {sw4} -55 55 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=sw5 dir=in}
L 4 -80 80 -60 80 {}
T {sw5} -55 75 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=sw6 dir=in}
L 4 -80 100 -60 100 {}
T {sw6} -55 95 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=sw7 dir=in}
L 4 -80 120 -60 120 {}
T {sw7} -55 115 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=sw8 dir=in}
L 4 -80 140 -60 140 {}
T {sw8} -55 135 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=sw9 dir=in}
L 4 -80 160 -60 160 {}
T {sw9} -55 155 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=sw10 dir=in}
L 4 -80 180 -60 180 {}
T {sw10} -55 175 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=sw11 dir=in}
L 4 -80 200 -60 200 {}
T {sw11} -55 195 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=sw12 dir=in}
L 4 -80 220 -60 220 {}
T {sw12} -55 215 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=sw13 dir=in}
L 4 -80 240 -60 240 {}
T {sw13} -55 235 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=sw14 dir=in}
L 4 -80 260 -60 260 {}
T {sw14} -55 255 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=sw15 dir=in}
L 4 -80 280 -60 280 {}
T {sw15} -55 275 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=sw16 dir=in}
L 4 -80 300 -60 300 {}
T {sw16} -55 295 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=sw17 dir=in}
L 4 -80 320 -60 320 {}
T {sw17} -55 315 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=sw18 dir=in}
L 4 -80 340 -60 340 {}
T {sw18} -55 335 0 0 0.2 0.2 {}
B 5 -82.5 357.5 -77.5 362.5 {name=sw19 dir=in}
L 4 -80 360 -60 360 {}
T {sw19} -55 355 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -38 0 0 0.2 0.2 {}
B 5 -2.5 437.5 2.5 442.5 {name=vss dir=inout}
L 4 0 420 0 440 {}
T {vss} 5 422 0 0 0.2 0.2 {}
T {@symname} 0 140 0 0 0.25 0.25 {}
T {@name} 65 -35 0 0 0.25 0.25 {}
