* area estimate test: a device multiplied by m, which the estimate refuses
.subckt block a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2
.ends
