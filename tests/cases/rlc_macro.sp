* RLC stand-in for the macro: a parallel tank behind 3.6 kOhm. Its coarse pins add 140 pF a state
* to 330 pF and its fine pins add inductors of 16, 8 and 4 mH in parallel with 1 mH.
* pd does nothing.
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

* the lowpass node follows vout, and each array's plates sit at half the precharge pin
elp lp vss vout vss 1
xc1 precharge vss plates
xc2 precharge vss plates
.ends

.subckt plates pre vss
rplate1 pre plate1 1g
rplate_down1 plate1 vss 1g
rplate2 pre plate2 1g
rplate_down2 plate2 vss 1g
rplate3 pre plate3 1g
rplate_down3 plate3 vss 1g
rplate4 pre plate4 1g
rplate_down4 plate4 vss 1g
rplate5 pre plate5 1g
rplate_down5 plate5 vss 1g
rplate6 pre plate6 1g
rplate_down6 plate6 vss 1g
rplate7 pre plate7 1g
rplate_down7 plate7 vss 1g
rplate8 pre plate8 1g
rplate_down8 plate8 vss 1g
rplate9 pre plate9 1g
rplate_down9 plate9 vss 1g
rplate10 pre plate10 1g
rplate_down10 plate10 vss 1g
rplate11 pre plate11 1g
rplate_down11 plate11 vss 1g
rplate12 pre plate12 1g
rplate_down12 plate12 vss 1g
rplate13 pre plate13 1g
rplate_down13 plate13 vss 1g
rplate14 pre plate14 1g
rplate_down14 plate14 vss 1g
rplate15 pre plate15 1g
rplate_down15 plate15 vss 1g
rplate16 pre plate16 1g
rplate_down16 plate16 vss 1g
rplate17 pre plate17 1g
rplate_down17 plate17 vss 1g
rplate18 pre plate18 1g
rplate_down18 plate18 vss 1g
rplate19 pre plate19 1g
rplate_down19 plate19 vss 1g
.ends
