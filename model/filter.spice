* Wesbiq filter built from model OTAs, with the macro's pins
* Every value is a parameter that the model bench sets from the block runs at
* the same corner and code. The DAC, the decode and the test path are left
* out, so the fine, coarse, precharge and pd pins drive nothing.

.param gm_int=70u imax_int=7u rout_int=3meg tau_int=0 cin_int=0 cout_int=0
.param gm_qtr=17.5u imax_qtr=1.75u rout_qtr=12meg tau_qtr=0 cin_qtr=0 cout_qtr=0
.param c_array=40p r_array=1 c_wire_bp=0 c_wire_lp=0 vout0=0.6

.model ota_integrator_model wesbiq_ota gm={gm_int} imax={imax_int} rout={rout_int} tau={tau_int}
+ cin={cin_int} cout={cout_int} vout0={vout0}
.model ota_quarter_model wesbiq_ota gm={gm_qtr} imax={imax_qtr} rout={rout_qtr} tau={tau_qtr}
+ cin={cin_qtr} cout={cout_qtr} vout0={vout0}

.subckt wesbiq vdd vss vin vout vref iref coarse0 coarse1 coarse2 coarse3 coarse4
+ fine0 fine1 fine2 atb_in_en atb_out_en atb_in atb_out precharge pd

* filter core, wired as the macro
ninput vin vref vout vss ota_quarter_model
ndamp vref vout vout vss ota_quarter_model
nint1 vref lp vout vss ota_integrator_model
nint2 vout vref lp vss ota_integrator_model

* arrays at the trimmed state: capacitance with its switch path in series
c1 vout bottom1 {c_array}
r1 bottom1 vss {r_array}
c2 lp bottom2 {c_array}
r2 bottom2 vss {r_array}

* the macro's wire loads
cwire_bp vout vss {c_wire_bp}
cwire_lp lp vss {c_wire_lp}

* the reference current's pin, which the DAC would take
riref iref vss 100k
.ends wesbiq
