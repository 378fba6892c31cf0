* a deck that names a model no file defines
vsignal signal 0 dc 0 ac 1
xbroken signal 0 nokit_resistor
.end
