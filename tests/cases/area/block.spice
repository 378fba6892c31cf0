* area estimate test: one of each kit device and a subcell
.subckt block a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XR1 a b vss rppd w=1e-6 l=10e-6 m=1 b=0
xinner a b leaf
.ends
.subckt leaf a b
XC1 a b cap_cmim w=10e-6 l=10e-6 m=1
XM2 a b a a sg13_lv_pmos w=4u l=0.5u ng=2 m=1
.ends
