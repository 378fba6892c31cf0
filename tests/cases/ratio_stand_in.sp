* Stand-ins for the ratio bench: OTAs as transconductors of known Gm
.param gm_int=70u gm_qtr=17.5u

.subckt ota_integrator inp inn out vbn vdd vss
gout vss out inp inn {gm_int}
rvbn vbn vss 1meg
.ends

.subckt ota_quarter inp inn out vbn vdd vss
gout vss out inp inn {gm_qtr}
rvbn vbn vss 1meg
.ends

.subckt bias_dac iref fine0 fine1 fine2 dac_on dac_on_b vbn vdd vss
rref iref vss 100k
rvbn vbn vss 100k
.ends
