* top netlist case: wire loads on bp (vout, in two pieces) and lp
.subckt top vout lp vbn vss
xwire_bp vout vss cparasitic c=60f
xwire_bp2 vout vss cparasitic c=15f
xwire_lp lp vss cparasitic c=60f
xwire_vbn vbn vss cparasitic c=40f
.ends top
