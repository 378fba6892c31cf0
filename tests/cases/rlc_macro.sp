* RLC stand-in for the macro: a parallel tank behind 3.6 kOhm. Its coarse pins add 140 pF a state
* to 330 pF and its fine pins add inductors of 16, 8 and 4 mH in parallel with 1 mH.
.param vdd=1.2

.subckt wesbiq vdd vss vin vout vref iref coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2
+ atb_in_en atb_out_en atb_in atb_out precharge pd
ein drive vss vin vss 1
eref tank vss vref vss 1
rdrive drive vout 3.6k
riref iref vss 10k
l0 vout tank 1m
c0 vout tank 330p

* ngspice's switches keep their off state in AC, so each pin scales the current of a
* replica element through a behavioural source instead
ecap cap_copy vss vout tank 1
vcap cap_copy cap_sense 0
ccap cap_sense vss 140p
bcap vout tank i = (v(coarse0) + 2 * v(coarse1) + 4 * v(coarse2) + 8 * v(coarse3) + 16 * v(coarse4)) / v(vdd) * i(vcap)

eind ind_copy vss vout tank 1
vind ind_copy ind_sense 0
lind ind_sense ind_loss 16m
rind ind_loss vss 1m
bind vout tank i = (v(fine0) + 2 * v(fine1) + 4 * v(fine2)) / v(vdd) * i(vind)
.ends
