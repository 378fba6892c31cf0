* Wesbiq test bus: output loss in test mode, isolation with the bus switches off
.include ../cells/wesbiq.spice
.include include/fixture.sp
.param coarse=4 coarse_start=4 fine=4 fine_start=4

.control
* follower on: loss from vout to atb_out into 20 pF
alterparam out_en=1
alterparam in_en=1
reset
ac lin 3 290k 310k
meas ac out_mag find vm(atb_out) at=300k
meas ac filter_mag find vm(vout) at=300k
let loss_db = -20 * log10(out_mag / filter_mag)
print loss_db

* switches off, filter driven: what reaches the bus lines
alterparam out_en=0
alterparam in_en=0
reset
ac lin 3 290k 310k
meas ac in_bus find vm(atb_in) at=300k
meas ac in_filter find vm(vin) at=300k
meas ac out_bus find vm(atb_out) at=300k
meas ac out_filter find vm(vout) at=300k
* each path is printed under the row's name, so the worse one is judged
let iso_in_db = -20 * log10(in_bus / in_filter)
let iso_out_db = -20 * log10(out_bus / out_filter)
echo iso_filter_to_bus_db = $&iso_in_db
echo iso_filter_to_bus_db = $&iso_out_db

* switches off, bus lines driven from 1 kOhm at vss, vref and vdd
alterparam in_ac=0
alterparam bus_ac=1
alterparam bus_ohms=1k
foreach level 0 1 2
  alterparam bus_select=$level
  reset
  ac lin 3 290k 310k
  meas ac vin_leak find vm(vin) at=300k
  meas ac vout_leak find vm(vout) at=300k
  meas ac bus_drive find vm(atb_in) at=300k
  let iso_vin = -20 * log10(vin_leak / bus_drive)
  let iso_vout = -20 * log10(vout_leak / bus_drive)
  echo iso_bus_to_filter_db = $&iso_vin
  echo iso_bus_to_filter_db = $&iso_vout
end
.endc
.end
