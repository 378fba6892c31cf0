* Wesbiq model fixture: the OTAs on their own bias DACs, and one array
.include ../build/netlist/ota_integrator.spice

.param iref=5u code=4 state=0 vinp=0.6
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}
.func level(k) {state >= k ? vdd : 0}

vsupply vdd 0 {vdd}
vground vss 0 0
vref ref 0 0.6
vsig sig 0 dc {vinp} ac 1

* fine code from logic through 1 kOhm at each DAC
vfine0 fine0_drive 0 {vdd*bit(code, 0)}
vfine1 fine1_drive 0 {vdd*bit(code, 1)}
vfine2 fine2_drive 0 {vdd*bit(code, 2)}

* one DAC for each OTA copy, fed from vdd as in the macro's fixture
.subckt model_dac vbn vdd fine0_drive fine1_drive fine2_drive
ireference vdd iref {iref}
rreference vdd iref 20meg
rfine0 fine0_drive fine0 1k
rfine1 fine1_drive fine1 1k
rfine2 fine2_drive fine2 1k
xdac iref fine0 fine1 fine2 vdd 0 vbn vdd 0 bias_dac
.ends

* Held copies: output at vref through a 0 V source, inp driven through
* 100 Ohm, for Gm, phase, input capacitance and the current limit
xbias_held_int vbn_held_int vdd fine0_drive fine1_drive fine2_drive model_dac
rsource_held_int sig inp_source_int 100
vsense_int inp_source_int inp_held_int 0
rinn_held_int ref inn_held_int 100
xheld_int inp_held_int inn_held_int out_held_int vbn_held_int vdd 0 ota_integrator
vhold_int out_held_int ref 0

xbias_held_qtr vbn_held_qtr vdd fine0_drive fine1_drive fine2_drive model_dac
rsource_held_qtr sig inp_source_qtr 100
vsense_qtr inp_source_qtr inp_held_qtr 0
rinn_held_qtr ref inn_held_qtr 100
xheld_qtr inp_held_qtr inn_held_qtr out_held_qtr vbn_held_qtr vdd 0 ota_quarter
vhold_qtr out_held_qtr ref 0

* Driven copies: inputs at vref, output driven, for its admittance
xbias_driven_int vbn_driven_int vdd fine0_drive fine1_drive fine2_drive model_dac
rinp_driven_int ref inp_driven_int 100
rinn_driven_int ref inn_driven_int 100
xdriven_int inp_driven_int inn_driven_int out_driven_int vbn_driven_int vdd 0 ota_integrator
vdrive_int out_driven_int 0 dc 0.6 ac 1

xbias_driven_qtr vbn_driven_qtr vdd fine0_drive fine1_drive fine2_drive model_dac
rinp_driven_qtr ref inp_driven_qtr 100
rinn_driven_qtr ref inn_driven_qtr 100
xdriven_qtr inp_driven_qtr inn_driven_qtr out_driven_qtr vbn_driven_qtr vdd 0 ota_quarter
vdrive_qtr out_driven_qtr 0 dc 0.6 ac 1

* one array at vref, its switches driven from logic through 1 kOhm
varray top 0 dc 0.6 ac 1
vsw1 drive1 0 {level(1)}
vsw2 drive2 0 {level(2)}
vsw3 drive3 0 {level(3)}
vsw4 drive4 0 {level(4)}
vsw5 drive5 0 {level(5)}
vsw6 drive6 0 {level(6)}
vsw7 drive7 0 {level(7)}
vsw8 drive8 0 {level(8)}
vsw9 drive9 0 {level(9)}
vsw10 drive10 0 {level(10)}
vsw11 drive11 0 {level(11)}
vsw12 drive12 0 {level(12)}
vsw13 drive13 0 {level(13)}
vsw14 drive14 0 {level(14)}
vsw15 drive15 0 {level(15)}
vsw16 drive16 0 {level(16)}
vsw17 drive17 0 {level(17)}
vsw18 drive18 0 {level(18)}
vsw19 drive19 0 {level(19)}
rsw1 drive1 sw1 1k
rsw2 drive2 sw2 1k
rsw3 drive3 sw3 1k
rsw4 drive4 sw4 1k
rsw5 drive5 sw5 1k
rsw6 drive6 sw6 1k
rsw7 drive7 sw7 1k
rsw8 drive8 sw8 1k
rsw9 drive9 sw9 1k
rsw10 drive10 sw10 1k
rsw11 drive11 sw11 1k
rsw12 drive12 sw12 1k
rsw13 drive13 sw13 1k
rsw14 drive14 sw14 1k
rsw15 drive15 sw15 1k
rsw16 drive16 sw16 1k
rsw17 drive17 sw17 1k
rsw18 drive18 sw18 1k
rsw19 drive19 sw19 1k
vpre pre_drive 0 0
rpre pre_drive pre 1k
xarray top sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19
+ pre ref vdd vss cap_array
