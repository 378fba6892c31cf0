* Wesbiq supply current in normal mode, test path off, fine code 7
.include ../cells/wesbiq.spice
.include include/fixture.sp
.param coarse=4 coarse_start=4 fine=7 fine_start=7

.control
tran 20n 30u
meas tran idd_average avg i(vsupply) from=20u to=30u
let idd_ua = -idd_average * 1e6
print idd_ua
.endc
.end
