* a deck whose resistor names a parameter that nothing defines
vsignal signal 0 dc 0 ac 1
rsource signal vout {rmissing}
cres vout 0 1n
.end
