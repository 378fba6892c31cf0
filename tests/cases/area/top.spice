* area estimate test: a top cell of two blocks, one drawn, and logic
.subckt top a b vdd vss
xleft a b vdd vss block
xright a b vdd vss block
xarray a vss drawn_array
xlogic a b vdd vss glue
xwire a vss cparasitic c=10f
.ends top
