* top netlist case: no wire load on lp
.subckt top vout lp vss
xwire_bp vout vss cparasitic c=60f
.ends top
