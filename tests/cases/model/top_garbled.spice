* top netlist case: a wire load whose value is not a number
.subckt top vout lp vss
xwire_bp vout vss cparasitic c=60ff
xwire_lp lp vss cparasitic c=60f
.ends top
