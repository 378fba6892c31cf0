* Wesbiq top level

* the integrators are four drawn slices each; the path is from this file
.include ../build/netlist/ota_integrator.spice

.subckt wesbiq vdd vss vin vout vref iref coarse0 coarse1 coarse2 coarse3 coarse4
+ fine0 fine1 fine2 atb_in_en atb_out_en atb_in atb_out precharge pd

* control decode
xctrl coarse0 coarse1 coarse2 coarse3 coarse4 atb_in_en atb_out_en pd
+ sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19
+ tg_on tg_on_b fol_on fol_on_b dac_on dac_on_b vdd vss wesbiq_ctrl

* bias
xdac iref fine0 fine1 fine2 dac_on dac_on_b vbn vdd vss bias_dac

* filter core
* vout is the bandpass node bp; lp is the lowpass node
xinput vin vref vout vbn vdd vss ota_quarter
xdamp vref vout vout vbn vdd vss ota_quarter
xint1 vref lp vout vbn vdd vss ota_integrator
xint2 vout vref lp vbn vdd vss ota_integrator
xc1 vout sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19
+ precharge vref vdd vss cap_array
xc2 lp sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19
+ precharge vref vdd vss cap_array

* test bus
xtgate vin atb_in tg_on tg_on_b vref vdd vss tgate
xfollower vout atb_out fol_on fol_on_b vbn vdd vss follower

* wire loads, estimated
* bp and lp run across both arrays and to four OTAs; vbn to five blocks
xwire_bp vout vss cparasitic c=60f
xwire_lp lp vss cparasitic c=60f
xwire_vbn vbn vss cparasitic c=40f
.ends wesbiq
