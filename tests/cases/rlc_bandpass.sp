* parallel RLC bandpass driven through a resistor: f0 = 1/(2 pi sqrt(LC)) = 159.155 kHz, Q = R sqrt(C/L) = 4
.param rval=4k
vsignal signal 0 dc 0 ac 1
rsource signal vout {rval}
lres vout 0 1m
cres vout 0 1n
.end
